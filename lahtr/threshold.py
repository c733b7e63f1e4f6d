"""Thresholds of the whole detector, found on the rail through the divider, from short transients.

Every level here is comparator-referred (volts): the rail is set to level / 0.55. A decision is
FLAG read after one clock edge; a threshold is the level where the decision changes from 1
(flag: below) to 0 (above).

Approach. Each evaluation runs a short transient of two decisions: a pre-decision at a code one
step below the code under test, then the test decision. One code below, the threshold lies about
one step (1.6-2.5 mV) lower, so near the threshold under test the pre-decision is a 0: the
threshold is approached from above, as by a falling rail. For memory, a four-decision transient
adds a pre-decision one code above (a 1) before a second test decision: the threshold approached
from below. Changing the code one step before the test decision moves that decision's threshold
by about 0.02 mV per code (the trim units' switching charge, 2 ns before the decision, read in
the first landing's runs); a step of one code keeps this under half the 0.05 mV resolution. At
code -15 (+15) there is no code below (above): the pre-decision is taken at the code itself.
"""

import dataclasses

from .fixture import rail_for
from .search import SearchError, bisect_lazy

RESOLUTION = 0.05e-3  # V at the comparator
# Two plans (two or four decisions) give ngspice other time grids, which moved one decision's
# threshold by up to 0.1 mV in the first landing's 240 samples: the four-decision runs' decisions
# from above are held to the first threshold only beyond this many resolutions from it.
GRID = 4
TARGET = 0.935  # V at the comparator: 1.70 V at the rail through 0.55


@dataclasses.dataclass
class Threshold:
    """above and below (V, comparator-referred), the last decisions' pre-decisions, and the cost."""

    code: int
    above: float
    below: float | None
    evaluations: int
    unforced: int  # evaluations near the threshold whose pre-decision was not the intended one
    both: bool = False  # measured from both approaches (below: with the four-decision plan)


class Detector:
    """The IP in its fixture, as decisions at a comparator-referred level and a code."""

    def __init__(self, fixture, step="50p"):
        self.fixture, self.step, self.transients = fixture, step, 0

    def plan(self, code, both):
        lower, upper = max(code - 1, -15), min(code + 1, 15)
        return [lower, code, upper, code] if both else [lower, code]

    def decide(self, level, code, both):
        """(flag from above, flag from below, pre-decisions) at this level; from below only when both."""
        codes = self.plan(code, both)
        self.fixture.set_codes(codes)
        self.fixture.rail(rail_for(level))
        pre_decisions = (1, 3) if both else (1,)
        flags = self.fixture.flags(self.fixture.run(len(codes), step=self.step), len(codes), unsure=pre_decisions)
        self.transients += 1
        if both:
            return flags[1], flags[3], (flags[0], flags[2])
        return flags[1], flags[1], (flags[0],)

    def threshold(self, code, lo, hi, both=False, widen=10e-3, max_evals=30, resolution=RESOLUTION, memory_span=1e-3):
        """The threshold at a code, bracket [lo, hi] predicted (V); raises SearchError past max_evals.

        The threshold approached from above comes from the two-decision plan. With both, the one
        approached from below follows with the four-decision plan, in a bracket of +/- memory_span
        (V) about the first (moved outward where it proves wrong); each of those runs also gives a
        decision from above, which must agree with the first threshold farther than GRID
        resolutions from it.
        """
        seen = []

        def decide_above(level):
            flag, _, pre = self.decide(level, code, False)
            seen.append((level, pre, False))
            return flag, flag

        above, _, evaluations = bisect_lazy(decide_above, lo, hi, resolution, max_evals, widen)
        below = None
        if both:
            def decide_below(level):
                flag_above, flag_below, pre = self.decide(level, code, True)
                seen.append((level, pre, True))
                if flag_above != int(level < above) and abs(level - above) > GRID * resolution:
                    raise SearchError(f"at {level * 1e3:.3f} mV the decision from above is {flag_above}, against the "
                                      f"threshold {above * 1e3:.3f} mV found first")
                return flag_below, flag_below

            below, _, more = bisect_lazy(decide_below, above - memory_span, above + memory_span, resolution,
                                         max_evals - evaluations, 2 * memory_span)
            evaluations += more
        # The pre-decisions that count are those near the threshold: within two resolutions of it.
        near = [(pre, four) for level, pre, four in seen if abs(level - above) <= 2 * resolution]
        forced_code = -15 < code < 15 if both else code > -15
        unforced = sum(pre != ((0, 1) if four else (0,)) for pre, four in near) if forced_code else 0
        return Threshold(code, above, below, evaluations, unforced, both)

    def check_repeat(self, found, code):
        """Evaluate just outside a found threshold's final bracket again, with the plan that found it:
        the same decisions, or SearchError.

        A run of one sample keeps its mismatch draw, so a threshold measured at the start holds at the
        end. The threshold from above is repeated with the plan that found it (two decisions): another
        plan changes ngspice's time grid and moves a decision by up to about 0.05 mV, which would read
        as a moved threshold.
        """
        for level, wanted in ((found.above - RESOLUTION, 1), (found.above + RESOLUTION, 0)):
            flag = self.decide(level, code, False)[0]
            if flag != wanted:
                raise SearchError(f"the threshold at code {code} moved: at {level * 1e3:.3f} mV the flag is {flag}, "
                                  f"where the first search had {wanted}")


def predicted(code, first_step, span=51.0):
    """The trim's nominal threshold shift (V) at a code, from the removal law (I/gm) ln(C / (C - k dC)).

    span is C/dC, the integration node's capacitance in trim units (51 fits the typical corner's first
    step and range); first_step is the shift of code +1 (V). Used only to seed searches.
    """
    import math
    scale = first_step / math.log(span / (span - 1))
    magnitude = scale * math.log(span / (span - abs(code)))
    return magnitude if code >= 0 else -magnitude
