# =============================================================================
# test_band_table.py -- band table read from a vco bench log
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import band_table  # noqa: E402

LOG = (ROOT / "tests" / "cases" / "vco_band_table.log").read_text()


def test_known_table():
    rows = band_table.read("noise before\n" + LOG + "powerup after\n")
    assert len(rows) == 16
    assert rows[0] == (0, 681.86, 1039.25)
    assert rows[15] == (15, 318.132, 500.759)


def test_csv_round_trip():
    text = band_table.csv_text(band_table.read(LOG), "a test")
    lines = text.splitlines()
    assert lines[3] == "0,0.6,681.86,1.2,1039.25"
    assert "a test" in lines[1]


def test_missing_table_fails():
    with pytest.raises(band_table.TableError, match="no band table"):
        band_table.read("fmax_mhz = 1039\n")


def test_short_table_fails():
    with pytest.raises(band_table.TableError):
        band_table.read("\n".join(LOG.splitlines()[:10]))


def test_garbled_line_fails():
    with pytest.raises(band_table.TableError, match="unreadable"):
        band_table.read(LOG.replace("639.876", "six"))


def test_one_band_swapped_fails():
    with pytest.raises(band_table.TableError, match="rise with vctrl and the others fall"):
        band_table.read(LOG.replace("681.86 1039.25", "1039.25 681.86"))


def falling(log):
    lines = []
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].isdigit():
            line = f"{fields[0]} {fields[2]} {fields[1]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_falling_ring_reads_with_its_edges_as_printed():
    rows = band_table.read(falling(LOG))
    assert rows[0] == (0, 1039.25, 681.86)
    assert rows[15] == (15, 500.759, 318.132)
    assert band_table.csv_text(rows, "a test").splitlines()[3] == "0,0.6,1039.25,1.2,681.86"


def test_equal_edges_fail():
    with pytest.raises(band_table.TableError, match="holds"):
        band_table.read(LOG.replace("681.86 1039.25", "681.86 681.86"))


def test_bands_out_of_order_fail():
    with pytest.raises(band_table.TableError, match="unexpected"):
        band_table.read(LOG.replace("\n1 639.876", "\n2 639.876"))
