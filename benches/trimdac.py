import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lahtr import environment, figures  # noqa: E402
from lahtr.fixture import Fixture  # noqa: E402
from lahtr.ngspice import Session  # noqa: E402
from lahtr.threshold import TARGET, Detector, predicted  # noqa: E402

FIRST_STEP = 1.6e-3
CODES = [0, 1, -1, 2, -2, 15, -15]


def name(code):
    return f"shift_{'p' if code >= 0 else 'm'}{abs(code)}_mv"


def main():
    corner = environment.corner()
    codes = CODES + [code for code in range(-15, 16) if code not in CODES] if os.environ.get("LAHTR_TRIMDAC_ALL") == "1" else CODES
    started = time.process_time()
    with Session(corner.folder / "ngspice.log") as session:
        fixture = Fixture(session, corner.folder, corner.header, corner.netlist, corner.root, corner.vdd)
        detector = Detector(fixture)
        thresholds = {0: detector.threshold(0, TARGET, 6e-3).above}
        scale = 1.0
        for code in codes[1:]:
            anchor = min(thresholds, key=lambda known: abs(known - code))
            shift = scale * (predicted(code, FIRST_STEP) - predicted(anchor, FIRST_STEP))
            span = 0.3e-3 + (0.05 if code == 1 or anchor != 0 else 0.2) * abs(shift)
            thresholds[code] = detector.threshold(code, thresholds[anchor] + shift, span).above
            if code == 1:
                scale = (thresholds[1] - thresholds[0]) / predicted(1, FIRST_STEP)
    mv = {code: value * 1e3 for code, value in thresholds.items()}
    figures.emit("step_mv", (mv[15] - mv[-15]) / 30)
    figures.emit("range_mv", min(mv[15] - mv[0], mv[0] - mv[-15]))
    figures.emit("step_p1_mv", mv[1] - mv[0])
    figures.emit("step_m1_mv", mv[0] - mv[-1])
    figures.emit("step_p2_mv", mv[2] - mv[1])
    figures.emit("step_m2_mv", mv[-1] - mv[-2])
    for code in sorted(mv):
        figures.emit(name(code), mv[code] - mv[0])
    figures.emit("transients", session.transients)
    figures.emit("timepoints", session.timepoints)
    figures.emit("cpu_s", time.process_time() - started)


if __name__ == "__main__":
    main()
