# =============================================================================
# test_plan.py -- channel codes against the frequency plan table
# =============================================================================

import pytest

from model import plan

# N, f_out in MHz, taps p0 p1 p2, offsets k0 k1 k2
TABLE = [
    (16, 533.3, (0, 1, 2), (0, 5, 10)),
    (17, 566.7, (0, 2, 1), (0, 5, 11)),
    (18, 600.0, (0, 0, 0), (0, 6, 12)),
    (19, 633.3, (0, 1, 2), (0, 6, 12)),
    (20, 666.7, (0, 2, 1), (0, 6, 13)),
    (21, 700.0, (0, 0, 0), (0, 7, 14)),
    (22, 733.3, (0, 1, 2), (0, 7, 14)),
    (23, 766.7, (0, 2, 1), (0, 7, 15)),
    (24, 800.0, (0, 0, 0), (0, 8, 16)),
]


@pytest.mark.parametrize("n, f_out_mhz, taps, offsets", TABLE)
def test_channel_matches_table(n, f_out_mhz, taps, offsets):
    chan = plan.channel(n)
    assert chan.taps == taps
    assert chan.offsets == offsets
    assert (chan.sel1, chan.sel2) == taps[1:]
    assert (chan.k1, chan.k2) == offsets[1:]
    assert chan.f_out_hz / 1e6 == pytest.approx(f_out_mhz, abs=0.05)


def test_bits_are_msb_first():
    bits = plan.channel(23).bits
    assert bits["n"] == (1, 0, 1, 1, 1)
    assert bits["sel1"] == (1, 0)
    assert bits["sel2"] == (0, 1)
    assert bits["k1"] == (0, 0, 1, 1, 1)
    assert bits["k2"] == (0, 1, 1, 1, 1)


def test_slots_are_thirds_of_n():
    for n in range(16, 25):
        chan = plan.channel(n)
        assert [chan.slot(j) for j in range(3)] == pytest.approx(
            [0.0, n / 3, 2 * n / 3])


@pytest.mark.parametrize("n", [15, 25, 0, -16, 16.0, "16", True, None])
def test_channel_refuses_n_outside_range(n):
    with pytest.raises(ValueError):
        plan.channel(n)


def test_channels_cover_every_n():
    assert [chan.n for chan in plan.channels()] == list(range(16, 25))


# -----------------------------------------------------------------------------
# Band search
# -----------------------------------------------------------------------------
def linear_bands(band):
    """1000 MHz at band 0, 40 MHz slower a band."""
    return (1000 - 40 * band) * 1e6


@pytest.mark.parametrize("target_mhz, band", [(533.3, 12), (545.0, 11), (800.0, 5),
                                              (1100.0, 0), (300.0, 15), (960.0, 1)])
def test_search_band_picks_the_nearest_band(target_mhz, band):
    assert plan.search_band(linear_bands, target_mhz * 1e6) == band


@pytest.mark.parametrize("target_mhz, band", [(539.8, 12), (540.2, 11)])
def test_search_band_compares_in_frequency_as_the_count_does(target_mhz, band):
    # 539.8 MHz lies nearer 560 MHz in ratio but nearer 520 MHz in frequency
    assert plan.search_band(linear_bands, target_mhz * 1e6) == band


def test_search_band_follows_the_controller_trials():
    asked = []

    def frequency(band):
        asked.append(band)
        return linear_bands(band)

    # 680, 520, 600 and 560 MHz, then neighbour 12 again, which is not run twice
    assert plan.search_band(frequency, 533.3e6) == 12
    assert asked == [8, 12, 10, 11]


@pytest.mark.parametrize("value", [0.0, -5e8, float("nan"), float("inf")])
def test_search_band_refuses_a_ring_that_did_not_run(value):
    with pytest.raises(ValueError):
        plan.search_band(lambda band: value if band == 12 else linear_bands(band), 533.3e6)


@pytest.mark.parametrize("target", [0.0, -1e6, float("nan")])
def test_search_band_refuses_a_bad_target(target):
    with pytest.raises(ValueError):
        plan.search_band(linear_bands, target)
