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
                    guess, span = found[(SUPPLIES[0], code)], 1.5e-3
                elif code == 0:
                    guess, span = TARGET, 6e-3
                else:
                    shift = predicted(code, FIRST_STEP)
                    guess, span = found[(avdd, 0)] + shift, 0.3e-3 + 0.2 * abs(shift)
                found[(avdd, code)] = detector.threshold(code, guess, span).above
    shifts = {code: (found[(SUPPLIES[1], code)] - found[(SUPPLIES[0], code)]) * 1e3 for code in CODES}
    figures.emit("trip_shift_mv", max(abs(value) for value in shifts.values()))
    for code in sorted(shifts):
        figures.emit(f"shift_{'p' if code >= 0 else 'm'}{abs(code)}_mv", shifts[code])
    figures.emit("transients", session.transients)
    figures.emit("timepoints", session.timepoints)


if __name__ == "__main__":
    main()
