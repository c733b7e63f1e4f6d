"""Supply bench: the trip threshold at 1.71 V and at 1.89 V analog supply, same code, at one corner.

The bench sets AVDD itself (the figure is the difference of the two supplies); the corner gives
process and temperature. At codes -15, 0 and +15 (DR-7) the threshold is found on the rail through
the divider, approached from above. Prints (comparator-referred, mV):
  trip_shift_mv      the largest |threshold(1.89 V) - threshold(1.71 V)| of the three codes
  shift_m15_mv, shift_p0_mv, shift_p15_mv   each code's signed shift
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lahtr import environment, figures  # noqa: E402
from lahtr.fixture import Fixture  # noqa: E402
from lahtr.ngspice import Session  # noqa: E402
from lahtr.threshold import TARGET, Detector, predicted  # noqa: E402

SUPPLIES = (1.71, 1.89)
CODES = (0, -15, 15)
FIRST_STEP = 1.6e-3


def main():
    corner = environment.corner()
    found = {}
    with Session(corner.folder / "ngspice.log") as session:
        for avdd in SUPPLIES:
            fixture = Fixture(session, corner.folder / f"avdd_{avdd:.2f}", corner.header, corner.netlist, corner.root, avdd)
            detector = Detector(fixture)
            for code in CODES:
                if (SUPPLIES[0], code) in found:  # the other supply's threshold at this code predicts this one
                    guess, half = found[(SUPPLIES[0], code)], 3e-3
                elif code == 0:
                    guess, half = TARGET, 20e-3
                else:
                    guess, half = found[(avdd, 0)] + predicted(code, FIRST_STEP), 6e-3
                found[(avdd, code)] = detector.threshold(code, guess - half, guess + half, widen=2 * half).above
    shifts = {code: (found[(SUPPLIES[1], code)] - found[(SUPPLIES[0], code)]) * 1e3 for code in CODES}
    figures.emit("trip_shift_mv", max(abs(value) for value in shifts.values()))
    for code in sorted(shifts):
        figures.emit(f"shift_{'p' if code >= 0 else 'm'}{abs(code)}_mv", shifts[code])


if __name__ == "__main__":
    main()
