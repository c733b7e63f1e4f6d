"""Threshold and trim searches: pure logic around a callback that runs the circuit.

Levels and thresholds are in whatever unit the callback uses (V or mV, comparator-referred or at
the rail), the same unit throughout one search.
"""

import dataclasses
import math


class SearchError(RuntimeError):
    """A search that can't give a trustworthy answer: a bad bracket, a contradiction or its count limit."""


def _flags(result, level):
    """The pair (flag_from_above, flag_from_below) of decide(level), each 0 or 1."""
    try:
        pair = tuple(result)
    except TypeError:
        pair = ()
    if len(pair) != 2 or any(flag not in (0, 1) for flag in pair):
        raise SearchError(f"decide({level!r}) gave {result!r}, not a pair of flags 0 or 1")
    return tuple(int(flag) for flag in pair)


def bisect_two(decide, lo, hi, resolution, max_evals):
    """Two thresholds at once: the one approached from above and the one approached from below.

    decide(level) returns (flag_from_above, flag_from_below): the comparator's flag (1 = level below
    its threshold) when its previous decision was 0 and when it was 1. Each threshold is where its
    flag changes from 1 (below) to 0 (above). Every evaluation narrows each bracket that holds the
    level; the next level is the midpoint of the wider bracket. Stops when both brackets are
    narrower than resolution; raises SearchError when max_evals evaluations (lo and hi included)
    come first, when decide(lo) is not (1, 1) or decide(hi) not (0, 0), or when a flag contradicts
    monotonicity (1 at or above a level that gave 0, or 0 at or below one that gave 1).
    Returns (threshold_above, threshold_below, evaluations), each the midpoint of its bracket.
    """
    if not (math.isfinite(lo) and math.isfinite(hi) and lo < hi):
        raise SearchError(f"the bracket [{lo}, {hi}] is not an interval")
    if not resolution > 0:
        raise SearchError(f"resolution {resolution} is not positive")
    if max_evals < 2:
        raise SearchError("max_evals must allow at least the two ends of the bracket")
    if _flags(decide(lo), lo) != (1, 1):
        raise SearchError(f"at the low end {lo} the flags are not (1, 1): the bracket does not hold the thresholds")
    if _flags(decide(hi), hi) != (0, 0):
        raise SearchError(f"at the high end {hi} the flags are not (0, 0): the bracket does not hold the thresholds")
    evaluations = 2
    brackets = [[lo, hi], [lo, hi]]  # [highest level with flag 1, lowest level with flag 0]
    while max(high - low for low, high in brackets) >= resolution:
        if evaluations >= max_evals:
            raise SearchError(f"{max_evals} evaluations left brackets of {[high - low for low, high in brackets]}")
        low, high = max(brackets, key=lambda pair: pair[1] - pair[0])
        level = (low + high) / 2
        flags = _flags(decide(level), level)
        evaluations += 1
        for bracket, flag in zip(brackets, flags):
            if bracket[0] < level < bracket[1]:
                bracket[flag == 0] = level
            elif flag == 1 and level >= bracket[1]:
                raise SearchError(f"flag 1 at {level}, at or above {bracket[1]}, which gave 0")
            elif flag == 0 and level <= bracket[0]:
                raise SearchError(f"flag 0 at {level}, at or below {bracket[0]}, which gave 1")
    (a_low, a_high), (b_low, b_high) = brackets
    return (a_low + a_high) / 2, (b_low + b_high) / 2, evaluations


@dataclasses.dataclass
class TrimResult:
    """code chosen; residual = its threshold minus the target (signed); step = |threshold difference|
    of the two codes either side of the target (or the last two at the end of the range);
    bracketed is False when the range ended first; measured lists (code, threshold) in the order used."""

    code: int
    residual: float
    step: float
    bracketed: bool
    measured: list
    calls: int


def trim_search(threshold_at, target, offset, step_guess, k_min=-15, k_max=15, *, max_thresholds, known=None, start=None):
    """The seeded trim search: the code whose threshold lies nearest the target.

    threshold_at(code) measures the threshold at a code; code k moves it by about +k*step_guess.
    offset is code 0's threshold minus the target. The search starts at round(-offset/step_guess),
    clamped to [k_min, k_max] (or at start, a seed the caller computed), then steps one code at a time towards the target until two
    neighbouring codes' thresholds hold the target between them, or the range ends. known
    ({code: threshold}) holds codes already measured, e.g. {0: offset + target}; they are not
    measured again. Raises SearchError when more than max_thresholds new measurements would be
    needed, or when a step takes the threshold further from the target without passing it
    (the code moves the threshold against step_guess's sign).
    """
    if not (math.isfinite(step_guess) and step_guess != 0):
        raise SearchError(f"step_guess {step_guess} must be finite and not zero")
    if k_min >= k_max:
        raise SearchError(f"the code range [{k_min}, {k_max}] holds fewer than two codes")
    known = {int(code): float(value) for code, value in (known or {}).items()}
    measured, calls = [], 0

    def at(code):
        nonlocal calls
        if code not in known:
            if calls >= max_thresholds:
                raise SearchError(f"{max_thresholds} thresholds measured and the target is not yet bracketed")
            value = float(threshold_at(code))
            calls += 1
            if not math.isfinite(value):
                raise SearchError(f"the threshold at code {code} is {value}")
            known[code] = value
        measured.append((code, known[code]))
        return known[code]

    code = min(max(round(-offset / step_guess) if start is None else int(start), k_min), k_max)
    here = at(code)
    bracketed = False
    while True:
        direction = 1 if (target - here) * step_guess >= 0 else -1
        if not k_min <= code + direction <= k_max:
            direction = -direction
            if here != target:  # the range ends before the target: measure the neighbour inward for the local step
                there = at(code + direction)
                best, value = code, here
                break
        there = at(code + direction)
        if min(here, there) <= target <= max(here, there):
            bracketed = True
            best, value = min(((code, here), (code + direction, there)), key=lambda pair: abs(pair[1] - target))
            break
        if abs(there - target) >= abs(here - target):
            raise SearchError(f"code {code + direction} moves the threshold away from the target "
                              f"({here} -> {there}, target {target}): the code's sign is against step_guess")
        code, here = code + direction, there
    return TrimResult(best, value - target, abs(there - here), bracketed, measured, calls)


def bisect_lazy(decide, lo, hi, resolution, max_evals, widen):
    """As bisect_two, but the bracket [lo, hi] is a prediction whose ends are not evaluated first.

    decide(level) returns (flag_from_above, flag_from_below). Each threshold's bracket starts as
    [lo, hi] with both ends assumed (1 at lo, 0 at hi). The search halves the widest bracket; once
    a bracket is narrower than resolution, any end of it that is still assumed is evaluated. An end
    that proves wrong moves the bracket outward by widen (a threshold below lo: [lo - widen, lo],
    the new low end assumed again), so a good prediction costs no evaluation of its ends.
    Raises SearchError after max_evals evaluations or on a flag that contradicts monotonicity.
    Returns (threshold_above, threshold_below, evaluations).
    """
    if not (math.isfinite(lo) and math.isfinite(hi) and lo < hi):
        raise SearchError(f"the bracket [{lo}, {hi}] is not an interval")
    if not (resolution > 0 and widen > 0):
        raise SearchError(f"resolution {resolution} and widen {widen} must be positive")
    # each bracket: [low, high, low_known, high_known]; low gives flag 1, high gives flag 0
    brackets = [[lo, hi, False, False], [lo, hi, False, False]]
    evaluations = 0

    def open_end(bracket):
        if bracket[1] - bracket[0] < resolution:
            if not bracket[2]:
                return bracket[0]
            if not bracket[3]:
                return bracket[1]
        return None

    while True:
        ends = [end for end in map(open_end, brackets) if end is not None]
        widest = max(brackets, key=lambda b: b[1] - b[0])
        if ends:
            level = ends[0]
        elif widest[1] - widest[0] >= resolution:
            level = (widest[0] + widest[1]) / 2
        else:
            break
        if evaluations >= max_evals:
            raise SearchError(f"{max_evals} evaluations left brackets of {[b[1] - b[0] for b in brackets]}")
        flags = _flags(decide(level), level)
        evaluations += 1
        for bracket, flag in zip(brackets, flags):
            low, high, low_known, high_known = bracket
            if low < level < high:
                if flag:
                    bracket[0], bracket[2] = level, True
                else:
                    bracket[1], bracket[3] = level, True
            elif level == low and not low_known:
                if flag:
                    bracket[2] = True
                else:  # the threshold lies below the predicted low end
                    bracket[:] = [low - widen, low, False, True]
            elif level == high and not high_known:
                if not flag:
                    bracket[3] = True
                else:  # the threshold lies above the predicted high end
                    bracket[:] = [high, high + widen, True, False]
            elif flag == 1 and level >= high and high_known:
                raise SearchError(f"flag 1 at {level}, at or above {high}, which gave 0")
            elif flag == 0 and level <= low and low_known:
                raise SearchError(f"flag 0 at {level}, at or below {low}, which gave 1")
    (a_low, a_high, *_), (b_low, b_high, *_) = brackets
    return (a_low + a_high) / 2, (b_low + b_high) / 2, evaluations
