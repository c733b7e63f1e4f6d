"""Droop bench measurement (after benches/droop.sp, in its run folder $SIGNOFF_DIR).

Prints:
  flag_delay_ns   worst of the four crossing phases: from the rail's crossing of 1.70 V to FLAG's
                  rise; printed only when every phase flagged after the crossing and none before
                  (a flag raised before the crossing is a false flag, never a negative delay)
  false_flags     phases with a false flag or no flag at all (0 for a working detector)
  phaseN_ns       each phase's delay, where it has one
  tau_ns          the input filter's time constant with the clock stopped high (first stage in
                  evaluation, the largest input capacitance); tau_reset_ns with it stopped low;
                  ratio, the divider's ratio from the same fit (0.55 by design)
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lahtr import figures  # noqa: E402
from lahtr.droop import filter_fit, flag_delay, worst_delay  # noqa: E402
from lahtr.wave import read_wrdata  # noqa: E402

TRIP = 1.70  # V at the rail: the threshold at code 0
SETTLE = 6e-9  # s: decisions are read from the first clock edge after this


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    results = []
    for phase in range(4):
        w = read_wrdata(folder / f"droop_phase{phase}.txt", ["v(vsense)", "v(flag)", "v(clk)"])
        results.append(flag_delay(w["time"], w["v(vsense)"], w["v(flag)"], w["v(clk)"], TRIP, vdd, SETTLE))
    worst, reason = worst_delay(results)
    for phase, result in enumerate(results):
        if result.delay is not None:
            figures.emit(f"phase{phase}_ns", result.delay * 1e9)
        if result.reason:
            figures.note(f"phase {phase}: {result.reason}")
    figures.emit("false_flags", sum(result.false_flag or result.delay is None for result in results))
    if worst is None:
        figures.note(f"no flag delay: {reason}")
    else:
        figures.emit("flag_delay_ns", worst * 1e9)
    for name, file in (("tau", "droop_tau_high.txt"), ("tau_reset", "droop_tau_low.txt")):
        w = read_wrdata(folder / file, ["v(vsense)", "v(xdut.inp)"])
        tau, gain = filter_fit(w["time"], w["v(vsense)"], w["v(xdut.inp)"])
        figures.emit(f"{name}_ns", tau * 1e9)
        if name == "tau":
            figures.emit("ratio", gain)


if __name__ == "__main__":
    main()
