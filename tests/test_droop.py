"""The droop bench's measurement: crossing to flag delay, false flags, the worst phase, the filter's tau."""

from pathlib import Path

import numpy as np
import pytest

from lahtr.droop import FlagResult, filter_fit, filter_tau, flag_delay, worst_delay
from lahtr.wave import WaveError, read_wrdata

VDD, TRIP = 1.8, 1.70
T = np.linspace(0, 40e-9, 40001)  # 1 ps steps


def edge(t, at, width=50e-12):
    """0 to 1, centred at `at`, linear over width."""
    return np.clip((t - at) / width + 0.5, 0, 1)


def clock(t, first=3.5e-9, period=4e-9):
    """Rising edges centred at first + n*period, 50% duty."""
    rising = sum(edge(t, first + n * period) for n in range(-1, 12))
    falling = sum(edge(t, first + period / 2 + n * period) for n in range(-1, 12))
    return VDD * (rising - falling)


def rail(t, start):
    """trip + 30 mV, falling 60 mV in 2 ns from start: crosses trip at start + 1 ns."""
    return TRIP + 0.03 - 0.06 * np.clip((t - start) / 2e-9, 0, 1)


def flag(t, rise_at, high_before=()):
    """FLAG rising at rise_at (or never, for None), and high over each (from, to) of high_before."""
    level = edge(t, rise_at) if rise_at is not None else np.zeros_like(t)
    for start, stop in high_before:
        level = np.maximum(level, edge(t, start) - edge(t, stop))
    return VDD * level


def test_delay_from_the_crossing_to_the_flag():
    # crossing at 11 ns; CLK rises at 3.5, 7.5, 11.5, 15.5 ns; FLAG rises 0.7 ns after the 15.5 ns edge
    result = flag_delay(T, rail(T, 10e-9), flag(T, 16.2e-9), clock(T), TRIP, VDD, 3e-9)
    assert result.crossing == pytest.approx(11e-9, abs=1e-13)
    assert result.delay == pytest.approx(5.2e-9, abs=1e-12)
    assert result.flag_edge == pytest.approx(16.2e-9, abs=1e-12)
    assert not result.false_flag


def test_swapped_edges_fail():
    # FLAG falling instead of rising: it was high before the crossing
    inverted = VDD - flag(T, 16.2e-9)
    result = flag_delay(T, rail(T, 10e-9), inverted, clock(T), TRIP, VDD, 3e-9)
    assert result.false_flag and result.delay is None
    # a rail that rises through the trip point never falls through it
    with pytest.raises(WaveError):
        flag_delay(T, 2 * TRIP - rail(T, 10e-9), flag(T, 16.2e-9), clock(T), TRIP, VDD, 3e-9)


def test_flag_already_high_is_a_false_flag_not_a_negative_delay():
    result = flag_delay(T, rail(T, 10e-9), flag(T, 8.2e-9), clock(T), TRIP, VDD, 3e-9)
    assert result.false_flag and result.delay is None
    assert worst_delay([result])[0] is None


def test_a_glitch_between_decisions_is_a_false_flag():
    # high from 5.5 to 7.0 ns: no decision sample (5.0, 9.0 ns) sees it, the waveform does
    result = flag_delay(T, rail(T, 10e-9), flag(T, 16.2e-9, [(5.5e-9, 7.0e-9)]), clock(T), TRIP, VDD, 3e-9)
    assert result.false_flag
    assert worst_delay([result])[0] is None


def test_a_flag_decided_before_the_crossing_is_false():
    # rises at 11.2 ns, after the crossing at 11 ns but before the first CLK edge after it (11.5 ns)
    result = flag_delay(T, rail(T, 10e-9), flag(T, 11.2e-9), clock(T), TRIP, VDD, 3e-9)
    assert result.false_flag


def test_no_flag_fails():
    result = flag_delay(T, rail(T, 10e-9), flag(T, None), clock(T), TRIP, VDD, 3e-9)
    assert result.delay is None and not result.false_flag
    value, reason = worst_delay([result])
    assert value is None and "never" in reason


def test_settle_leaves_start_up_out_and_must_leave_a_decision():
    started = flag(T, 16.2e-9, [(0, 4.6e-9)])  # high at start-up, past the CLK edge at 3.5 ns
    assert not flag_delay(T, rail(T, 10e-9), started, clock(T), TRIP, VDD, 5e-9).false_flag  # first decision 7.5 ns
    assert flag_delay(T, rail(T, 10e-9), started, clock(T), TRIP, VDD, 3e-9).false_flag  # first decision 3.5 ns
    with pytest.raises(WaveError):
        flag_delay(T, rail(T, 10e-9), started, clock(T), TRIP, VDD, 12e-9)  # no decision before the crossing
    undecided = flag(T, 16.2e-9) + np.where(T < 5.5e-9, 0.5 * VDD, 0)  # half way at the 3.5 ns decision, before settle
    assert flag_delay(T, rail(T, 10e-9), undecided, clock(T), TRIP, VDD, 5e-9).delay == pytest.approx(5.2e-9, abs=1e-12)
    with pytest.raises(WaveError):
        flag_delay(T, rail(T, 10e-9), undecided, clock(T), TRIP, VDD, 3e-9)  # an undecided decision is never read


def test_garbled_input_fails():
    bad = rail(T, 10e-9)
    bad[500] = np.nan
    with pytest.raises(WaveError):
        flag_delay(T, bad, flag(T, 16.2e-9), clock(T), TRIP, VDD, 3e-9)
    with pytest.raises(WaveError):
        flag_delay(T[:-1], rail(T, 10e-9), flag(T, 16.2e-9), clock(T), TRIP, VDD, 3e-9)


def four_phases(false_in=None):
    """Crossings at 11, 12, 13, 14 ns (1 ns apart in the cycle), each flagged 0.7 ns after the 15.5 ns edge."""
    results = []
    for n in range(4):
        early = [(6.0e-9, 9.5e-9)] if n == false_in else []
        results.append(flag_delay(T, rail(T, (10 + n) * 1e-9), flag(T, 16.2e-9, early), clock(T), TRIP, VDD, 3e-9))
    return results


def test_worst_of_four_phases():
    results = four_phases()
    assert [r.delay for r in results] == pytest.approx([5.2e-9, 4.2e-9, 3.2e-9, 2.2e-9], abs=1e-12)
    assert worst_delay(results) == (pytest.approx(5.2e-9, abs=1e-12), None)
    assert worst_delay(results[::-1]) == (pytest.approx(5.2e-9, abs=1e-12), None)


@pytest.mark.parametrize("phase", range(4))
def test_one_false_phase_of_four_fails_the_whole(phase):
    results = four_phases(false_in=phase)
    assert [r.false_flag for r in results] == [n == phase for n in range(4)]
    assert worst_delay(results)[0] is None
    assert worst_delay(results[::-1])[0] is None


def test_worst_of_unequal_results_in_both_orders():
    low, high = FlagResult(2.0e-9, False, 1e-9, 3e-9), FlagResult(3.5e-9, False, 1e-9, 4.5e-9)
    assert worst_delay([low, high]) == (3.5e-9, None)
    assert worst_delay([high, low]) == (3.5e-9, None)
    assert worst_delay([])[0] is None


def first_order(t, u, tau, start, stop):
    """Exact response of a first-order low-pass (from rest at u(0)) to u ramping from u(start) to u(stop)."""
    u0, u1 = u(0), u(stop)
    slope = (u1 - u0) / (stop - start)
    during = u0 + slope * ((t - start) - tau * (1 - np.exp(-(t - start) / tau)))
    at_stop = u0 + slope * ((stop - start) - tau * (1 - np.exp(-(stop - start) / tau)))
    after = u1 + (at_stop - u1) * np.exp(-(t - stop) / tau)
    return np.where(t < start, u0, np.where(t < stop, during, after))


@pytest.mark.parametrize("tau", [1.0e-9, 0.5e-9, 2.0e-9])
def test_filter_tau_of_a_known_filter(tau):
    rng = np.random.default_rng(3)
    t = np.concatenate([[0], np.cumsum(rng.uniform(5e-12, 40e-12, 800))])  # uneven steps, as ngspice's
    t = np.sort(np.concatenate([t[t < 30e-9], [10e-9, 12e-9]]))  # the ramp's corners are time points
    vin = rail(t, 10e-9)
    offset = 2e-3
    vout = first_order(t, lambda x: 0.55 * rail(np.asarray(x), 10e-9) + offset, tau, 10e-9, 12e-9)
    assert filter_tau(t, vin, vout, 0.55) == pytest.approx(tau, rel=0.02)


def test_filter_tau_from_ngspice():
    # 1 kohm || 1 kohm with 0.5 pF: 250 ps, gain 0.5 (cases/divider_wrdata.spice)
    wave = read_wrdata(Path(__file__).parent / "cases" / "divider_wrdata.txt", ["v(a)", "v(b)"])
    assert filter_tau(wave["time"], wave["v(a)"], wave["v(b)"], 0.5) == pytest.approx(250e-12, rel=0.02)


def test_filter_tau_refuses_a_poor_fit_or_no_swing():
    t = np.linspace(0, 30e-9, 3001)
    vin = rail(t, 10e-9)
    vout = first_order(t, lambda x: 0.55 * rail(np.asarray(x), 10e-9), 1e-9, 10e-9, 12e-9)
    with pytest.raises(WaveError):
        filter_tau(t, vin, 2 * 0.55 * TRIP - vout, 0.55)  # inverted: no low-pass
    with pytest.raises(WaveError):
        filter_tau(t, vin, vout + 0.004 * np.sin(2 * np.pi * t / 4e-9), 0.55)  # 4 mV of ripple on a 33 mV step
    with pytest.raises(WaveError):
        filter_tau(t, np.full_like(t, 1.7), np.full_like(t, 0.935), 0.55)  # nothing moves
    bad = vout.copy()
    bad[100] = np.inf
    with pytest.raises(WaveError):
        filter_tau(t, vin, bad, 0.55)


@pytest.mark.parametrize("tau, gain", [(1.0e-9, 0.55), (0.5e-9, 0.45), (2.0e-9, 0.55)])
def test_filter_fit_finds_tau_and_the_ratio(tau, gain):
    t = np.sort(np.concatenate([np.linspace(0, 30e-9, 3001), [10e-9, 12e-9]]))
    vin = rail(t, 10e-9)
    vout = first_order(t, lambda x: gain * rail(np.asarray(x), 10e-9) + 3e-3, tau, 10e-9, 12e-9)
    found_tau, found_gain = filter_fit(t, vin, vout)
    assert found_tau == pytest.approx(tau, rel=0.02)
    assert found_gain == pytest.approx(gain, abs=0.005)


def test_filter_fit_refuses_no_swing_and_a_poor_fit():
    t = np.linspace(0, 30e-9, 3001)
    with pytest.raises(WaveError):
        filter_fit(t, np.full_like(t, 1.7), np.full_like(t, 0.935))
    with pytest.raises(WaveError):
        filter_fit(t, rail(t, 10e-9), 0.935 + 0.02 * np.sin(2 * np.pi * t / 3e-9))
