# =============================================================================
# test_behave.py -- control lag of the behavioural ring stand-in
# =============================================================================
# A 10 mV step of vctrl at 100 ns into a ring of 500 MHz/V: the phase that the
# stand-in gains by 200 ns is 5 MHz times (100 ns - lag), once the lag's
# transient is over.

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RING = ROOT / "model/behave/vco.spice"

DECK = """* control lag of the ring stand-in
.include {ring}
.param bhv_fb = 500e6
.param bhv_lag = {lag}
vctrl vctrl 0 pwl(0 0.9 100n 0.9 100.1n 0.91)
xring vdd 0 vdd vctrl 0 0 0 0 i0 i1 i2 i3 i4 i5 i6 tap0 tap1 tap2 clk vco
.options klu
.control
tran 0.25n 300n
meas tran gained find v(tap0) at=300n
echo gained $&gained
.endc
.end
"""


def gained(tmp_path, lag):
    deck = tmp_path / "lag.cir"
    deck.write_text(DECK.format(ring=RING, lag=lag))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"(?m)^gained (\S+)$", result.stdout)
    assert match, result.stdout
    return float(match.group(1))


@pytest.mark.parametrize("lag", [5e-9, 20e-9])
def test_phase_after_a_step_trails_by_the_lag(tmp_path, lag):
    assert gained(tmp_path, lag) == pytest.approx(5e6 * (200e-9 - lag), abs=2e-3)
