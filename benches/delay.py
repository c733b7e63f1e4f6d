import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lahtr import environment, figures, timing, wave  # noqa: E402
from lahtr.fixture import Fixture, rail_for  # noqa: E402
from lahtr.ngspice import Session  # noqa: E402
from lahtr.search import trim_search  # noqa: E402
from lahtr.threshold import TARGET, Detector, predicted  # noqa: E402

OVERDRIVE = 5e-3  # V at the comparator
FIRST_STEP = 1.6e-3
KEPT_AFTER = 300e-12  # s after CLK_I rises


def kept(record, vdd, number):
    """The input difference (INP - INN) 300 ps into decision number's integration, over the one just before it."""
    start = timing.clock_edge(record.time, record["v(xdut.clk_i)"], vdd, number)
    difference = record["v(xdut.inp)"] - record["v(xdut.inn)"]
    before, after = np.interp([start - 10e-12, start + KEPT_AFTER], record.time, difference)
    if abs(before) < 1e-3:
        raise wave.WaveError(f"the input difference before the integration is only {before * 1e3:.3f} mV")
    return after / before


def main():
    corner = environment.corner()
    with Session(corner.folder / "ngspice.log") as session:
        fixture = Fixture(session, corner.folder, corner.header, corner.netlist, corner.root, corner.vdd,
                          probes=["v(xdut.inp)", "v(xdut.inn)", "v(xdut.clk_i)"])
        detector = Detector(fixture)
        zero = detector.threshold(0, TARGET, 6e-3).above
        measured = {0: zero}

        def threshold_at(code):
            shift = predicted(code, FIRST_STEP)
            measured[code] = detector.threshold(code, zero + shift, 0.3e-3 + 0.2 * abs(shift)).above
            return measured[code]

        start = min(range(-15, 16), key=lambda code: abs(zero - TARGET + predicted(code, FIRST_STEP)))
        code = trim_search(threshold_at, TARGET, zero - TARGET, FIRST_STEP, max_thresholds=4, known={0: zero}, start=start).code
        trimmed = measured[code]
        delays, dips, kepts = {}, [], []
        for rising, level, pre in ((True, trimmed - OVERDRIVE, max(code - 8, -15)), (False, trimmed + OVERDRIVE, min(code + 8, 15))):
            fixture.set_codes([pre, code])
            fixture.rail(rail_for(level))
            record = fixture.run(2, step="10p")  # the kept difference needs it: 1.065 at 50p, 1.005 at 20p, 0.971 at 10p (tt)
            flags = fixture.flags(record, 2)
            if flags != [int(not rising), int(rising)]:
                raise SystemExit(f"the decisions were {flags} where {[int(not rising), int(rising)]} was wanted, "
                                 f"at {(level - TARGET) * 1e3:+.2f} mV from 0.935 V")
            delays["rise" if rising else "fall"] = timing.clock_to_valid(record.time, record["v(clk)"], record["v(flag)"],
                                                                         corner.vdd, 2, rising)
            dips += [timing.dip(record.time, record["v(clk)"], record[node], corner.vdd, 2) for node in ("v(xdut.inp)", "v(xdut.inn)")]
            kepts.append(kept(record, corner.vdd, 2))
    figures.emit("clk_to_flag_ns", max(delays.values()) * 1e9)
    figures.emit("rise_ns", delays["rise"] * 1e9)
    figures.emit("fall_ns", delays["fall"] * 1e9)
    figures.emit("cm_dip_mv", max(dips) * 1e3)
    figures.emit("diff_kept_300ps", min(kepts))
    figures.emit("code", code)
    figures.emit("threshold_mv", (trimmed - TARGET) * 1e3)
    figures.emit("transients", session.transients)
    figures.emit("timepoints", session.timepoints)


if __name__ == "__main__":
    main()
