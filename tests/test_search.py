import pytest

import numpy as np

from lahtr.search import Probe, SearchError, interpolate, secant_threshold, trim_search


def trim(offset, step, target=0.0, bend=0.0, calls=None):
    """Thresholds (mV) of a trim whose code k moves the threshold by k*step (+ bend*k*|k|)."""
    def threshold_at(code):
        if calls is not None:
            calls.append(code)
        return target + offset + step * code + bend * code * abs(code)
    return threshold_at


def test_seeded_search_brackets_and_picks_the_nearer_code():
    calls = []
    # offset 7.3 mV, step 1.8: seed round(-4.06) = -4 gives +0.1 mV, code -5 gives -1.7 mV
    result = trim_search(trim(7.3, 1.8, calls=calls), 0.0, 7.3, 1.8, max_thresholds=25)
    assert (result.code, result.bracketed) == (-4, True)
    assert result.residual == pytest.approx(0.1) and result.step == pytest.approx(1.8)
    assert calls == [-4, -5] and result.calls == 2


def test_the_nearer_code_in_both_orders():
    # the seed nearer: offset 7.3 mV, step 1.8 (above); the neighbour nearer when the real step is 1.4:
    # seed round(-7.1/1.8) = -4 at +1.5 mV, code -5 at +0.1 mV
    result = trim_search(trim(7.1, 1.4), 0.0, 7.1, 1.8, max_thresholds=25)
    assert result.code == -5 and result.residual == pytest.approx(0.1) and result.step == pytest.approx(1.4)
    result = trim_search(trim(-7.1, 1.4), 0.0, -7.1, 1.8, max_thresholds=25)
    assert result.code == 5 and result.residual == pytest.approx(-0.1)
    # seed -4 at -0.7 mV, code -3 at +1.1 mV: the seed
    assert trim_search(trim(6.5, 1.8), 0.0, 6.5, 1.8, max_thresholds=25).code == -4


def test_negative_offset_and_a_target_not_zero():
    result = trim_search(trim(-9.2, 1.8, target=935.0), 935.0, -9.2, 1.8, max_thresholds=25)
    assert result.code == 5 and result.residual == pytest.approx(-0.2) and result.step == pytest.approx(1.8)


def test_a_wrong_step_guess_walks_on():
    calls = []
    # real step 1.2 against a guess of 1.8: seed round(-10/1.8) = -6 at +2.8 mV, then -7, -8 (+0.4), -9 (-0.8)
    result = trim_search(trim(10.0, 1.2, calls=calls), 0.0, 10.0, 1.8, max_thresholds=25)
    assert result.code == -8 and result.residual == pytest.approx(0.4) and result.step == pytest.approx(1.2)
    assert calls == [-6, -7, -8, -9]


def test_a_growing_step_gives_the_local_step():
    # removal-polarity trim: steps grow with the code
    result = trim_search(trim(-14.0, 1.6, bend=0.02), 0.0, -14.0, 1.6, max_thresholds=25)
    assert result.step == pytest.approx(1.6 + 0.02 * (2 * result.code + (1 if result.residual < 0 else -1)), abs=1e-9)
    assert abs(result.residual) <= result.step / 2


def test_known_codes_are_not_measured_again():
    calls = []
    result = trim_search(trim(0.5, 1.8, calls=calls), 0.0, 0.5, 1.8, max_thresholds=25, known={0: 0.5})
    assert result.code == 0 and calls == [-1] and result.measured == [(0, 0.5), (-1, pytest.approx(-1.3))]


def test_the_end_of_the_range():
    calls = []
    result = trim_search(trim(40.0, 1.8, calls=calls), 0.0, 40.0, 1.8, max_thresholds=25)
    assert (result.code, result.bracketed) == (-15, False)
    assert result.residual == pytest.approx(13.0) and result.step == pytest.approx(1.8)
    assert calls == [-15, -14]


def test_limits_and_a_wrong_sign_fail():
    with pytest.raises(SearchError):
        trim_search(trim(10.0, 0.5), 0.0, 10.0, 1.8, max_thresholds=6)  # seed -6 at +7 mV: needs 14 more codes
    with pytest.raises(SearchError):
        trim_search(trim(7.3, -1.8), 0.0, 7.3, 1.8, max_thresholds=25)  # the code moves the other way
    with pytest.raises(SearchError):
        trim_search(trim(7.3, 1.8), 0.0, 7.3, 0.0, max_thresholds=25)
    with pytest.raises(SearchError):
        trim_search(lambda code: float("nan"), 0.0, 7.3, 1.8, max_thresholds=25)


GRID = np.arange(0, 1.4e-9, 2e-12)


def latch(threshold, bend=0.0, early=0.0, sign=1.0):
    """A model comparator's regeneration margin at a level: the distance below the threshold, bent by
    bend per volt and offset early on by early (which the regeneration outgrows), grown and clipped."""
    def measure(level):
        distance = threshold - level
        drive = distance + bend * distance * abs(distance) + early * np.exp(-GRID / 250e-12)
        return Probe(level, sign * 1.8 * np.tanh(1e-4 * np.exp(GRID / 100e-12) * drive / 1e-3))
    return measure


def search(measure, guess=0.935, span=6e-3, **changes):
    settings = dict(narrow=0.5e-3, max_probes=12, saturation=0.6, reach=40e-3)
    settings.update(changes)
    return secant_threshold(measure, guess, span, **settings)


@pytest.mark.parametrize("threshold", [0.93712, 0.93288, 0.9561, 0.9102])
def test_the_threshold_within_a_hundredth_of_a_millivolt_either_side_and_beyond_the_span(threshold):
    found = search(latch(threshold, bend=8.0, early=0.1e-3))
    assert found.level == pytest.approx(threshold, abs=0.01e-3)
    assert found.low.level < threshold < found.high.level
    assert found.high.level - found.low.level <= 0.5e-3
    assert len(found.probes) <= 8
    assert found.slope > 0


def test_a_straight_line_between_far_probes_misses_and_narrow_probes_do_not():
    measure = latch(0.9352, bend=8.0, early=0.5e-3)
    far = interpolate(measure(0.929), measure(0.941), 0.6)[0]
    near = interpolate(measure(0.9350), measure(0.9354), 0.6)[0]
    assert abs(far - 0.9352) > 0.03e-3
    assert near == pytest.approx(0.9352, abs=0.015e-3)


def test_interpolation_is_exact_on_lines_and_needs_a_bracket():
    low = Probe(0.934, np.linspace(0.01, 0.1, 50))  # margin 0.1 V at 1 mV below
    high = Probe(0.937, np.linspace(-0.02, -0.2, 50))  # -0.2 V at 2 mV above
    level, slope = interpolate(low, high, 0.6)
    assert level == pytest.approx(0.935) and slope == pytest.approx(100.0)
    with pytest.raises(SearchError):
        interpolate(high, low, 0.6)  # swapped: the flag is below, not above


def test_a_comparator_of_the_wrong_sign_count_limits_and_garbled_traces_fail():
    with pytest.raises(SearchError):
        search(latch(0.9352, sign=-1.0))  # flags above the threshold: never bracketed within reach
    with pytest.raises(SearchError):
        search(latch(0.9352), max_probes=3)
    with pytest.raises(SearchError):
        search(latch(0.99))  # 55 mV away, beyond reach
    assert search(latch(0.974)).level == pytest.approx(0.974, abs=0.01e-3)  # 39 mV away, within it
    with pytest.raises(SearchError):
        search(lambda level: Probe(level, np.full(10, np.nan)))
    lengths = iter([10, 11])
    with pytest.raises(SearchError):
        search(lambda level: Probe(level, np.full(next(lengths), 1.0 if level < 0.935 else -1.0)))


def test_a_flag_above_a_level_that_gave_none_fails():
    def contradicting(level):  # none at 0.93496 V, then a flag at 0.93504 V
        flag = level < 0.9345 or 0.93502 < level < 0.9352
        return Probe(level, np.full(10, 1.0 if flag else -1.0))
    with pytest.raises(SearchError):
        search(contradicting, span=6e-3, narrow=0.1e-3)


def test_a_probe_almost_on_the_threshold_is_read_where_the_margins_part():
    # the low probe's margin starts slightly negative and ends at +0.024 V; the high one saturates early
    grid = np.linspace(0.0, 1.0, 101)
    low = Probe(0.9410, np.where(grid < 0.6, -0.002, 0.024 * (grid - 0.6) / 0.4))
    high = Probe(0.9418, -np.minimum(1.8 * grid * 4, 1.637))
    level, slope = interpolate(low, high, 0.6)
    assert 0.9410 < level < 0.9411  # near the slow probe, not the midpoint 0.9414
    assert slope > 0
    # both orders of a garbled pair still fail
    with pytest.raises(SearchError):
        interpolate(high, low, 0.6)
