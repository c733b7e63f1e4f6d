import dataclasses
import math

import numpy as np

from .fixture import MARGIN_STEP, READ_AFTER, WINDOW, position, rail_for, split_state
from .search import Probe, SearchError, interpolate, secant_threshold

TARGET = 0.935  # V at the comparator: 1.70 V at the rail through 0.55
NARROW = 1.0e-3  # V at the comparator: a bracket this narrow is interpolated, not probed further
SATURATION = 1 / 3  # of AVDD: the latch margin up to which two probes are compared
REACH = 40e-3  # V: the farthest a threshold may lie from its guess
FLAG_LAG = 0.6e-9  # s from the latch's decision to FLAG, with margin
REPEAT = 0.005e-3  # V: a repeated probe's margin may move by this much input, no more


@dataclasses.dataclass
class Threshold:
    """A state's threshold (V, comparator-referred) approached from above and, with both, from below."""

    code: object  # an int code or a split state, (code, "p") or (code, "n")
    above: float
    below: float | None
    evaluations: int
    unforced: int  # probes near the threshold whose pre-decision was not the intended one
    crossing: object = None  # the search that found `above`, for the repeat check


class Detector:
    """The IP in its testbench, as probes of the latch's decision at a comparator-referred level and a code.

    Each probe is a short transient of two decisions: a pre-decision one code away, then the test
    decision at the code. From above, the pre-decision is one code below (its threshold about one step
    lower, so near the threshold under test it decides 0); from below, one code above (it decides 1).
    At code -15 (+15) there is no code below (above) and the pre-decision is taken at the code itself.
    A split state's pre-decision is the plain code at least one code below (above) its position.
    The test decision's latch margin (fixture.margin) is recorded for the interpolation.
    """

    def __init__(self, fixture, step="50p"):
        self.fixture, self.step = fixture, step
        self.transients = 0

    def plan(self, state, approach):
        code, split = split_state(state)
        if approach not in ("above", "below"):
            raise ValueError(f"approach {approach!r} is neither above nor below")
        if split is None:
            return [max(code - 1, -15) if approach == "above" else min(code + 1, 15), code]
        place = position(state)
        pre = math.floor(place - 1) if approach == "above" else math.ceil(place + 1)
        return [min(max(pre, -15), 15), state]

    def probe(self, level, code, approach):
        """(Probe, pre-decision flag or None) at this level (V at the comparator)."""
        self.fixture.set_codes(self.plan(code, approach))
        self.fixture.rail(rail_for(level))
        record = self.fixture.run(2, step=self.step, tail=WINDOW + 0.05e-9)
        self.transients += 1
        trace = self.fixture.margin(record, 2)
        pre = self.fixture.flags(record, 1, unsure=(1,), after=READ_AFTER)[0]
        decided = np.nonzero(np.abs(trace) >= self.fixture.avdd / 2)[0]
        if len(decided) and decided[0] * MARGIN_STEP <= WINDOW - FLAG_LAG:
            flag = self.fixture.flags(record, 2, unsure=(1,), after=WINDOW)[1]
            if flag != (trace[-1] > 0):
                raise SearchError(f"at {level * 1e3:.3f} mV FLAG reads {flag} against the latch's decision")
        return Probe(level, trace), pre

    def search(self, code, approach, guess, span, max_probes):
        pres = {}

        def measure(level):
            found, pres[level] = self.probe(level, code, approach)
            return found

        crossing = secant_threshold(measure, guess, span, narrow=NARROW, max_probes=max_probes,
                                    saturation=SATURATION * self.fixture.avdd,
                                    reach=REACH)
        wanted = 0 if approach == "above" else 1
        pre = position(self.plan(code, approach)[0])
        forced = pre < position(code) if approach == "above" else pre > position(code)
        near = [pre for level, pre in pres.items() if abs(level - crossing.level) <= 0.3e-3]
        unforced = sum(pre != wanted for pre in near) if forced else 0
        return crossing, unforced

    def threshold(self, code, guess, span, both=False, below_span=0.3e-3, max_probes=12):
        """The threshold at a code, searched from guess +/- span (V); with both, the one from below too,
        searched from the first +/- below_span."""
        above, unforced = self.search(code, "above", guess, span, max_probes)
        evaluations, below = len(above.probes), None
        if both:
            crossing, more = self.search(code, "below", above.level, below_span, max_probes)
            below, evaluations, unforced = crossing.level, evaluations + len(crossing.probes), unforced + more
        return Threshold(code, above.level, below, evaluations, unforced, above)

    def check_repeat(self, found):
        """Probe a found threshold's nearest level again, with the plan that found it: its margin must repeat
        within REPEAT of input (a run of one sample keeps its mismatch draw), or SearchError."""
        crossing = found.crossing
        nearer_low = abs(crossing.low.level - crossing.level) <= abs(crossing.high.level - crossing.level)
        first = crossing.low if nearer_low else crossing.high
        again, _ = self.probe(first.level, found.code, "above")
        if again.side != first.side:
            raise SearchError(f"the threshold at code {found.code} moved: at {first.level * 1e3:.3f} mV the decision changed")
        saturation = SATURATION * self.fixture.avdd
        before = interpolate(crossing.low, crossing.high, saturation)[0]
        pair = (again, crossing.high) if nearer_low else (crossing.low, again)
        moved = abs(interpolate(*pair, saturation)[0] - before)
        if moved > REPEAT:
            raise SearchError(f"the threshold at code {found.code} moved by {moved * 1e3:.4f} mV since the first search")

def predicted(code, first_step, span=51.0):
    """The trim's nominal threshold shift (V) at a code, from the removal law (I/gm) ln(C / (C - k dC)).

    span is C/dC, the integration node's capacitance in trim units (51 fits the typical corner's first
    step and range); first_step is the shift of code +1 (V). Used only to seed searches.
    """
    scale = first_step / math.log(span / (span - 1))
    magnitude = scale * math.log(span / (span - abs(code)))
    return magnitude if code >= 0 else -magnitude
