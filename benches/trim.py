"""Trim bench: one mismatch sample at one corner, on the whole detector through the divider.

Prints (comparator-referred, mV; the rail sees 1.82 times more):
  offset_mv    threshold at code 0 approached from above, minus 0.935 V (signed)
  residual_mv  |threshold - 0.935 V| at the code the seeded search found at this corner and sample
  code         that code (-15..+15)
  step_mv      the local step: |threshold difference| of the two codes either side of the target
  memory_mv    at code 0, threshold approached from above minus from below (previous decision 0 or 1)
  transients, cpu_s   the cost of this sample (DR-9)
Fails (non-zero exit) when a search can't finish within its count or a threshold does not repeat.
"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lahtr import environment, figures  # noqa: E402
from lahtr.fixture import Fixture  # noqa: E402
from lahtr.ngspice import Session  # noqa: E402
from lahtr.search import trim_search  # noqa: E402
from lahtr.threshold import TARGET, Detector, predicted  # noqa: E402

FIRST_STEP = 1.6e-3  # V, the typical corner's first step: seeds the search only
OFFSET_SPAN = 20e-3  # V: the predicted bracket of code 0's threshold is TARGET +/- this


def main():
    corner = environment.corner()
    started = time.process_time()
    with Session(corner.folder / "ngspice.log") as session:
        fixture = Fixture(session, corner.folder, corner.header, corner.netlist, corner.root, corner.vdd)
        detector = Detector(fixture)
        zero = detector.threshold(0, TARGET - OFFSET_SPAN, TARGET + OFFSET_SPAN, both=True, widen=OFFSET_SPAN)
        offset = zero.above - TARGET
        measured = {0: zero.above}
        scale = [1.0]  # the corner's step against the typical one, learnt from each code measured

        def threshold_at(code):
            anchor = min(measured, key=lambda known: abs(known - code))
            guess = measured[anchor] + scale[0] * (predicted(code, FIRST_STEP) - predicted(anchor, FIRST_STEP))
            half = 0.6e-3 if anchor != 0 and abs(code - anchor) == 1 else 1.2e-3  # a neighbour's step is known to ~0.1 mV
            found = detector.threshold(code, guess - half, guess + half, widen=3e-3)
            if anchor == 0 and code != 0:
                scale[0] = (found.above - zero.above) / predicted(code, FIRST_STEP)
            measured[code] = found.above
            return found.above

        start = min(range(-15, 16), key=lambda code: abs(offset + predicted(code, FIRST_STEP)))
        result = trim_search(threshold_at, TARGET, offset, FIRST_STEP, max_thresholds=5, known={0: zero.above}, start=start)
        detector.check_repeat(zero, 0)
    figures.emit("offset_mv", offset * 1e3)
    figures.emit("residual_mv", abs(result.residual) * 1e3)
    figures.emit("code", result.code)
    figures.emit("step_mv", result.step * 1e3)
    figures.emit("memory_mv", (zero.above - zero.below) * 1e3)
    figures.emit("transients", detector.transients)
    figures.emit("cpu_s", time.process_time() - started)
    figures.note(f"corner {corner.name}, seed {corner.seed}; codes measured: "
                 + ", ".join(f"{code}: {value * 1e3:.3f} mV" for code, value in sorted(measured.items()))
                 + f"; bracketed: {result.bracketed}; pre-decisions not as intended near code 0: {zero.unforced}")


if __name__ == "__main__":
    main()
