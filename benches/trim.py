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
OFFSET_SPAN = 6e-3  # V: code 0's threshold is first probed at TARGET +/- this


def main():
    corner = environment.corner()
    started = time.process_time()
    with Session(corner.folder / "ngspice.log") as session:
        fixture = Fixture(session, corner.folder, corner.header, corner.netlist, corner.root, corner.vdd)
        detector = Detector(fixture)
        zero = detector.threshold(0, TARGET, OFFSET_SPAN, both=True)
        offset = zero.above - TARGET
        measured = {0: zero.above}
        scale = [1.0]  # the corner's step against the typical one, learnt from the first code measured

        def threshold_at(code):
            anchor = min(measured, key=lambda known: abs(known - code))
            shift = scale[0] * (predicted(code, FIRST_STEP) - predicted(anchor, FIRST_STEP))
            span = (0.1e-3 + 0.1 * abs(shift)) if anchor != 0 else (0.3e-3 + 0.2 * abs(shift))  # steps vary by 25% over the corners
            guess = measured[anchor] + shift
            found = detector.threshold(code, guess, span)
            if anchor == 0:
                scale[0] = (found.above - zero.above) / predicted(code, FIRST_STEP)
            measured[code] = found.above
            return found.above

        start = min(range(-15, 16), key=lambda code: abs(offset + predicted(code, FIRST_STEP)))
        result = trim_search(threshold_at, TARGET, offset, FIRST_STEP, max_thresholds=5, known={0: zero.above}, start=start)
        detector.check_repeat(zero)
    figures.emit("offset_mv", offset * 1e3)
    figures.emit("residual_mv", abs(result.residual) * 1e3)
    figures.emit("code", result.code)
    figures.emit("step_mv", result.step * 1e3)
    figures.emit("memory_mv", (zero.above - zero.below) * 1e3)
    figures.emit("memory_abs_mv", abs(zero.above - zero.below) * 1e3)
    figures.emit("transients", session.transients)
    figures.emit("timepoints", session.timepoints)
    figures.emit("cpu_s", time.process_time() - started)
    figures.note(f"corner {corner.name}, seed {corner.seed}; codes measured: "
                 + ", ".join(f"{code}: {value * 1e3:.3f} mV" for code, value in sorted(measured.items()))
                 + f"; bracketed: {result.bracketed}; pre-decisions not as intended near code 0: {zero.unforced}")


if __name__ == "__main__":
    main()
