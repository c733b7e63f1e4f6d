"""Threshold and trim searches against model comparators with known answers."""

import pytest

from lahtr.search import SearchError, bisect_lazy, bisect_two, trim_search


def comparator(above, below, calls=None):
    """Flags (from above, from below): 1 while the level is below that threshold (V)."""
    def decide(level):
        if calls is not None:
            calls.append(level)
        return int(level < above), int(level < below)
    return decide


@pytest.mark.parametrize("above, below", [(0.93530, 0.93470), (0.93470, 0.93530), (0.9351, 0.9351)])
def test_two_thresholds_found_to_the_resolution(above, below):
    calls = []
    found_above, found_below, evaluations = bisect_two(comparator(above, below, calls), 0.90, 0.97, 5e-5, 40)
    assert found_above == pytest.approx(above, abs=2.5e-5)
    assert found_below == pytest.approx(below, abs=2.5e-5)
    assert (found_above > found_below) == (above > below)  # memory's sign kept, not swapped
    assert evaluations == len(calls) <= 2 + 2 * 11  # 0.07 V halved 11 times is under 50 uV, each threshold


def test_a_bracket_that_misses_the_thresholds_fails():
    with pytest.raises(SearchError):
        bisect_two(comparator(0.935, 0.935), 0.94, 0.97, 5e-5, 40)  # both ends above: (0, 0) at lo
    with pytest.raises(SearchError):
        bisect_two(comparator(0.935, 0.935), 0.90, 0.93, 5e-5, 40)  # both ends below: (1, 1) at hi
    with pytest.raises(SearchError):
        bisect_two(comparator(0.935, 0.95), 0.90, 0.94, 5e-5, 40)  # one threshold outside


def test_the_count_limit_fails():
    with pytest.raises(SearchError):
        bisect_two(comparator(0.935, 0.935), 0.90, 0.97, 5e-5, 12)


def test_a_contradiction_fails():
    # lo, hi, then (0, 1) at 0.935; at 0.9175 the flag from below says 0, under 0.935 where it said 1
    flips = iter([(1, 1), (0, 0), (0, 1), (1, 0)])
    with pytest.raises(SearchError):
        bisect_two(lambda level: next(flips), 0.90, 0.97, 5e-5, 40)
    with pytest.raises(SearchError):
        bisect_two(lambda level: (1, 0.5) if 0.91 < level < 0.96 else (int(level < 0.93),) * 2, 0.90, 0.97, 5e-5, 40)
    with pytest.raises(SearchError):
        bisect_two(lambda level: None, 0.90, 0.97, 5e-5, 40)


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


@pytest.mark.parametrize("above, below", [(0.93530, 0.93470), (0.93470, 0.93530)])
def test_lazy_bisection_finds_both_thresholds_without_evaluating_good_ends(above, below):
    calls = []
    found_above, found_below, evaluations = bisect_lazy(comparator(above, below, calls), 0.92, 0.95, 5e-5, 40, 0.01)
    assert found_above == pytest.approx(above, abs=2.5e-5)
    assert found_below == pytest.approx(below, abs=2.5e-5)
    assert (found_above > found_below) == (above > below)
    assert 0.92 not in calls and 0.95 not in calls  # a good prediction costs no end evaluation
    assert evaluations == len(calls) <= 2 * 10


@pytest.mark.parametrize("threshold", [0.9105, 0.9612])
def test_lazy_bisection_moves_a_wrong_bracket_outward(threshold):
    calls = []
    found_above, found_below, _ = bisect_lazy(comparator(threshold, threshold, calls), 0.92, 0.95, 5e-5, 60, 0.02)
    assert found_above == pytest.approx(threshold, abs=2.5e-5)
    assert found_below == pytest.approx(threshold, abs=2.5e-5)


def test_lazy_bisection_count_limit_and_bad_input_fail():
    with pytest.raises(SearchError):
        bisect_lazy(comparator(0.935, 0.935), 0.90, 0.97, 5e-5, 8, 0.01)
    with pytest.raises(SearchError):
        bisect_lazy(lambda level: (2, 0), 0.90, 0.97, 5e-5, 40, 0.01)
    with pytest.raises(SearchError):
        bisect_lazy(comparator(0.935, 0.935), 0.97, 0.90, 5e-5, 40, 0.01)
