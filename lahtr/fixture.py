from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import wave

PERIOD = 4e-9
FIRST_FALL = 0.5e-9  # the register takes the first code here
FIRST_RISE = FIRST_FALL + PERIOD / 2  # a shorter first reset phase moved the next decision's threshold by 0.13 mV
READ_AFTER = 3.5e-9
CODE_AFTER = 0.2e-9
RATIO = 0.55
VREF = 0.935
TRIM_EDGE = 100e-12
CLOCK_EDGE = 60e-12
RAIL_EDGE = 100e-12
WINDOW = 1.3e-9  # after a decision's clock edge: the latch's regeneration, recorded for a margin
MARGIN_STEP = 2e-12


PINS = ["trim4", "trim3", "trim2", "trim1", "trim0", "splitp", "splitn"]
SPLIT_SHIFT = {"p": -1.5, "n": 1.5}  # in codes: SPLITP removes 1.5 units from DIP, SPLITN from DIN


def split_state(state):
    """(code, split) of a state: an int code -15..+15, or (code, "p") / (code, "n") for that code
    with SPLITP / SPLITN set; split is None for a plain code."""
    code, split = state, None
    if isinstance(state, tuple):
        if len(state) != 2 or state[1] not in SPLIT_SHIFT:
            raise ValueError(f"a split state is (code, \"p\") or (code, \"n\"), not {state!r}")
        code, split = state
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not -15 <= code <= 15:
        raise ValueError(f"a trim code is a whole number from -15 to +15, not {code!r}")
    return int(code), split


def bits(state):
    """TRIM4..TRIM0, SPLITP, SPLITN of a state (TRIM4 = 1 for a negative code, sign-magnitude)."""
    code, split = split_state(state)
    magnitude = abs(code)
    return [int(code < 0)] + [(magnitude >> bit) & 1 for bit in (3, 2, 1, 0)] + [int(split == "p"), int(split == "n")]


def position(state):
    """A state's place on the scale of codes: the code, 1.5 more with SPLITN, 1.5 less with SPLITP."""
    code, split = split_state(state)
    return code + SPLIT_SHIFT.get(split, 0.0)


def rise_time(decision):
    """The clock's rising edge (at the source) of decision 1, 2, ..."""
    return FIRST_RISE + PERIOD * (decision - 1)


def trim_pwl(codes, bit_index, vdd):
    """PWL points (time, volts) for one pin (0 = TRIM4 ... 4 = TRIM0, 5 = SPLITP, 6 = SPLITN) over a list
    of decision states, with points only where the pin changes."""
    levels = [bits(code)[bit_index] * vdd for code in codes]
    points = [(0.0, levels[0])]
    for decision in range(2, len(codes) + 1):
        if levels[decision - 1] != levels[decision - 2]:
            start = rise_time(decision - 1) + CODE_AFTER
            points += [(start, levels[decision - 2]), (start + TRIM_EDGE, levels[decision - 1])]
    return points


def schedule_pwl(schedule, bit_index, vdd):
    """PWL points for one pin from a schedule [(time, state), ...], the first at time 0: each change
    starts at its time and takes TRIM_EDGE."""
    if not schedule or schedule[0][0] != 0 or any(b[0] <= a[0] for a, b in zip(schedule, schedule[1:])):
        raise ValueError("a schedule starts at time 0 and its times increase")
    points = [(0.0, bits(schedule[0][1])[bit_index] * vdd)]
    for (_, before), (time, code) in zip(schedule, schedule[1:]):
        points += [(time, bits(before)[bit_index] * vdd), (time + TRIM_EDGE, bits(code)[bit_index] * vdd)]
    return points


def rail_pwl(levels, change_after=CODE_AFTER):
    """PWL points for the rail source: levels[i] (volts) for decision i + 1, each change starting
    change_after the clock's rising edge of the decision before and taking RAIL_EDGE."""
    points = [(0.0, float(levels[0]))]
    for decision in range(2, len(levels) + 1):
        if levels[decision - 1] != levels[decision - 2]:
            start = rise_time(decision - 1) + change_after
            points += [(start, float(levels[decision - 2])), (start + RAIL_EDGE, float(levels[decision - 1]))]
    return points


def pwl_text(points):
    return " ".join(f"{time:.6e} {volts:.9g}" for time, volts in points)


@dataclass
class Record:
    """One transient: time and the saved node voltages (volts), by name."""

    time: np.ndarray
    nodes: dict

    def __getitem__(self, name):
        return self.nodes[name]


class Fixture:
    """Writes the testbench deck around lahtr into folder, loads it into the session and runs evaluations.

    header and netlist are the files signoff gives a command ($SIGNOFF_HEADER, $SIGNOFF_NETLIST);
    root is the project's root (for circuits/lahtr.spice, and circuits/core.spice while the netlist
    does not define the core). avdd is the analog supply; ripple is None or (amplitude_volts,
    frequency_hz, phase_degrees). probes are extra nodes to save, as ngspice names them.
    """

    SAVED = ["v(clk)", "v(flag)", "v(xdut.outp)", "v(xdut.outn)"]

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
        trims = []
        for index, pin in enumerate(PINS):
            trims.append(f"VT{index} {pin}_src 0 pwl({pwl_text(trim_pwl(self.codes, index, vdd))})")
            trims.append(f"RT{index} {pin}_src {pin} 1k")
        includes = [f'.include "{header}"', f'.include "{netlist}"']
        if not defines(netlist, "core"):
            includes.append(f'.include "{root / "circuits" / "core.spice"}"')
        includes.append(f'.include "{root / "circuits" / "lahtr.spice"}"')
        return "\n".join([
            "* lahtr testbench (written by lahtr/fixture.py)",
            *includes,
            supply,
            f"VRAIL rail_src 0 pwl(0 {rail:.9g})",
            "RRAIL rail_src vsense 2",
            f"VREFS vref_src 0 dc {vref:.9g}",
            "RREF vref_src vref 50",
            f"VCLK clk_src 0 pulse({vdd:.6g} 0 {FIRST_FALL:.3g} {CLOCK_EDGE:.3g} {CLOCK_EDGE:.3g} {PERIOD / 2 - CLOCK_EDGE:.6g} {PERIOD:.3g})",
            "RCLK clk_src clk 100",
            *trims,
            "XDUT vsense vref clk trim4 trim3 trim2 trim1 trim0 splitp splitn flag avdd 0 lahtr",
            "CFLAG flag 0 5f",
            ".save time " + " ".join(self.probes),
            ".end",
        ]) + "\n"

    def rail(self, volts):
        """Hold the rail at one level (volts) for the next transient."""
        self.session.command(f"alter @vrail[pwl] = [ 0 {volts:.9g} ]")

    def rail_levels(self, levels):
        """The rail's level for each decision of the next transient (volts), changing just after the edges."""
        self.session.command(f"alter @vrail[pwl] = [ {pwl_text(rail_pwl(levels))} ]")

    def set_codes(self, codes):
        """The trim state (a code or a split state) of each decision of the next transient."""
        self.codes = list(codes)
        for index in range(len(PINS)):
            self.session.command(f"alter @vt{index}[pwl] = [ {pwl_text(trim_pwl(self.codes, index, self.avdd))} ]")

    def set_schedule(self, schedule):
        """TRIM pin changes at given times [(time, code), ...] for the next transient (codes registered
        as the clock's falling edges find them)."""
        for index in range(len(PINS)):
            self.session.command(f"alter @vt{index}[pwl] = [ {pwl_text(schedule_pwl(schedule, index, self.avdd))} ]")

    def run(self, decisions, step="20p", tail=READ_AFTER + 0.3e-9):
        """One transient through the given number of decisions, ending tail after the last clock edge."""
        stop = rise_time(decisions) + tail
        self.session.destroy()
        self.session.tran(step, f"{stop:.6e}")
        time = self.session.vector("time")
        nodes = {name: self.session.vector(name) for name in self.probes}
        return Record(time, nodes)

    def edges(self, record, decisions):
        """The CLK pin's rising edges (vdd/2) of the first decisions."""
        found = wave.crossings(record.time, record["v(clk)"], self.avdd / 2, "rise")
        if len(found) < decisions:
            raise wave.WaveError(f"the CLK pin rose {len(found)} times, fewer than {decisions} decisions")
        return found[:decisions]

    def flags(self, record, decisions, unsure=(), after=READ_AFTER):
        """FLAG (0/1) read `after` each decision's clock edge at the CLK pin.

        An undecided level is an error (WaveError), except at the decisions (1, 2, ...) listed in
        unsure, which read None.
        """
        found = []
        for number, edge in enumerate(self.edges(record, decisions), start=1):
            try:
                found.append(int(wave.logic_at(record.time, record["v(flag)"], [edge + after], self.avdd)[0]))
            except wave.WaveError:
                if number not in unsure:
                    raise
                found.append(None)
        return found

    def margin(self, record, decision):
        """The latch's signed regeneration, v(OUTN) - v(OUTP), on a grid from decision's clock edge at
        the CLK pin to WINDOW after it: positive towards a flag (rail below the threshold)."""
        edge = self.edges(record, decision)[-1]
        if edge + WINDOW > record.time[-1]:
            raise wave.WaveError("the record ends before the decision's margin window")
        grid = edge + np.arange(0.0, WINDOW + MARGIN_STEP / 2, MARGIN_STEP)
        return np.interp(grid, record.time, record["v(xdut.outn)"] - record["v(xdut.outp)"])


def defines(netlist, name):
    """True when the netlist file defines the subcircuit name (a drawn core arrives in signoff's netlist)."""
    wanted = name.lower()
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == wanted:
            return True
    return False


def rail_for(comparator_volts):
    """The rail level (volts) whose divided value is the given comparator-input level."""
    return comparator_volts / RATIO
