"""The power bench's post: Lahtr's average power at 250 MHz, analog supply and rail together.

benches/power.sp writes power.txt (wrdata, one time scale, vector names in the header) in the run
folder: v(avdd), i(vavdd), v(vsense), i(vrail), v(clk) and v(flag). The clock pin's rising edges
(at vdd/2) mark the cycles; the first three are start-up and are left out, and the average runs
over the whole cycles from the fourth rising edge to the last one:

    avdd_uw  = -mean(v(avdd) i(vavdd))      the analog supply's power
    rail_uw  = -mean(v(vsense) i(vrail))    the divider's current times the rail voltage at VSENSE
    power_uw = avdd_uw + rail_uw

ngspice counts a source's current from its + node through the source, so a source that delivers
power reads a negative current. A supply that comes out taking in power means a swapped sign or
a wrong column, and fails. So does a record with too few cycles, a clock whose cycles differ in
length, a rail or supply away from its bench level, and a FLAG that is not a clean 0 at each
decision of the window (the rail at 1.80 V is above the trip point, so an IP that works
flags nothing). Figures are printed in uW with lahtr.figures.emit.

Run by signoff, in the project's root, with SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_VCORE set; by
hand: `python benches/power_post.py FOLDER VDD VCORE`. Exits 1 with a message on stderr on a
missing or garbled file or any failed check above.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lahtr import environment  # noqa: E402
from lahtr.figures import emit, note  # noqa: E402
from lahtr.wave import WaveError, checked, crossings, logic_at, read_wrdata  # noqa: E402

FILE = "power.txt"
COLUMNS = ["v(avdd)", "i(vavdd)", "v(vsense)", "i(vrail)", "v(clk)", "v(flag)"]
SKIP = 3  # start-up cycles left out
MIN_CYCLES = 4  # whole cycles the average needs at least
READ_AFTER = 3.5e-9  # s after a rising edge, FLAG is read (as lahtr/fixture.py does)
PERIOD_SPREAD = 0.01  # largest relative difference between cycle lengths
SUPPLY_TOLERANCE = 1e-3  # V: v(avdd) against vdd
RAIL_TOLERANCE = 10e-3  # V: v(vsense) against vcore (2 ohm times the divider's 18 uA is 36 uV)


def mean_over(t, y, start, stop):
    """The time average of y over [start, stop] (s), trapezoidal on the samples, the ends interpolated."""
    t, y = checked(t, y)
    if not t[0] <= start < stop <= t[-1]:
        raise WaveError(f"the window {start:.4e} to {stop:.4e} s lies outside the record {t[0]:.4e} to {t[-1]:.4e} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start))


def cycle_window(t, clk, vdd, skip=SKIP, min_cycles=MIN_CYCLES):
    """(start, stop, cycles): from the rising edge after the first `skip` cycles to the last rising edge of clk.

    Raises WaveError when fewer than min_cycles whole cycles remain or the cycles differ in length
    by more than PERIOD_SPREAD.
    """
    edges = crossings(t, clk, vdd / 2, "rise")
    cycles = len(edges) - 1 - skip
    if cycles < min_cycles:
        raise WaveError(f"the clock rose {len(edges)} times: {max(cycles, 0)} whole cycles after the first {skip}, "
                        f"fewer than {min_cycles}")
    used = edges[skip:]
    periods = np.diff(used)
    if np.ptp(periods) > PERIOD_SPREAD * np.mean(periods):
        raise WaveError(f"the clock's cycles run from {periods.min():.4e} to {periods.max():.4e} s: not one period")
    return float(used[0]), float(used[-1]), cycles


def supply_power(t, volts, amps, start, stop, what):
    """Average power (W) that a source delivers over [start, stop]: -mean(v i), which must be positive."""
    t, volts, amps = checked(t, volts, amps)
    power = -mean_over(t, volts * amps, start, stop)
    if not power > 0:
        raise WaveError(f"{what} delivers {power * 1e6:.4g} uW: a source that feeds the IP delivers power "
                        "(its ngspice current is negative), so a sign or a column is wrong")
    return power


def measure(record, vdd, vcore):
    """The figures of one record {name: array} (time in s, volts, amps): a dict of W and s.

    Returns avdd_w, rail_w, power_w, start, stop and cycles.
    """
    t = record["time"]
    start, stop, cycles = cycle_window(t, record["v(clk)"], vdd)
    window = (t >= start) & (t <= stop)
    avdd_error = np.max(np.abs(record["v(avdd)"][window] - vdd))
    if avdd_error > SUPPLY_TOLERANCE:
        raise WaveError(f"v(avdd) is up to {avdd_error * 1e3:.3f} mV away from vdd {vdd} V in the window")
    rail_error = np.max(np.abs(record["v(vsense)"][window] - vcore))
    if rail_error > RAIL_TOLERANCE:
        raise WaveError(f"v(vsense) is up to {rail_error * 1e3:.3f} mV away from vcore {vcore} V in the window: "
                        "the rail is meant to be held")
    edges = crossings(t, record["v(clk)"], vdd / 2, "rise")
    reads = edges[(edges >= start) & (edges < stop)] + READ_AFTER
    flags = logic_at(t, record["v(flag)"], reads, vdd)
    if np.any(flags):
        raise WaveError(f"FLAG is 1 at the decision read at {reads[np.argmax(flags)]:.4e} s with the rail held at "
                        f"{vcore} V, above the trip point: the IP is not working, and its power is not measured")
    avdd_w = supply_power(t, record["v(avdd)"], record["i(vavdd)"], start, stop, "AVDD")
    rail_w = supply_power(t, record["v(vsense)"], record["i(vrail)"], start, stop, "the rail")
    return {"avdd_w": avdd_w, "rail_w": rail_w, "power_w": avdd_w + rail_w, "start": start, "stop": stop, "cycles": cycles}


def _number(name, given):
    return environment.number(name, given, WaveError, "FOLDER VDD VCORE")


def main(argv=None, stream=None):
    argv = sys.argv[1:] if argv is None else argv
    stream = sys.stdout if stream is None else stream
    try:
        if len(argv) not in (0, 3):
            raise WaveError("usage: power_post.py [FOLDER VDD VCORE]")
        folder, vdd, vcore = argv if argv else (None, None, None)
        folder = folder if folder is not None else os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise WaveError("SIGNOFF_DIR is not set: run this post through signoff, or give FOLDER VDD VCORE")
        if not Path(folder).is_dir():
            raise WaveError(f"the run folder {folder} does not exist")
        vdd, vcore = _number("SIGNOFF_VDD", vdd), _number("SIGNOFF_VCORE", vcore)
        found = measure(read_wrdata(Path(folder) / FILE, COLUMNS), vdd, vcore)
    except WaveError as error:
        print(f"power_post: {error}", file=sys.stderr)
        return 1
    emit("power_uw", found["power_w"] * 1e6, stream=stream)
    emit("avdd_uw", found["avdd_w"] * 1e6, stream=stream)
    emit("rail_uw", found["rail_w"] * 1e6, stream=stream)
    note(f"power_uw, avdd_uw, rail_uw: uW, transistor-level transient of the netlist signoff simulated (schematic "
         f"while no block has a layout), averaged over {found['cycles']} whole 250 MHz cycles from "
         f"{found['start'] * 1e9:.3f} to {found['stop'] * 1e9:.3f} ns; rail_uw is the divider current times v(vsense)",
         stream)
    return 0


if __name__ == "__main__":
    sys.exit(main())
