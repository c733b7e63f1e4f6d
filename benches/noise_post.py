"""The noise bench's post: Lahtr's input noise, comparator-referred, an ESTIMATE from .noise.

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise of
this clocked comparator can't be simulated as it acts; it is estimated, and every line printed
here says so. Method (benches/noise.sp builds the circuits):

1. .noise of the integrating first stage at its operating point during integration: tail on
   (CLK_I held high), precharge off, both integration nodes held at a mid level by ideal
   sources, with the real input networks (divider on INP fed from the rail source at the trip
   point through 2 ohm; ref_filter on INN fed from the reference through 50 ohm). The output is
   the difference of the two drain currents, S_out(f) in A/sqrt(Hz); the gain G0 from the rail
   source to that output (A/V) is onoise/inoise at the lowest frequency, far below the filter
   pole, and must be flat there.
2. The first stage integrates that current on its integration nodes for a time T, and the latch
   decides on the charge: an average over a window of T, whose power weighting is
   |sinc(pi f T)|^2. The output noise is integrated with it from 1 kHz to 100 GHz,
       var_out = integral S_out(f)^2 sinc(pi f T)^2 df,
   on a fine logarithmic grid (the densities interpolated log-log between ngspice's points,
   the weighting exact), and referred to the comparator input:
       input_noise = sqrt(var_out) / G0 * 0.55      (rail-referred, times the divider ratio).
   The band covers the input filter's pole (about 160 MHz) by three decades, so the kT/C-like
   thermal noise of the input networks (their resistors' noise on the filter capacitance) is in
   the .noise result by itself.
3. T is measured in the same run (circuit B of the deck, the blocks as lahtr connects them, the
   rail at its nominal level): from CLK_I's rise through AVDD/2 to the first latch output's rise
   through AVDD/2, averaged over the decisions after the first. By then the integration nodes
   have fallen to the latch's release level (release_v, their mean at that moment). A clear
   overdrive gives a shorter T than a decision at the trip point, and a shorter window passes
   more noise, so the estimate leans high.

Left out: the swing of the integration nodes, which the ideal sources of step 1 hold still, so
its feedback onto the inputs through the pair's gate-drain capacitance and the neutralisation
devices (equal and opposite, within the few per cent that the delay bench's diff_kept_300ps
shows) is not in the gain G0 or the spectra; the noise of the latch and of what follows it, which reaches the input divided by the
first stage's gain, (gm/I)(AVDD - V_release); the trim banks' noise (their channels sit between
equal bit-line potentials); the reference source's own noise (ideal); the noise folded by the
clock (no periodic analysis); and the change of the first stage's operating point along the
integration (one mid level stands for the whole fall).

Shares, each integrated with the same weighting and referred the same way: network_mv (every
device of the divider and the ref_filter: the poly resistors, each of which must make noise),
first_stage_mv (all of the first stage) and within it pair_mv (the input pair XM1 and XM2 of
first_stage.spice), bench_mv (the bench's 2 ohm and 50 ohm source resistances). Their squares add
up to input_noise_mv's. Every other element of the deck (circuit B) must add nothing to the
output; one that does fails the run.

Run by signoff in the project's root, with SIGNOFF_DIR and SIGNOFF_VDD set; by hand:
`python benches/noise_post.py FOLDER VDD`. Exits 1 with a message on stderr on a missing or
garbled file or any failed check.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lahtr import environment  # noqa: E402
from lahtr.figures import emit, note  # noqa: E402
from lahtr.wave import WaveError, crossings, read_table, read_wrdata  # noqa: E402

SPECTRA = "noise.txt"
TRANSIENT = "tint.txt"
TRAN_COLUMNS = ["v(t_clk_i)", "v(t_outp)", "v(t_outn)", "v(xtcore.dip)", "v(xtcore.din)"]
RATIO = 0.55  # comparator input over the rail (the divider)
F_LOW, F_HIGH = 1e3, 100e9  # Hz, the band that is integrated
POINTS_PER_DECADE = 4000  # of the fine grid: at 100 GHz about 30 points per period of the weighting
NETWORK = ("xdiv", "xref")  # instances of circuit A, by their deck names
STAGE = "xfs"
PAIR = ("xm1", "xm2")  # the input pair's instance names in first_stage.spice
BENCH = ("rrail", "rref")
SUM_TOLERANCE = 1e-3  # the devices' densities against onoise_spectrum
FLAT_TOLERANCE = 1e-3  # the gain over the three lowest frequencies
STEADY = 0.02  # largest relative spread of T between decisions
DECIDE_WITHIN = 2e-9  # s after CLK_I's rise: a decision later than this is none


class NoiseError(WaveError):
    """The estimate can't be made: it never guesses."""


def read_spectra(path):
    """{name: array} from an ngspice wrdata file of a noise plot (`wrdata FILE all`, one scale, names in the header).

    ngspice writes the scale twice (as the scale and as the vector 'frequency'): a repeated
    'frequency' must equal the first and is dropped; any other repeated name fails. Raises
    NoiseError on a missing or empty file, a header that doesn't start with frequency, a row of
    the wrong length, a value that is not a finite number, a frequency that doesn't rise, fewer
    than 3 rows, or a missing onoise_spectrum or inoise_spectrum.
    """
    path = Path(path)
    try:
        header, table = read_table(path, "frequency", 3)
    except NoiseError:
        raise
    except WaveError as error:
        raise NoiseError(str(error)) from None
    found = {}
    for index, name in enumerate(header):
        if name in found:
            if name != "frequency" or not np.array_equal(found[name], table[:, index]):
                raise NoiseError(f"{path}: the header names {name} twice")
            continue
        found[name] = table[:, index]
    if np.any(np.diff(found["frequency"]) <= 0) or found["frequency"][0] <= 0:
        raise NoiseError(f"{path}: the frequencies are not positive and rising")
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in found:
            raise NoiseError(f"{path}: no {name}")
    return found


def device_spectra(spectra):
    """{device name: density} of each noisy device, its components (names ending .id, _thermal, ...) left out.

    A device's total is a name under which no other name continues with '.' or '_'; a name that
    continues another one so is a component of it.
    """
    names = {name for name in spectra if name.startswith("onoise") and name != "onoise_spectrum"}
    totals = {}
    for name in sorted(names):
        if any(name[:cut] in names for cut in range(len("onoise") + 1, len(name)) if name[cut] in "._"):
            continue
        totals[re.sub(r"^onoise[._]", "", name)] = spectra[name]
    return totals


def place(device):
    """(top-level instance or device, next-level instance or None) of a device name such as m.xfs.xm1.mname or rrail."""
    parts = device.split(".")
    if len(parts) == 1:
        return parts[0], None
    return parts[1], parts[2] if len(parts) > 3 else None


def weighted(f, density, t_int, f_low=F_LOW, f_high=F_HIGH):
    """integral of density(f)^2 sinc(pi f T)^2 df over [f_low, f_high], in density units squared times Hz.

    density is interpolated log-log between the given frequencies; a density that is zero at
    every point gives zero.
    """
    power = np.asarray(density, dtype=float) ** 2
    if not np.any(power > 0):
        return 0.0
    grid = np.logspace(np.log10(f_low), np.log10(f_high), int(POINTS_PER_DECADE * np.log10(f_high / f_low)) + 1)
    floor = np.max(power) * 1e-30
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(power, floor))))
    values[values <= floor * 1.0001] = 0.0
    values *= np.sinc(grid * t_int) ** 2  # numpy's sinc(x) is sin(pi x)/(pi x)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def integration_time(record, vdd):
    """(T in s, release level in V, decisions): CLK_I's rise to the first latch output's rise, both at vdd/2.

    Decisions after the first are used. With the rail above the trip point OUTP must win each
    one. Raises NoiseError when fewer than 2 decisions follow the first, an output doesn't rise
    within DECIDE_WITHIN, OUTN wins, or T varies by more than STEADY.
    """
    t = record["time"]
    edges = crossings(t, record["v(t_clk_i)"], vdd / 2, "rise")[1:]
    ups_p = crossings(t, record["v(t_outp)"], vdd / 2, "rise")
    ups_n = crossings(t, record["v(t_outn)"], vdd / 2, "rise")
    times, levels = [], []
    for edge in edges:
        later_p, later_n = ups_p[ups_p > edge], ups_n[ups_n > edge]
        first_p = later_p[0] if len(later_p) else math.inf
        first_n = later_n[0] if len(later_n) else math.inf
        decided = min(first_p, first_n)
        if decided - edge > DECIDE_WITHIN:
            if edge + DECIDE_WITHIN > t[-1]:
                continue  # the record ends before this decision could be seen
            raise NoiseError(f"no latch output rose within {DECIDE_WITHIN * 1e9:.1f} ns of CLK_I's rise at {edge * 1e9:.3f} ns")
        if first_n < first_p:
            raise NoiseError(f"OUTN won the decision at {edge * 1e9:.3f} ns with the rail above the trip point: "
                             "circuit B is not deciding right, so its T is not measured")
        times.append(decided - edge)
        levels.append((np.interp(decided, t, record["v(xtcore.dip)"]) + np.interp(decided, t, record["v(xtcore.din)"])) / 2)
    if len(times) < 2:
        raise NoiseError(f"{len(times)} decisions after the first, fewer than 2")
    times = np.array(times)
    if np.ptp(times) > STEADY * np.mean(times):
        raise NoiseError(f"T runs from {times.min() * 1e9:.4f} to {times.max() * 1e9:.4f} ns between decisions: not steady")
    return float(np.mean(times)), float(np.mean(levels)), len(times)


def estimate(spectra, t_int):
    """The comparator-referred noise (V rms) and its shares, from the spectra and the window T (s).

    Returns {"input": V, "network": V, "first_stage": V, "pair": V or None, "bench": V, "gain": A/V}.
    """
    f = spectra["frequency"]
    if f[0] > F_LOW * 1.001 or f[-1] < F_HIGH * 0.999:
        raise NoiseError(f"the spectra run from {f[0]:.4g} to {f[-1]:.4g} Hz, not over {F_LOW:.0e} to {F_HIGH:.0e} Hz")
    onoise, inoise = spectra["onoise_spectrum"], spectra["inoise_spectrum"]
    if np.any(onoise < 0) or np.any(inoise <= 0):
        raise NoiseError("a noise density is negative, or an input-referred one is not positive")
    gains = onoise[:3] / inoise[:3]
    if not np.all(gains > 0) or np.ptp(gains) > FLAT_TOLERANCE * gains[0]:
        raise NoiseError(f"the gain from the rail is not flat over the lowest frequencies: {gains}")
    gain = float(gains[0])
    devices = device_spectra(spectra)
    total = sum(density ** 2 for density in devices.values())
    if not len(devices) or np.max(np.abs(total - onoise ** 2) / np.maximum(onoise ** 2, 1e-300)) > SUM_TOLERANCE:
        raise NoiseError("the devices' noise does not add up to onoise_spectrum: a device is missing or counted twice")
    shares = {"network": 0.0, "first_stage": 0.0, "pair": 0.0, "bench": 0.0}
    found_pair, network = set(), {part: 0.0 for part in NETWORK}
    for device, density in devices.items():
        top, inner = place(device)
        power = weighted(f, density, t_int)
        if top in NETWORK:
            if not power > 0:
                raise NoiseError(f"the network device {device} makes no noise: the poly resistors' noise is missing")
            shares["network"] += power
            network[top] += power
        elif top == STAGE:
            shares["first_stage"] += power
            if inner in PAIR:
                shares["pair"] += power
                found_pair.add(inner)
        elif top in BENCH:
            shares["bench"] += power
        elif np.any(density > 0):
            raise NoiseError(f"{device}, outside the first stage's circuit, reaches its output")
    for part, power in network.items():
        if not power > 0:
            raise NoiseError(f"{part} makes no noise: the poly resistors' noise is missing")
    variance = weighted(f, onoise, t_int)
    if not variance > 0:
        raise NoiseError("the output noise is zero")
    refer = RATIO / gain
    found = {name: math.sqrt(power) * refer for name, power in shares.items()}
    found["pair"] = found["pair"] if found_pair == set(PAIR) else None
    found["input"], found["gain"] = math.sqrt(variance) * refer, gain
    return found


def _number(name, given):
    return environment.number(name, given, NoiseError, "FOLDER VDD")


def main(argv=None, stream=None):
    argv = sys.argv[1:] if argv is None else argv
    stream = sys.stdout if stream is None else stream
    try:
        if len(argv) not in (0, 2):
            raise NoiseError("usage: noise_post.py [FOLDER VDD]")
        folder, vdd = argv if argv else (None, None)
        folder = folder if folder is not None else os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise NoiseError("SIGNOFF_DIR is not set: run this post through signoff, or give FOLDER VDD")
        if not Path(folder).is_dir():
            raise NoiseError(f"the run folder {folder} does not exist")
        vdd = _number("SIGNOFF_VDD", vdd)
        t_int, release, decisions = integration_time(read_wrdata(Path(folder) / TRANSIENT, TRAN_COLUMNS), vdd)
        found = estimate(read_spectra(Path(folder) / SPECTRA), t_int)
    except WaveError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    emit("input_noise_mv", found["input"] * 1e3, stream=stream)
    emit("network_mv", found["network"] * 1e3, stream=stream)
    emit("first_stage_mv", found["first_stage"] * 1e3, stream=stream)
    if found["pair"] is not None:
        emit("pair_mv", found["pair"] * 1e3, stream=stream)
    emit("bench_mv", found["bench"] * 1e3, stream=stream)
    emit("t_int_ns", t_int * 1e9, stream=stream)
    emit("release_v", release, stream=stream)
    note("input_noise_mv is an ESTIMATE, not a simulation of the clocked circuit: ngspice has no periodic noise "
         "analysis and its devices are silent in transient", stream)
    note(f"estimate: mV rms at the comparator input (rail-referred times {RATIO}), from .noise of the first stage held "
         f"in integration with its input networks (the netlist signoff simulated: schematic while no block has a layout), weighted by sinc(pi f T)^2 with T = t_int_ns, "
         f"{F_LOW:.0e} to {F_HIGH:.0e} Hz; gain from the rail {found['gain'] * 1e6:.4g} uA/V", stream)
    note(f"estimate: t_int_ns is CLK_I's rise to the latch's decision, mean of {decisions} decisions after the first "
         "(circuit B, rail at vcore); release_v is the integration nodes' mean level then", stream)
    note("estimate: shares network_mv (divider and ref_filter resistors), first_stage_mv (pair_mv: the input pair), "
         "bench_mv (2 ohm and 50 ohm sources) add in squares; the latch and later stages are left out "
         "(divided by the first stage's gain)", stream)
    return 0


if __name__ == "__main__":
    sys.exit(main())
