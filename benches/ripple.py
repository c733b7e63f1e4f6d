import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lahtr import environment, figures, timing  # noqa: E402
from lahtr.fixture import Fixture, rail_for  # noqa: E402
from lahtr.ngspice import Session  # noqa: E402
from lahtr.threshold import TARGET, Detector, predicted  # noqa: E402

AVDD = 1.8
RIPPLE = (0.025, 100e6)  # amplitude (V, 50 mV peak to peak) and frequency
PHASES = (0.0, 18.0, 36.0, 54.0)  # 250 and 100 MHz meet at five phases 72 degrees apart
CODES = (0, -15, 15)
OVERDRIVE = 5e-3
FIRST_STEP = 1.6e-3
NODES = ["v(xdut.xcore.dip)", "v(xdut.xcore.din)"]

# side of each decision: +1 below the threshold (a flag wanted), -1 above it
SIDES = [1] * 6 + [-1, 1] * 5 + [-1] * 6
JUDGED = range(1, len(SIDES))  # every decision but the first, which settles from the operating point


def main():
    corner = environment.corner()
    thresholds, wrong, judged, least = {}, {code: 0 for code in CODES}, 0, np.inf
    with Session(corner.folder / "ngspice.log") as session:
        detector = Detector(Fixture(session, corner.folder / "clean", corner.header, corner.netlist, corner.root, AVDD))
        for code in CODES:
            if code == 0:
                guess, span = TARGET, 6e-3
            else:
                shift = predicted(code, FIRST_STEP)
                guess, span = thresholds[0] + shift, 0.3e-3 + 0.2 * abs(shift)
            thresholds[code] = detector.threshold(code, guess, span).above
        for phase in PHASES:
            fixture = Fixture(session, corner.folder / f"phase_{phase:g}", corner.header, corner.netlist, corner.root, AVDD,
                              ripple=(*RIPPLE, phase), probes=NODES)
            for code in CODES:
                fixture.set_codes([code] * len(SIDES))
                fixture.rail_levels([rail_for(thresholds[code] - side * OVERDRIVE) for side in SIDES])
                record = fixture.run(len(SIDES), step="50p")  # the thresholds' own grid: at ss 0 wrong and 25.6 ps least margin, 26.3 ps at 20p
                wanted = [int(side > 0) for side in SIDES]
                flags = fixture.flags(record, len(SIDES))
                misses = [index + 1 for index in JUDGED if flags[index] != wanted[index]]
                wrong[code] += len(misses)
                if misses:
                    figures.note(f"code {code:+d}, ripple phase {phase:g}: wrong at decisions {misses} of {SIDES}")
                judged += len(JUDGED)
                lead = timing.leads(record.time, record["v(clk)"], record[NODES[1]], record[NODES[0]], AVDD, wanted)
                least = min(least, lead[list(JUDGED)].min())
    figures.emit("wrong_decisions", sum(wrong.values()))
    for code in sorted(wrong):
        figures.emit(f"wrong_{'p' if code >= 0 else 'm'}{abs(code)}", wrong[code])
    figures.emit("decisions", judged)
    figures.emit("min_margin_ps", least * 1e12)
    figures.emit("transients", session.transients)
    figures.emit("timepoints", session.timepoints)


if __name__ == "__main__":
    main()
