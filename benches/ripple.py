"""Ripple bench: decisions at 5 mV overdrive with 50 mV peak-to-peak 100 MHz ripple on a 1.8 V analog supply.

At codes -15, 0 and +15 (DR-7) the threshold is first found at that code on the clean 1.8 V supply,
on the same netlist (so the residual is not in the overdrive, DR-8). Then, with the ripple on AVDD,
the rail is held 5 mV (comparator-referred) below and above that threshold for 21 decisions each;
250 MHz and 100 MHz are coherent (five decision phases 72 degrees apart), so the ripple's start
phase is swept in four steps across 72 degrees (0, 18, 36, 54). Decisions 2..21 of each run count
(20 a side, phase and code).
Prints:
  wrong_decisions   all wrong decisions (a flag above the threshold, or none below it)
  wrong_m15, wrong_p0, wrong_p15   by code
  decisions         how many decisions were judged
  min_margin_ps     the smallest time lead of the integration node that should fall first over the
                    other (DIP/DIN through AVDD/2), over every judged decision: the decision's margin
"""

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
PHASES = (0.0, 18.0, 36.0, 54.0)
CODES = (0, -15, 15)
OVERDRIVE = 5e-3
DECISIONS = 21
FIRST_STEP = 1.6e-3
NODES = ["v(xdut.xcore.dip)", "v(xdut.xcore.din)"]


def main():
    corner = environment.corner()
    thresholds, wrong, judged, least = {}, {code: 0 for code in CODES}, 0, np.inf
    with Session(corner.folder / "ngspice.log") as session:
        detector = Detector(Fixture(session, corner.folder / "clean", corner.header, corner.netlist, corner.root, AVDD))
        for code in CODES:
            guess, half = (TARGET, 20e-3) if code == 0 else (thresholds[0] + predicted(code, FIRST_STEP), 6e-3)
            thresholds[code] = detector.threshold(code, guess - half, guess + half, widen=2 * half).above
        for phase in PHASES:
            fixture = Fixture(session, corner.folder / f"phase_{phase:g}", corner.header, corner.netlist, corner.root, AVDD,
                              ripple=(*RIPPLE, phase), probes=NODES)
            for code in CODES:
                fixture.set_codes([code] * DECISIONS)
                for below in (True, False):
                    fixture.rail(rail_for(thresholds[code] + (-OVERDRIVE if below else OVERDRIVE)))
                    record = fixture.run(DECISIONS)
                    flags = fixture.flags(record, DECISIONS)[1:]
                    wanted = int(below)
                    wrong[code] += sum(flag != wanted for flag in flags)
                    judged += len(flags)
                    lead = timing.leads(record.time, record["v(clk)"], record[NODES[1]], record[NODES[0]], AVDD,
                                        [wanted] * DECISIONS)[1:]
                    least = min(least, lead.min())
    figures.emit("wrong_decisions", sum(wrong.values()))
    for code in sorted(wrong):
        figures.emit(f"wrong_{'p' if code >= 0 else 'm'}{abs(code)}", wrong[code])
    figures.emit("decisions", judged)
    figures.emit("min_margin_ps", least * 1e12)


if __name__ == "__main__":
    main()
