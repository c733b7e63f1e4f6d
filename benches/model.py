import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lahtr import environment, figures, icarus, modelfit, timing  # noqa: E402
from lahtr.fixture import VREF, Fixture, rail_for  # noqa: E402
from lahtr.modelfit import CHECKED, CHECKED_HIGH, FIT_HIGH, FIT_LOW, HIGH_SUPPLY, LOW_SUPPLY  # noqa: E402
from lahtr.ngspice import Session  # noqa: E402
from lahtr.threshold import TARGET, Detector  # noqa: E402

OVERDRIVE = 5e-3  # V at the comparator, for the delay
MODEL = "model/lahtr.sv"
TESTBENCHES = Path("benches/model")
SWEEP_POINTS = 200  # offsets across the trim range for CAL around the model


def measure(detector, states, known, guess_of, span_of):
    for state in states:
        if state not in known:
            guess = guess_of(state)
            known[state] = detector.threshold(state, guess, span_of(state, guess)).above
    return known


def delay(fixture, threshold):
    """The worse clock-to-flag delay (s) of both edges, 5 mV either side of code 0's threshold. The first
    decision of a run can fall either way at fs, so two decisions on the code 8 away come first."""
    worst = 0.0
    for rising, level, earlier in ((True, threshold - OVERDRIVE, -8), (False, threshold + OVERDRIVE, 8)):
        fixture.set_codes([earlier, earlier, 0])
        fixture.rail(rail_for(level))
        record = fixture.run(3, step="10p")
        flags = fixture.flags(record, 3, unsure=(1,))[1:]
        if flags != [int(not rising), int(rising)]:
            raise SystemExit(f"the delay run at {(level - threshold) * 1e3:+.1f} mV decided {flags}, not {[int(not rising), int(rising)]}")
        worst = max(worst, timing.clock_to_valid(record.time, record["v(clk)"], record["v(flag)"], fixture.avdd, 3, rising))
    return worst


def main():
    corner = environment.corner()
    started = time.process_time()
    with Session(corner.folder / "ngspice.log") as session:
        # LOW SUPPLY: the trim law, the split units, the memory and the delay
        fixture = Fixture(session, corner.folder / "avdd_1.71", corner.header, corner.netlist, corner.root, LOW_SUPPLY)
        detector = Detector(fixture)
        zero = detector.threshold(0, TARGET, 6e-3, both=True)
        low = {0: zero.above}
        measure(detector, [1, -1, 15, -15], low, lambda state: modelfit.guess(state, low),
                lambda state, guess: 1.0e-3 if abs(state) == 1 else 2.5e-3)
        measure(detector, [(-1, "n"), (1, "p")] + CHECKED, low, lambda state: modelfit.guess(state, low),
                lambda state, guess: 0.4e-3)
        measured_delay = delay(fixture, low[0])

        # HIGH SUPPLY: the supply terms, and the checked states again
        fixture = Fixture(session, corner.folder / "avdd_1.89", corner.header, corner.netlist, corner.root, HIGH_SUPPLY)
        detector = Detector(fixture)
        high = {0: detector.threshold(0, low[0], 2e-3).above}
        measure(detector, [15, -15], high, lambda state: high[0] + low[state] - low[0], lambda state, guess: 1.0e-3)
        measure(detector, CHECKED_HIGH, high, lambda state: high[0] + low[state] - low[0], lambda state, guess: 0.6e-3)

    fit = modelfit.fit({state: low[state] for state in FIT_LOW}, {state: high[state] for state in FIT_HIGH},
                       zero.above - zero.below, measured_delay, VREF)

    # THE MODEL IN ICARUS: its thresholds at the checked states and at the fitted ones, both supplies
    cases = [(state, LOW_SUPPLY, low[state]) for state in CHECKED] + [(state, HIGH_SUPPLY, high[state]) for state in CHECKED_HIGH]
    fitted = [(state, LOW_SUPPLY, low[state]) for state in FIT_LOW] + [(state, HIGH_SUPPLY, high[state]) for state in FIT_HIGH]
    lines = []
    for index, (state, avdd, _) in enumerate(cases + fitted):
        earlier = Detector(None).plan(state, "above")[0]
        lines.append(f"{index} {icarus.state_pins(earlier)} {icarus.state_pins(state)} {avdd:.4f} {fit.threshold(state, avdd, VREF):.9f}")
    case_file = corner.folder / "model_cases.txt"
    case_file.write_text("\n".join(lines) + "\n")
    sources = [corner.root / TESTBENCHES / "tb_trip.sv", corner.root / MODEL]
    model = icarus.trips(icarus.run(sources, "tb_trip", corner.folder / "tb_trip.vvp", fit.parameters(),
                                    corner.root / TESTBENCHES, [f"+cases={case_file}"]), len(cases + fitted))
    errors = [abs(model[index] - measured) for index, (_, _, measured) in enumerate(cases)]
    fit_errors = [abs(model[len(cases) + index] - measured) for index, (_, _, measured) in enumerate(fitted)]

    # CAL AROUND THE FITTED MODEL, over offsets across the trim range
    sources = [corner.root / TESTBENCHES / "tb_cal.sv", corner.root / MODEL, corner.root / "rtl" / "lahtr_cal.sv"]
    # offsets from the one that code +15 nulls to the one that code -15 nulls, at the corner's supply
    reach = (-fit.offset - fit.trim(15, corner.vdd), -fit.offset - fit.trim(-15, corner.vdd))
    sweep = dict(fit.parameters(), SHIFT_FROM=reach[0], SHIFT_TO=reach[1], SHIFT_STEP=(reach[1] - reach[0]) / SWEEP_POINTS)
    searches = icarus.searches(icarus.run(sources, "tb_cal", corner.folder / "tb_cal.vvp", sweep,
                                          corner.root / TESTBENCHES, [f"+avdd={corner.vdd:.4f}"]))
    nominal = min(searches, key=lambda found: abs(found[0]))

    figures.emit("trip_error_mv", max(errors) * 1e3)
    figures.emit("fitted_error_mv", max(fit_errors) * 1e3)
    figures.emit("cal_residual_mv", max(abs(residual) for _, _, residual in searches) * 1e3)
    figures.emit("cal_residual_nominal_mv", abs(nominal[2]) * 1e3)
    figures.emit("cal_offsets", len(searches))
    for name, value in fit.parameters().items():
        figures.emit(name.lower(), value)
    figures.emit("transients", session.transients)
    figures.emit("timepoints", session.timepoints)
    figures.emit("cpu_s", time.process_time() - started)
    figures.note(f"corner {corner.name}: model against transistors at the checked states (mV): "
                 + ", ".join(f"{state}@{avdd}: {(model[index] - measured) * 1e3:+.3f}" for index, (state, avdd, measured) in enumerate(cases)))
    worst = max(searches, key=lambda found: abs(found[2]))
    figures.note(f"CAL around the model: offsets {(fit.offset + reach[0]) * 1e3:+.2f} to {(fit.offset + reach[1]) * 1e3:+.2f} mV, "
                 f"{len(searches)} searches")
    figures.note(f"CAL's worst residual {worst[2] * 1e3:+.3f} mV at an offset shift of {worst[0] * 1e3:+.2f} mV (code {icarus.word_code(worst[1])})")


if __name__ == "__main__":
    main()
