import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lahtr import environment, figures, wave  # noqa: E402
from lahtr.fixture import Fixture, rail_for  # noqa: E402
from lahtr.ngspice import Session  # noqa: E402
from lahtr.threshold import TARGET, Detector, predicted  # noqa: E402

CHANGE = 50e-12  # s, before or after the CLK pin's rising edge of decision 3
FIRST_STEP = 1.6e-3

# name, code whose threshold the rail is set from, offset from it (V), code before, code after, expected decisions
CASES = (
    ("A", 0, +10e-3, 0, -15, [0, 0, 0, 0, 0]),
    ("B", 0, -10e-3, 0, 15, [1, 1, 1, 1, 1]),
    ("C", 0, +5e-3, 0, 15, [0, 0, 0, 1, 1]),
    ("D", 0, +5e-3, 15, 0, [1, 1, 1, 0, 0]),
    ("E", -15, +5e-3, 15, -15, [1, 1, 1, 0, 0]),  # full range down, 5 mV above the new code's threshold
    ("F", 15, -5e-3, -15, 15, [0, 0, 0, 1, 1]),  # full range up, 5 mV below it
)


def main():
    corner = environment.corner()
    wrong, judged = 0, 0
    with Session(corner.folder / "ngspice.log") as session:
        fixture = Fixture(session, corner.folder, corner.header, corner.netlist, corner.root, corner.vdd)
        detector = Detector(fixture)
        thresholds = {0: detector.threshold(0, TARGET, 6e-3).above}
        for code in (-15, 15):
            shift = predicted(code, FIRST_STEP)
            thresholds[code] = detector.threshold(code, thresholds[0] + shift, 0.3e-3 + 0.2 * abs(shift)).above
        fixture.set_codes([0] * 5)
        record = fixture.run(5)
        pin_edge = wave.crossings(record.time, record["v(clk)"], corner.vdd / 2, "rise")[2]
        for name, anchor, offset, before, after, expected in CASES:
            fixture.rail(rail_for(thresholds[anchor] + offset))
            for shift in (-CHANGE, CHANGE):
                fixture.set_schedule([(0.0, before), (pin_edge + shift, after)])
                flags = fixture.flags(fixture.run(5), 5)
                wrong += sum(flag != want for flag, want in zip(flags[1:], expected[1:]))
                judged += len(flags) - 1
                figures.note(f"case {name}: {before:+d} -> {after:+d} at the CLK pin edge {shift * 1e12:+.0f} ps, rail "
                             f"{offset * 1e3:+.0f} mV from code {anchor}'s threshold: decisions {flags}, expected {expected}")
    figures.emit("wrong_decisions", wrong)
    figures.emit("decisions", judged)
    figures.emit("transients", session.transients)
    figures.emit("timepoints", session.timepoints)


if __name__ == "__main__":
    main()
