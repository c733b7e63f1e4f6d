"""Delay bench: clock to valid flag at 5 mV overdrive beyond the trimmed threshold, at one corner.

The threshold is found at code 0, the trim search picks the code nearest 0.935 V, and its
threshold is the trimmed one. Two transients then put the rail 5 mV (comparator-referred) below
and above it, each after a pre-decision of the opposite sign (a code eight steps away, some 10-15 mV), so that
FLAG makes both of its edges at the test decision. Prints:
  clk_to_flag_ns   worst of both FLAG edges: from the CLK pin's rise (50%) to FLAG valid (within
                   10% of its final rail: 90% rising, 10% falling)
  rise_ns, fall_ns each edge
  cm_dip_mv        the comparator inputs' common-mode dip at integration start (DR-2): the largest
                   fall of INP or INN within 1 ns after the clock edge, from its level just before
  code, threshold_mv   the trimmed code and its threshold minus 0.935 V
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lahtr import environment, figures, timing  # noqa: E402
from lahtr.fixture import Fixture, rail_for  # noqa: E402
from lahtr.ngspice import Session  # noqa: E402
from lahtr.search import trim_search  # noqa: E402
from lahtr.threshold import TARGET, Detector, predicted  # noqa: E402

OVERDRIVE = 5e-3  # V at the comparator
FIRST_STEP = 1.6e-3


def main():
    corner = environment.corner()
    with Session(corner.folder / "ngspice.log") as session:
        fixture = Fixture(session, corner.folder, corner.header, corner.netlist, corner.root, corner.vdd,
                          probes=["v(xdut.inp)", "v(xdut.inn)"])
        detector = Detector(fixture)
        zero = detector.threshold(0, TARGET - 20e-3, TARGET + 20e-3, widen=20e-3).above
        measured = {0: zero}

        def threshold_at(code):
            guess = zero + predicted(code, FIRST_STEP)
            measured[code] = detector.threshold(code, guess - 1.5e-3, guess + 1.5e-3, widen=3e-3).above
            return measured[code]

        start = min(range(-15, 16), key=lambda code: abs(zero - TARGET + predicted(code, FIRST_STEP)))
        code = trim_search(threshold_at, TARGET, zero - TARGET, FIRST_STEP, max_thresholds=4, known={0: zero}, start=start).code
        trimmed = measured[code]
        delays, dips = {}, []
        for rising, level, pre in ((True, trimmed - OVERDRIVE, max(code - 8, -15)), (False, trimmed + OVERDRIVE, min(code + 8, 15))):
            fixture.set_codes([pre, code])
            fixture.rail(rail_for(level))
            record = fixture.run(2)
            flags = fixture.flags(record, 2)
            if flags != [int(not rising), int(rising)]:
                raise SystemExit(f"the decisions were {flags} where {[int(not rising), int(rising)]} was wanted, "
                                 f"at {(level - TARGET) * 1e3:+.2f} mV from 0.935 V")
            delays["rise" if rising else "fall"] = timing.clock_to_valid(record.time, record["v(clk)"], record["v(flag)"],
                                                                         corner.vdd, 2, rising)
            dips += [timing.dip(record.time, record["v(clk)"], record[node], corner.vdd, 2) for node in ("v(xdut.inp)", "v(xdut.inn)")]
    figures.emit("clk_to_flag_ns", max(delays.values()) * 1e9)
    figures.emit("rise_ns", delays["rise"] * 1e9)
    figures.emit("fall_ns", delays["fall"] * 1e9)
    figures.emit("cm_dip_mv", max(dips) * 1e3)
    figures.emit("code", code)
    figures.emit("threshold_mv", (trimmed - TARGET) * 1e3)


if __name__ == "__main__":
    main()
