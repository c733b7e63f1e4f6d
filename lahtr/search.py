import dataclasses
import math

import numpy as np


class SearchError(RuntimeError):
    """A search that can't give a trustworthy answer: a bad bracket, a contradiction or its count limit."""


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


@dataclasses.dataclass
class Probe:
    """One evaluated level and the comparator's regeneration there: trace is the signed margin on a
    time grid shared by every probe of a search, positive towards a flag (level below the threshold)."""

    level: float
    trace: np.ndarray

    @property
    def side(self):
        """+1 when the decision is a flag (below the threshold), -1 when it is not."""
        return 1 if self.trace[-1] > 0 else -1


@dataclasses.dataclass
class Crossing:
    """A threshold found by interpolation: level, the bracket of probes on either side, the slope of the
    margin there (volts of margin per volt of level, at the instant used) and every probe in order."""

    level: float
    low: Probe
    high: Probe
    slope: float
    probes: list


def instant(probes, saturation):
    """The index of the last instant before any probe's margin reaches saturation in size, else the last
    one. The latch amplifies linearly until then, and the later the instant, the less the first
    stage's own early imbalance, which the regeneration outgrows, moves the zero of the margins."""
    larger = np.max([np.abs(probe.trace) for probe in probes], axis=0)
    reached = np.nonzero(larger >= saturation)[0]
    return max(int(reached[0]) - 1, 0) if len(reached) else len(larger) - 1


def interpolate(low, high, saturation):
    """The level where the margin crosses zero between a probe below the threshold and one above, read
    at instant(); returns (level, slope), slope in volts of margin per volt of level.

    A probe that lies almost on the threshold regenerates so slowly that its margin can still carry
    the first stage's early imbalance, of the wrong sign, when the other probe saturates. The first
    later instant where the two margins have opposite signs is then read: the saturated probe's
    margin understates the slope there, so the crossing lands near the slow probe, as it should.
    Falls back to the midpoint, with a slope of zero, when no instant has opposite signs."""
    if not (low.level < high.level and low.side == 1 and high.side == -1):
        raise SearchError(f"probes at {low.level} and {high.level} do not bracket a threshold")
    index = instant((low, high), saturation)
    opposite = np.nonzero((low.trace[index:] > 0) & (high.trace[index:] < 0))[0]
    if not len(opposite):
        return (low.level + high.level) / 2, 0.0
    index += int(opposite[0])
    below, above = float(low.trace[index]), float(high.trace[index])
    slope = (below - above) / (high.level - low.level)
    return low.level + below / slope, slope


def secant_threshold(measure, guess, span, *, narrow, max_probes, saturation, reach):
    """A comparator's threshold from a few probes, by interpolating its regeneration margin.

    measure(level) returns a Probe. The search probes guess - span and guess + span and moves outward
    (doubling the step) until two probes lie on either side. While that bracket is wider than narrow,
    it probes 0.4 narrow either side of the interpolated crossing, keeping the nearest probe on each
    side: a line between probes far apart misses the crossing, because the first stage's transfer
    bends and the latch saturates early, while one between probes narrow apart does not. Raises SearchError past max_probes probes,
    beyond reach of the guess, on a trace that is not finite or changes length, and when a probe's
    side contradicts the order of levels.
    """
    if not (span > 0 and narrow > 0 and saturation > 0 and reach >= span):
        raise SearchError("span, narrow and saturation must be positive and reach at least span")
    probes = []

    def probe(level):
        if len(probes) >= max_probes:
            raise SearchError(f"{max_probes} probes and no bracket narrower than {narrow}")
        if abs(level - guess) > reach * (1 + 1e-9) or any(other.level == level for other in probes):
            raise SearchError(f"no threshold within {reach} of {guess}")
        trace = np.asarray(measure(level).trace, dtype=float)
        if trace.ndim != 1 or len(trace) < 2 or not np.all(np.isfinite(trace)):
            raise SearchError(f"the margin at {level} is not a finite trace")
        if probes and len(trace) != len(probes[0].trace):
            raise SearchError("probes of one search must share one time grid")
        found = Probe(float(level), trace)
        for other in probes:
            if (other.level < found.level and other.side == -1 and found.side == 1) or \
                    (other.level > found.level and other.side == 1 and found.side == -1):
                raise SearchError(f"a flag at {max(other.level, found.level)} above a level that gave none")
        probes.append(found)
        return found

    low, high = probe(guess - span), probe(guess + span)
    step = span
    while low.side != 1:
        step *= 2
        high, low = low, probe(max(low.level - step, guess - reach))
    while high.side != -1:
        step *= 2
        low, high = high, probe(min(high.level + step, guess + reach))
    while high.level - low.level > narrow:
        estimate = interpolate(low, high, saturation)[0]
        for level in (estimate - 0.4 * narrow, estimate + 0.4 * narrow):
            if low.level < level < high.level:
                found = probe(level)
                if found.side == 1:
                    low = max(low, found, key=lambda one: one.level)
                else:
                    high = min(high, found, key=lambda one: one.level)
    estimate, slope = interpolate(low, high, saturation)
    return Crossing(estimate, low, high, slope, probes)
