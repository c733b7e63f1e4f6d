"""Usage: python tools/model_records.py [--samples N] [--sigma-mv S] (make model-records)."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lahtr import icarus  # noqa: E402
from lahtr.modelfit import Fit  # noqa: E402
from lahtr.threshold import Detector  # noqa: E402

CORNERS = {"tt": 1.80, "ss": 1.71, "ff": 1.89, "sf": 1.71, "fs": 1.71}
TEMPERATURES = (-20, 105)  # at tt, beside its own 27 C
NAMES = ["offset", "g_n", "x_n", "g_p", "x_p", "r_n", "r_p", "supply_a", "supply_b", "memory", "d5"]
VREF = 0.935
BUILD = ROOT / "build" / "model_records"
BENCHES = ROOT / "benches" / "model"
# offset sigma at tt before trim, 48 samples: the trim bench's offset_sigma row in CI's run
SIGMA_MV = 3.7


class RecordError(RuntimeError):
    """A model bench run or a model run that gave no usable figures."""


def fitted(corner, temperature=None):
    """The model's parameters from one run of the model bench, {NAME: value} in the model's names."""
    command = ["signoff", "sim", "signoff/lahtr.toml", "model", "--corner", corner]
    if temperature is not None:
        command += ["--at", f"temp={temperature}"]
    # signoff exits non-zero on a missed row, so the run is judged by its one log, and no older log may stand in
    runs = ROOT / "build" / "signoff" / "lahtr.sim.model"
    shutil.rmtree(runs, ignore_errors=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    logs = sorted((runs / "spec" / "model").glob("*/command.log"))
    if len(logs) != 1:
        raise RecordError(f"{' '.join(command)} failed: {done.stdout[-500:]}{done.stderr[-500:]}")
    values = {}
    for line in logs[0].read_text().splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line.strip())
        if match:
            values[match[1]] = float(match[2])
    missing = [name for name in NAMES + ["trip_error_mv"] if name not in values]
    if missing:
        raise RecordError(f"the model bench at {corner} printed no {missing}")
    return {name.upper(): values[name] for name in NAMES}, values["trip_error_mv"]


def earlier(state):
    """The state decided before a test decision from above. Code -15 has no lower code, and its own
    decisions near the threshold would set the memory term either way, so the split state below it
    stands in."""
    return (-15, "p") if state == -15 else Detector(None).plan(state, "above")[0]


def thresholds(parameters, cases, folder):
    """The model's thresholds from above (V at the comparator) for [(state, avdd)]."""
    guide = Fit(parameters["OFFSET"], parameters["G_N"], parameters["X_N"], parameters["G_P"], parameters["X_P"],
                parameters["R_N"], parameters["R_P"], parameters["SUPPLY_A"], parameters["SUPPLY_B"], parameters["MEMORY"],
                parameters["D5"] * 1e-9)
    lines = [f"{index} {icarus.state_pins(earlier(state))} {icarus.state_pins(state)} {avdd:.4f} "
             f"{guide.threshold(state, avdd, VREF):.6f}" for index, (state, avdd) in enumerate(cases)]
    case_file = folder / "cases.txt"
    case_file.write_text("\n".join(lines) + "\n")
    found = icarus.trips(icarus.run([BENCHES / "tb_trip.sv", ROOT / "model" / "lahtr.sv"], "tb_trip", folder / "tb_trip.vvp",
                                    parameters, BENCHES, [f"+cases={case_file}"]), len(cases))
    return np.array([found[index] for index in range(len(cases))])


def residuals(parameters, shifts, avdd, folder):
    """CAL's residual (V) around the model for each offset shift (V)."""
    shift_file = folder / "shifts.txt"
    shift_file.write_text("\n".join(f"{shift:.9e}" for shift in shifts) + "\n")
    found = icarus.searches(icarus.run([BENCHES / "tb_cal.sv", ROOT / "model" / "lahtr.sv", ROOT / "rtl" / "lahtr_cal.sv"],
                                       "tb_cal", folder / "tb_cal.vvp", parameters, BENCHES,
                                       [f"+avdd={avdd:.4f}", f"+shifts={shift_file}"]))
    if len(found) != len(shifts):
        raise RecordError(f"{len(found)} searches for {len(shifts)} offsets")
    return np.array([residual for _, _, residual in found])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=2000)
    parser.add_argument("--sigma-mv", type=float, default=SIGMA_MV)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    BUILD.mkdir(parents=True, exist_ok=True)
    doc = ROOT / "doc"

    fits, errors = {}, {}
    for corner in CORNERS:
        fits[corner], errors[corner] = fitted(corner)
        print(f"fitted {corner}", flush=True)
    hot_cold = {}
    for temperature in TEMPERATURES:
        hot_cold[temperature], _ = fitted("tt", temperature)
        print(f"fitted tt at {temperature} C", flush=True)

    # TRIM TRANSFER
    codes = list(range(-15, 16))
    transfer = {corner: (thresholds(fits[corner], [(code, CORNERS[corner]) for code in codes], BUILD) - VREF) * 1e3
                for corner in CORNERS}
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner, values in transfer.items():
        axis.plot(codes, values - values[15], marker=".", lw=1, label=corner)
    axis.set_xlabel("trim code")
    axis.set_ylabel("threshold shift from code 0 (mV, comparator)")
    axis.set_title("Trim transfer, model fitted on the extracted core (tools/model_records.py)", fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(doc / "trim_transfer.png", dpi=90)

    # THRESHOLD AGAINST SUPPLY
    supplies = np.round(np.arange(1.71, 1.8901, 0.01), 3)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    supply_rows = []
    for number, corner in enumerate(CORNERS):
        for code, style in ((-15, ":"), (0, "-"), (15, "--")):
            values = (thresholds(fits[corner], [(code, avdd) for avdd in supplies], BUILD) - VREF) * 1e3
            axis.plot(supplies, values - values[len(supplies) // 2], style, lw=1, color=f"C{number}",
                      label=corner if code == 0 else None)
            supply_rows.append((corner, code, values[-1] - values[0]))
    axis.set_xlabel("AVDD (V)")
    axis.set_ylabel("threshold from its value at 1.80 V (mV)")
    axis.set_title("Threshold against supply at codes -15 (dotted), 0, +15 (dashed); model", fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(doc / "threshold_supply.png", dpi=90)

    # THRESHOLD AGAINST TEMPERATURE, tt at 1.80 V
    temperature_rows = []
    for temperature, parameters in [(-20, hot_cold[-20]), (27, fits["tt"]), (105, hot_cold[105])]:
        values = (thresholds(parameters, [(code, 1.80) for code in (-15, 0, 15)], BUILD) - VREF) * 1e3
        temperature_rows.append((temperature, *values))

    # OFFSET BEFORE AND AFTER CAL
    generator = np.random.default_rng(arguments.seed)
    drawn = generator.normal(0.0, arguments.sigma_mv * 1e-3, arguments.samples)
    after = {}
    for corner in CORNERS:
        after[corner] = residuals(fits[corner], drawn, CORNERS[corner], BUILD) * 1e3
        print(f"searched {corner}", flush=True)
    figure, (before_axis, after_axis) = plt.subplots(1, 2, figsize=(7, 3.2))
    before_axis.hist((drawn + fits["tt"]["OFFSET"]) * 1e3, bins=40, color="0.5")
    before_axis.set_xlabel("offset before trim (mV)")
    before_axis.set_ylabel("samples")
    after_axis.hist(after["tt"], bins=40, color="C0")
    after_axis.axvline(-1.5, color="k", lw=0.6, ls="--")
    after_axis.axvline(1.5, color="k", lw=0.6, ls="--")
    after_axis.set_xlabel("residual after CAL at tt (mV)")
    figure.suptitle(f"{arguments.samples} offsets of sigma {arguments.sigma_mv} mV, CAL around the tt model", fontsize=8)
    figure.tight_layout()
    figure.savefig(doc / "offset_histogram.png", dpi=90)

    lines = [
        "# Records made with the model",
        "",
        "Written by tools/model_records.py (`make model-records`). Each corner's parameters come from one run",
        "of the model bench on the extracted core (`signoff sim signoff/lahtr.toml model --corner C`, and",
        "`--at temp=T` at tt); every figure below is the model's, run in Icarus with those parameters.",
        "",
        "## Fitted parameters",
        "",
        "| corner | " + " | ".join(NAMES) + " | trip_error_mv |",
        "|---" * (len(NAMES) + 2) + "|",
    ]
    for corner in CORNERS:
        lines.append(f"| {corner} | " + " | ".join(f"{fits[corner][name.upper()]:.5g}" for name in NAMES) + f" | {errors[corner]:.3f} |")
    lines += ["", "Volts, ns and plain ratios, named as in model/lahtr.sv.", "", "## Trim transfer", "",
              "Threshold shift from code 0 (mV, comparator-referred) at the corner's own supply.", "",
              "| code | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for index, code in enumerate(codes):
        lines.append(f"| {code:+d} | " + " | ".join(f"{transfer[corner][index] - transfer[corner][15]:.3f}" for corner in CORNERS) + " |")
    steps = {corner: np.diff(transfer[corner]) for corner in CORNERS}
    lines += ["", "| corner | smallest step (mV) | largest step (mV) | mean step (mV) | range, smaller side (mV) |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        values = transfer[corner] - transfer[corner][15]
        lines.append(f"| {corner} | {steps[corner].min():.3f} | {steps[corner].max():.3f} | {(values[-1] - values[0]) / 30:.3f} | "
                     f"{min(values[-1], -values[0]):.2f} |")
    lines += ["", "## Threshold against supply", "", "Shift from 1.71 V to 1.89 V (mV).", "",
              "| corner | code | shift (mV) |", "|---|---|---|"]
    lines += [f"| {corner} | {code:+d} | {shift:+.3f} |" for corner, code, shift in supply_rows]
    lines += ["", "## Threshold against temperature", "", "tt at 1.80 V, thresholds from 0.935 V (mV).", "",
              "| temperature (C) | code -15 | code 0 | code +15 |", "|---|---|---|---|"]
    lines += [f"| {row[0]} | {row[1]:+.3f} | {row[2]:+.3f} | {row[3]:+.3f} |" for row in temperature_rows]
    lines += ["", "## Offset before and after CAL", "",
              f"{arguments.samples} offsets drawn from a normal distribution of sigma {arguments.sigma_mv} mV (seed {arguments.seed}),",
              "the sigma of the trim bench's 48 transistor samples at tt; each corner's model, with its fitted offset",
              "plus the drawn one, is trimmed by CAL (rtl/lahtr_cal.sv) and its residual judged from above.", "",
              "| corner | worst residual (mV) | residual sigma (mV) | within 1.5 mV |", "|---|---|---|---|"]
    for corner in CORNERS:
        values = after[corner]
        lines.append(f"| {corner} | {np.abs(values).max():.3f} | {values.std():.3f} | {np.mean(np.abs(values) <= 1.5) * 100:.2f} % |")
    (doc / "model_records.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
