import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lahtr import environment, figures, timing, wave  # noqa: E402
from lahtr.fixture import MARGIN_STEP, RATIO, WINDOW  # noqa: E402
from lahtr.ngspice import Session, SimulationError  # noqa: E402
from lahtr.search import Probe, SearchError, secant_threshold  # noqa: E402
from lahtr.threshold import NARROW, REACH, SATURATION  # noqa: E402

PERIOD = 4e-9
FIRST_RISE = 2.5e-9
MOVE_AFTER = 0.5e-9  # the rail moves once the decision before it is taken
RAMP = 100e-12
READ_AFTER = 1.9e-9  # both outputs are read just before the clock falls and the latch releases them
OVERDRIVE = 5e-3  # V at the comparator
BRACKET = 6e-3
# Each decision kicks the inputs apart by some 5 % of its overdrive, and the precharge pumps their
# common mode up over the first three cycles; the input filter (about 1 ns) keeps a few percent of
# each kick and rail step for the next decision. So the rail approaches the level under test in
# small steps: two decisions 1 mV above it, one 0.1 mV above, then the test decision.
APPROACH = (1e-3, 1e-3, 0.1e-3)
BIT_LINES = ["bp0", "bp1", "bp2", "bp3", "bn0", "bn1", "bn2", "bn3", "sp", "sn"]


class DecisionError(RuntimeError):
    """A decision the bench did not expect, or one the latch had not taken when it was read."""


def rise_time(decision):
    return FIRST_RISE + PERIOD * (decision - 1)


class Bench:
    def __init__(self, session, corner):
        self.session, self.vdd, self.transients, self.unresolved = session, corner.vdd, 0, 0
        circuits = corner.root / "circuits"
        deck = corner.folder / "decision.sp"
        deck.write_text("\n".join([
            "* core decision bench (written by benches/decision.py)",
            f'.include "{corner.header}"',
            f'.include "{corner.netlist}"',
            *(f'.include "{circuits / name}.spice"' for name in ("clock_gen", "divider", "ref_filter", "sr_latch")),
            f"VAVDD avdd 0 dc {self.vdd:.6g}",
            f"VRAIL rail_src 0 pwl(0 {corner.vref / RATIO:.9g} 1 {corner.vref / RATIO:.9g})",  # set by each run
            "RRAIL rail_src vsense 2",
            "XDIV vsense inp 0 divider",
            f"VREFS vref_src 0 dc {corner.vref:.9g}",
            "RREF vref_src vref 50",
            "XREF vref inn 0 ref_filter",
            f"VCLK clk_src 0 pulse(0 {self.vdd:.6g} {FIRST_RISE - 25e-12:.6e} 50p 50p 1.95n {PERIOD:.6e})",
            "RCLK clk_src clk 100",
            "XCLK clk clk_i clkb_i avdd 0 clock_gen",
            *(f"R{line} {line} 0 100" for line in BIT_LINES),  # code 0: every unit of both banks on
            f"XCORE inp inn clk_i clkb_i {' '.join(BIT_LINES)} outp outn avdd 0 core",
            "XSR outn outp flag avdd 0 sr_latch",
            "CFLAG flag 0 2f",
            ".save time v(clk) v(outp) v(outn) v(flag)",
            ".end",
        ]) + "\n")
        session.load(deck)

    def run(self, levels):
        """One transient with a decision at each comparator-referred level; returns the record and
        each decision (1: OUTN won, the rail below the threshold; 0: OUTP won; None: neither yet)."""
        points = [(0.0, levels[0] / RATIO)]
        for number in range(1, len(levels)):
            start = rise_time(number) + MOVE_AFTER
            points += [(start, levels[number - 1] / RATIO), (start + RAMP, levels[number] / RATIO)]
        self.session.command("alter @vrail[pwl] = [ " + " ".join(f"{t:.6e} {v:.9g}" for t, v in points) + " ]")
        self.session.destroy()
        self.session.tran("20p", f"{rise_time(len(levels)) + 2e-9:.6e}")
        self.transients += 1
        record = {name: self.session.vector(name) for name in ("time", "v(clk)", "v(outp)", "v(outn)")}
        edges = wave.crossings(record["time"], record["v(clk)"], self.vdd / 2, "rise")
        if len(edges) < len(levels):
            raise DecisionError(f"the CLK pin rose {len(edges)} times, fewer than {len(levels)} decisions")
        found = []
        for edge in edges[:len(levels)]:
            above, below = (float(np.interp(edge + READ_AFTER, record["time"], record[name])) for name in ("v(outp)", "v(outn)"))
            # A level within microvolts of the threshold may still be resolving at the read; the output
            # ahead by 10 mV has won, as regeneration only widens the gap.
            found.append(int(below > above) if abs(below - above) >= 10e-3 else None)
        return record, found

    def probe(self, level):
        """The test decision's regeneration, v(OUTN) - v(OUTP) from its clock edge, at a level approached from
        above, and the pre-decisions before it."""
        record, found = self.run([*(level + step for step in APPROACH), level])
        if found[-1] is None:
            self.unresolved += 1
        edge = wave.crossings(record["time"], record["v(clk)"], self.vdd / 2, "rise")[len(APPROACH)]
        grid = edge + np.arange(0.0, WINDOW + MARGIN_STEP / 2, MARGIN_STEP)
        trace = np.interp(grid, record["time"], record["v(outn)"] - record["v(outp)"])
        return Probe(level, trace), found[:-1]

def main():
    corner = environment.corner()
    healthy = environment.number("SIGNOFF_VCORE") * RATIO
    with Session(corner.folder / "ngspice.log") as session:
        bench = Bench(session, corner)

        # THE HEALTHY RAIL IS NOT FLAGGED
        _, found = bench.run([healthy] * 2)
        if found != [0, 0]:
            raise DecisionError(f"at the healthy rail ({healthy / RATIO:.3f} V) the decisions were {found}, not [0, 0] (above)")

        # THRESHOLD FROM ABOVE
        seen = []

        def measure(level):
            found, before = bench.probe(level)
            seen.append((level, before))
            return found

        threshold = secant_threshold(measure, corner.vref, BRACKET, narrow=NARROW, max_probes=12,
                                     saturation=SATURATION * corner.vdd, reach=REACH).level
        for level, before in seen:
            # every pre-decision stands at least 0.05 mV above the threshold: each must be 0
            if level + min(APPROACH) > threshold + 0.05e-3 and any(flag != 0 for flag in before):
                raise DecisionError(f"at {level * 1e3:.3f} mV the pre-decisions were {before}, not all 0 (above)")

        # 5 mV BEYOND IT ON EACH SIDE
        delays = {}
        for side, sign, wanted, output in (("below", -1, 1, "v(outn)"), ("above", 1, 0, "v(outp)")):
            level = threshold + sign * OVERDRIVE
            record, found = bench.run([level] * 3)
            if found != [wanted] * 3:
                raise DecisionError(f"{side} the threshold, at {level * 1e3:.3f} mV, the decisions were {found}, not {[wanted] * 3}")
            delays[side] = timing.clock_to_valid(record["time"], record["v(clk)"], record[output], corner.vdd, 3, True)

    figures.emit("clk_to_out_ns", max(delays.values()) * 1e9)
    figures.emit("below_ns", delays["below"] * 1e9)
    figures.emit("above_ns", delays["above"] * 1e9)
    figures.emit("threshold_mv", (threshold - corner.vref) * 1e3)
    figures.emit("rail_threshold_v", threshold / RATIO)
    figures.emit("unresolved", bench.unresolved)
    figures.emit("transients", bench.transients)
    figures.emit("timepoints", session.timepoints)


if __name__ == "__main__":
    try:
        main()
    except (DecisionError, SearchError, SimulationError, wave.WaveError, environment.BenchSetupError) as error:
        print(f"decision: {error}", file=sys.stderr)
        sys.exit(1)
