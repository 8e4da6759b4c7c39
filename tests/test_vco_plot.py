# =============================================================================
# test_vco_plot.py -- band table reader of the vco plot
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import vco_plot  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_band_table_read_past_power_up_rows():
    table = vco_plot.read_table(CASES / "vco_log_good.log")
    assert sorted(table) == list(range(16))
    assert table[0] == pytest.approx((760.0, 1130.0))
    assert table[15] == pytest.approx((355.0, 552.5))


def test_band_table_with_a_missing_band_fails():
    with pytest.raises(SystemExit, match="15 of 16"):
        vco_plot.read_table(CASES / "vco_log_short.log")


def test_missing_log_fails():
    with pytest.raises(OSError):
        vco_plot.read_table(CASES / "no_such.log")
