"""Trim DAC bench: the threshold against the trim code, on the whole detector through the divider.

Prints (comparator-referred, mV):
  step_mv      mean step over the full range: (threshold(+15) - threshold(-15)) / 30
  range_mv     the smaller full-scale excursion from code 0: min(thr(+15) - thr(0), thr(0) - thr(-15))
  step_p1_mv, step_m1_mv   the first steps: thr(+1) - thr(0) and thr(0) - thr(-1)
  step_p2_mv, step_m2_mv   the second steps: thr(+2) - thr(+1) and thr(-1) - thr(-2)
  shift_k_mv   for each code k measured (k = m15 ... p15), thr(k) - thr(0); every code when the
               environment has LAHTR_TRIMDAC_ALL=1 (make trimdac-all, outside CI)
Signed figures keep the trim's sign convention: a positive code raises the threshold.
"""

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
        thresholds = {0: detector.threshold(0, TARGET - 20e-3, TARGET + 20e-3, widen=20e-3).above}
        scale = 1.0
        for code in codes[1:]:
            anchor = min(thresholds, key=lambda known: abs(known - code))
            guess = thresholds[anchor] + scale * (predicted(code, FIRST_STEP) - predicted(anchor, FIRST_STEP))
            half = 1.5e-3 if abs(code - anchor) <= 2 else 4e-3
            thresholds[code] = detector.threshold(code, guess - half, guess + half, widen=2 * half).above
            if code == 1:
                scale = (thresholds[1] - thresholds[0]) / predicted(1, FIRST_STEP)
    t = {code: value * 1e3 for code, value in thresholds.items()}
    figures.emit("step_mv", (t[15] - t[-15]) / 30)
    figures.emit("range_mv", min(t[15] - t[0], t[0] - t[-15]))
    figures.emit("step_p1_mv", t[1] - t[0])
    figures.emit("step_m1_mv", t[0] - t[-1])
    figures.emit("step_p2_mv", t[2] - t[1])
    figures.emit("step_m2_mv", t[-1] - t[-2])
    for code in sorted(t):
        figures.emit(name(code), t[code] - t[0])
    figures.emit("transients", detector.transients)
    figures.emit("cpu_s", time.process_time() - started)


if __name__ == "__main__":
    main()
