import numpy as np
import pytest

from lahtr.powerup import power_up
from lahtr.wave import WaveError

TIME = np.linspace(0, 1.2e-6, 12001)
AVDD = np.clip(TIME / 1e-6, 0, 1) * 1.8


def flag_from(pieces):
    """FLAG as a share of AVDD, piecewise in time: [(until_s, share), ...]."""
    share = np.zeros_like(TIME)
    start = 0.0
    for until, value in pieces:
        share[(TIME >= start) & (TIME < until)] = value
        start = until
    share[TIME >= start] = pieces[-1][1]
    return share * AVDD


def test_a_clean_power_up():
    result = power_up(TIME, AVDD, flag_from([(0.2e-6, 0.5), (0.6e-6, 1.0), (1.3e-6, 0.0)]))
    assert result.undefined == 0.0  # mid-level only below 0.8 V (until 0.44 us)
    assert result.flagged_at_start and result.settled_low
    assert result.first_decision_avdd == pytest.approx(1.08, abs=0.01)


def test_a_balanced_latch_is_undefined_for_as_long_as_it_stays():
    result = power_up(TIME, AVDD, flag_from([(0.5e-6, 0.6), (1.3e-6, 0.0)]))
    # 0.8 V at 0.444 us; undefined until 0.5 us
    assert result.undefined == pytest.approx(0.5e-6 - 0.8 / 1.8e6, rel=0.01)
    assert not result.flagged_at_start


def test_an_edge_through_the_band_is_not_a_level():
    share = flag_from([(0.6e-6, 1.0), (1.3e-6, 0.0)]) / np.maximum(AVDD, 1e-9)
    ramp = (TIME >= 0.6e-6) & (TIME < 0.6e-6 + 0.3e-9)  # a 0.3 ns edge through the band
    share[ramp] = 0.5
    assert power_up(TIME, AVDD, share * AVDD).undefined == 0.0
    longer = (TIME >= 0.6e-6) & (TIME < 0.6e-6 + 2e-9)
    share[longer] = 0.5
    assert power_up(TIME, AVDD, share * AVDD).undefined == pytest.approx(2e-9, abs=0.2e-9)


def test_flag_low_at_start_and_high_at_the_end_in_both_orders():
    low_first = power_up(TIME, AVDD, flag_from([(0.6e-6, 0.0), (1.3e-6, 1.0)]))
    assert not low_first.flagged_at_start and not low_first.settled_low
    high_first = power_up(TIME, AVDD, flag_from([(0.6e-6, 1.0), (1.3e-6, 0.0)]))
    assert high_first.flagged_at_start and high_first.settled_low


def test_no_ramp_and_garbled_records_fail():
    with pytest.raises(WaveError):
        power_up(TIME, AVDD * 0.3, AVDD * 0.3)  # AVDD never reaches 0.8 V
    with pytest.raises(WaveError):
        power_up(TIME, AVDD[::-1].copy(), AVDD)  # a falling supply
    with pytest.raises(WaveError):
        power_up(TIME[:-1], AVDD, AVDD)
    bad = AVDD.copy()
    bad[100] = np.nan
    with pytest.raises(WaveError):
        power_up(TIME, AVDD, bad)
