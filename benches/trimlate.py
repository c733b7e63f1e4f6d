"""Late trim change bench: TRIM changed 50 ps before and 50 ps after a rising edge of the CLK pin
(a case of the second review of the plan: a change just before CLK rises must not switch the trim
capacitors during an integration, nor make a wrong decision).

TRIM is registered on CLK's falling edge, so a change shortly before a rising edge acts from the
decision after next, and one shortly after a rising edge does not touch the decision under way.
With code 0's threshold found first, four cases, each changed at the CLK pin's third rising edge
-50 ps and +50 ps:
  A  rail 10 mV above code 0's threshold, 0 -> -15: every decision must be 0 (the rail is above
     both codes' thresholds, so any flag is wrong, whichever code acts)
  B  rail 10 mV below it, 0 -> +15: every decision must be 1
  C  rail 5 mV above it, 0 -> +15: decisions 1-3 have code 0 (no flag), 4-5 code +15 (flag)
  D  rail 5 mV above it, +15 -> 0: decisions 1-3 flag, 4-5 do not
(levels comparator-referred). Prints:
  wrong_decisions   decisions 2..5 of the eight runs that differ from the expected ones
  decisions         how many were judged
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lahtr import environment, figures, wave  # noqa: E402
from lahtr.fixture import Fixture, rail_for  # noqa: E402
from lahtr.ngspice import Session  # noqa: E402
from lahtr.threshold import TARGET, Detector  # noqa: E402

CHANGE = 50e-12  # s, before or after the CLK pin's rising edge of decision 3
CASES = (  # (name, offset from code 0's threshold in V, code before, code after, expected decisions 1-5)
    ("A", +10e-3, 0, -15, [0, 0, 0, 0, 0]),
    ("B", -10e-3, 0, 15, [1, 1, 1, 1, 1]),
    ("C", +5e-3, 0, 15, [0, 0, 0, 1, 1]),
    ("D", +5e-3, 15, 0, [1, 1, 1, 0, 0]),
)


def main():
    corner = environment.corner()
    wrong, judged = 0, 0
    with Session(corner.folder / "ngspice.log") as session:
        fixture = Fixture(session, corner.folder, corner.header, corner.netlist, corner.root, corner.vdd)
        zero = Detector(fixture).threshold(0, TARGET - 20e-3, TARGET + 20e-3, widen=20e-3).above
        fixture.set_codes([0] * 5)
        record = fixture.run(5)
        pin_edge = wave.crossings(record.time, record["v(clk)"], corner.vdd / 2, "rise")[2]
        for name, offset, before, after, expected in CASES:
            fixture.rail(rail_for(zero + offset))
            for shift in (-CHANGE, CHANGE):
                fixture.set_schedule([(0.0, before), (pin_edge + shift, after)])
                flags = fixture.flags(fixture.run(5), 5)
                misses = sum(flag != want for flag, want in zip(flags[1:], expected[1:]))
                wrong += misses
                judged += len(flags) - 1
                figures.note(f"case {name}: {before:+d} -> {after:+d} at the CLK pin edge {shift * 1e12:+.0f} ps, rail "
                             f"{offset * 1e3:+.0f} mV: decisions {flags}, expected {expected}")
    figures.emit("wrong_decisions", wrong)
    figures.emit("decisions", judged)


if __name__ == "__main__":
    main()
