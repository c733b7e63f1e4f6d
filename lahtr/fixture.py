"""The lahtr top in its bench, in one ngspice session: what the command benches drive and read.

The bench around the IP, as the specification asks:
- the sensed rail from a DC source through 2 ohm (VRAIL, set by `rail`);
- the reference from a 0.935 V source through 50 ohm (a buffered reference; the datasheet states
  this source impedance);
- the clock from an ideal 250 MHz pulse with 50 ps edges through a kit buffer sky130_fd_sc_hd__buf_4
  (a real driver with real edges);
- each TRIM pin from a PWL source with 100 ps edges through 1 kohm;
- FLAG into the D input of a kit flip-flop sky130_fd_sc_hd__dfxtp_1 clocked by the same clock;
- AVDD from a source at the corner's (or the bench's) supply, optionally with a sine ripple in series;
  the clock driver and the flip-flop load, which are the bench's and not the IP's, run from their
  own supply at the same DC level (no ripple), so that their current is not the IP's.

Time plan of one evaluation (all times from t = 0, seconds): the clock starts high, so the
operating point has the trim registers' master latches transparent and defined, falls at
0.5 ns, and rises at 2.5 + 4 (i - 1) ns for decision i = 1, 2, ... The code of decision i is
put on the pins 0.2 ns after the rising edge of decision i - 1 (for i = 1, from t = 0), and the
registers take it at the falling edge before decision i. FLAG is read 3.5 ns after the rising
edge of its decision, just before the next one.
"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import wave

PERIOD = 4e-9
FIRST_RISE = 2.5e-9
READ_AFTER = 3.5e-9
CODE_AFTER = 0.2e-9
RATIO = 0.55
VREF = 0.935
TRIM_EDGE = 100e-12


def bits(code):
    """TRIM4..TRIM0 of a code -15..+15 in sign-magnitude (TRIM4 = 1 for a negative code)."""
    if not isinstance(code, (int, np.integer)) or not -15 <= code <= 15:
        raise ValueError(f"a trim code is a whole number from -15 to +15, not {code!r}")
    magnitude = abs(int(code))
    return [int(code < 0)] + [(magnitude >> bit) & 1 for bit in (3, 2, 1, 0)]


def rise_time(decision):
    """The clock's rising edge (at the source) of decision 1, 2, ..."""
    return FIRST_RISE + PERIOD * (decision - 1)


def trim_pwl(codes, bit_index, vdd):
    """PWL points (time, volts) for one TRIM pin (0 = TRIM4 ... 4 = TRIM0) over a list of decision codes."""
    levels = [bits(code)[bit_index] * vdd for code in codes]
    points = [(0.0, levels[0])]
    for decision in range(2, len(codes) + 1):
        start = rise_time(decision - 1) + CODE_AFTER
        points += [(start, levels[decision - 2]), (start + TRIM_EDGE, levels[decision - 1])]
    return points


def schedule_pwl(schedule, bit_index, vdd):
    """PWL points for one TRIM pin from a schedule [(time, code), ...], the first at time 0: each change
    starts at its time and takes TRIM_EDGE."""
    if not schedule or schedule[0][0] != 0 or any(b[0] <= a[0] for a, b in zip(schedule, schedule[1:])):
        raise ValueError("a schedule starts at time 0 and its times increase")
    points = [(0.0, bits(schedule[0][1])[bit_index] * vdd)]
    for (_, before), (time, code) in zip(schedule, schedule[1:]):
        points += [(time, bits(before)[bit_index] * vdd), (time + TRIM_EDGE, bits(code)[bit_index] * vdd)]
    return points


def pwl_text(points):
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)


@dataclass
class Record:
    """One transient: time and the saved node voltages (volts), by name."""

    time: np.ndarray
    nodes: dict

    def __getitem__(self, name):
        return self.nodes[name]


class Fixture:
    """Writes the bench deck around lahtr into folder, loads it into the session and runs evaluations.

    header and netlist are the files signoff gives a command ($SIGNOFF_HEADER, $SIGNOFF_NETLIST);
    root is the project's root (for circuits/lahtr.spice, and circuits/core.spice when the netlist
    does not define core). avdd is the analog supply; ripple is None or (amplitude_volts,
    frequency_hz, phase_degrees). probes are extra nodes to save, as ngspice names them (v(xdut.inp)
    and so on).
    """

    SAVED = ["v(clk)", "v(flag)", "v(vsense)"]

    def __init__(self, session, folder, header, netlist, root, avdd, ripple=None, probes=(), codes=(0,), rail=1.70,
                 vref=VREF):
        self.session, self.folder, self.avdd = session, Path(folder), float(avdd)
        self.probes = list(dict.fromkeys(self.SAVED + list(probes)))
        self.codes = list(codes)
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / "fixture.sp"
        deck.write_text(self._deck(Path(header), Path(netlist), Path(root), ripple, rail, vref))
        session.load(deck)

    def _deck(self, header, netlist, root, ripple, rail, vref):
        vdd = self.avdd
        if ripple:
            amplitude, frequency, phase = ripple
            supply = f"VAVDD avdd_dc 0 dc {vdd:.6g}\nVRIP avdd avdd_dc dc 0 sin(0 {amplitude:.6g} {frequency:.6g} 0 0 {phase:.6g})"
        else:
            supply = f"VAVDD avdd 0 dc {vdd:.6g}"
        supply += f"\nVBENCH vbench 0 dc {vdd:.6g}"
        trims = []
        for index, pin in enumerate(["trim4", "trim3", "trim2", "trim1", "trim0"]):
            trims.append(f"VT{index} {pin}_src 0 pwl({pwl_text(trim_pwl(self.codes, index, vdd))})")
            trims.append(f"RT{index} {pin}_src {pin} 1k")
        return "\n".join([
            "* lahtr bench fixture (written by lahtr/fixture.py)",
            f'.include "{header}"',
            f'.include "{netlist}"',
            *([] if re.search(r"(?im)^\s*\.subckt\s+core\s", netlist.read_text()) else [f'.include "{root / "circuits" / "core.spice"}"']),
            f'.include "{root / "circuits" / "lahtr.spice"}"',
            supply,
            f"VRAIL rail_src 0 dc {rail:.9g}",
            "RRAIL rail_src vsense 2",
            f"VREFS vref_src 0 dc {vref:.9g}",
            "RREF vref_src vref 50",
            f"VCLK clk_src 0 pulse({vdd:.6g} 0 0.5n 50p 50p 1.95n 4n)",
            "XCLKDRV clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4",
            *trims,
            "XDUT vsense vref clk trim4 trim3 trim2 trim1 trim0 flag avdd 0 lahtr",
            "XLOAD clk flag 0 0 vbench vbench flag_q sky130_fd_sc_hd__dfxtp_1",
            ".save time " + " ".join(self.probes),
            ".end",
        ]) + "\n"

    def rail(self, volts):
        """Set the rail's DC level (volts) for the next transient."""
        self.session.command(f"alter vrail dc = {volts:.9g}")

    def set_codes(self, codes):
        """The trim code of each decision of the next transient."""
        self.codes = list(codes)
        for index in range(5):
            self.session.command(f"alter @vt{index}[pwl] = [ {pwl_text(trim_pwl(self.codes, index, self.avdd))} ]")

    def set_schedule(self, schedule):
        """TRIM pin changes at given times [(time, code), ...] for the next transient (codes registered
        as the clock's falling edges find them)."""
        for index in range(5):
            self.session.command(f"alter @vt{index}[pwl] = [ {pwl_text(schedule_pwl(schedule, index, self.avdd))} ]")

    def run(self, decisions, step="20p"):
        """One transient through the given number of decisions; returns a Record."""
        stop = rise_time(decisions) + READ_AFTER + 0.3e-9
        self.session.destroy()
        self.session.tran(step, f"{stop:.6e}")
        time = self.session.vector("time")
        nodes = {name: self.session.vector(name) for name in self.probes}
        return Record(time, nodes)

    def flags(self, record, decisions, unsure=()):
        """FLAG (0/1) read 3.5 ns after each decision's clock edge at the CLK pin.

        An undecided level is an error (WaveError), except at the decisions (1, 2, ...) listed in
        unsure, which read None: a pre-decision may sit so near its threshold that the latch is
        still resolving when it is read; its caller counts it as not forced.
        """
        edges = wave.crossings(record.time, record["v(clk)"], self.avdd / 2, "rise")
        if len(edges) < decisions:
            raise wave.WaveError(f"the CLK pin rose {len(edges)} times, fewer than {decisions} decisions")
        found = []
        for number, edge in enumerate(edges[:decisions], start=1):
            try:
                found.append(int(wave.logic_at(record.time, record["v(flag)"], [edge + READ_AFTER], self.avdd)[0]))
            except wave.WaveError:
                if number not in unsure:
                    raise
                found.append(None)
        return found


def rail_for(comparator_volts):
    """The rail level (volts) whose divided value is the given comparator-input level."""
    return comparator_volts / RATIO
