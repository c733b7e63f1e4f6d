import itertools
import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lahtr import figures  # noqa: E402
from lahtr.logic import LogicResultError, failure_lines, parse_reset, parse_set  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "lahtr_cal.sv"
MODEL = ROOT / "model" / "lahtr.sv"
BENCHES = ROOT / "benches" / "logic"

# PARAMETER RANGES
# First steps (V, comparator-referred) from the trim bench's local steps at each corner, each
# widened by the mismatch spread; the per-corner model bench will refine them. The growth, split
# unit, memory, kick and supply ranges are bounds for the search, not fits.
FIRST_STEP = {"fs": 1.25e-3, "ss": 1.35e-3, "tt": 1.70e-3, "ff": 1.80e-3, "sf": 2.15e-3}
STEP_SPREAD = 0.15               # mismatch, either way
GROWTH = (0.010, 0.014)          # x, a unit over the node's capacitance
GROWTH_TYPICAL = 0.012
SPLIT_UNIT = (1.47, 1.53)        # rN and rP, independently
MEMORY = (-0.45e-3, 0.45e-3)     # V, inside the decision memory row's 0.5 mV
MEMORY_TYPICAL = 0.2e-3
KICK = (-1.5e-3, 1.5e-3)         # V for a change of 15 units
SUPPLY = ((1.71, -5e-3, -0.05), (1.89, -5e-3, 0.05))  # AVDD, a (V/V), b (1/V): both widen the steps

# Offsets swept at the comparator, both signs across the trim range.
OFFSET_FIRST = -26.0e-3
OFFSET_STEP = 0.25e-3
OFFSETS = 209


def model_parameters(step, growth, split_n, split_p, memory, kick, supply):
    """Testbench parameters for one set; G is chosen so that the first step is exactly step."""
    gain = step / math.log(1.0 / (1.0 - growth))
    avdd, slope_a, slope_b = supply
    return {"G_N": gain, "G_P": gain, "X_N": growth, "X_P": growth, "R_N": split_n, "R_P": split_p,
            "MEMORY": memory, "KICK": kick, "AVDD_LEVEL": avdd, "SUPPLY_A": slope_a, "SUPPLY_B": slope_b}


def parameter_sets(corner):
    """The typical set of a corner, then a two-level fractional factorial (2^(7-4)) of its ranges."""
    step = FIRST_STEP[corner]
    sets = [model_parameters(step, GROWTH_TYPICAL, 1.5, 1.5, MEMORY_TYPICAL, 0.0, (1.80, 0.0, 0.0))]
    for a, b, c in itertools.product((0, 1), repeat=3):
        levels = (a, b, c, a ^ b, a ^ c, b ^ c, a ^ b ^ c)
        sets.append(model_parameters(step * (1.0 + STEP_SPREAD * (2 * levels[0] - 1)), GROWTH[levels[1]],
                                     SPLIT_UNIT[levels[2]], SPLIT_UNIT[levels[3]], MEMORY[levels[4]],
                                     KICK[levels[5]], SUPPLY[levels[6]]))
    return sets


def run(command, folder, name):
    """One tool run, its output kept in the folder; a failed run stops the bench."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"{command[0]} timed out on {name}") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SystemExit(f"{command[0]} failed on {name} (exit {done.returncode}); see {folder / name}.log")
    return done.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: run this bench through signoff")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"{tool} is not on PATH")

    # reset test
    run(["iverilog", "-g2012", "-o", "reset.vvp", str(BENCHES / "tb_reset.sv"), str(RTL)], folder, "reset_compile")
    output = run(["vvp", "-n", "reset.vvp"], folder, "reset")
    reset = parse_reset(output)
    failures = reset.failures
    for line in failure_lines(output):
        figures.note(line)

    # search sweep
    cases = 0
    worst = {}
    for corner in FIRST_STEP:
        worst[corner] = 0.0
        for index, parameters in enumerate(parameter_sets(corner)):
            name = f"search_{corner}_{index}"
            overrides = {**parameters, "OFFSET_FIRST": OFFSET_FIRST, "OFFSET_STEP": OFFSET_STEP, "OFFSETS": OFFSETS}
            flags = [f"-Ptb_search.{key}={value!r}" for key, value in overrides.items()]
            run(["iverilog", "-g2012", *flags, "-o", f"{name}.vvp", str(BENCHES / "tb_search.sv"),
                 str(BENCHES / "search_case.sv"), str(MODEL), str(RTL)], folder, f"{name}_compile")
            output = run(["vvp", "-n", f"{name}.vvp"], folder, name)
            (folder / f"{name}.vvp").unlink()
            result = parse_set(output)
            if result.cases != OFFSETS:
                raise LogicResultError(f"{name}: {result.cases} cases run, {OFFSETS} asked")
            cases += result.cases
            failures += result.failures
            worst[corner] = max(worst[corner], result.worst_residual_mv)
            if result.failures:
                figures.note(f"{name}: {result.failures} failed checks with {parameters}")
                for line in failure_lines(output, most=5):
                    figures.note(line)

    figures.emit("failures", failures)
    figures.emit("reset_unknowns", reset.unknowns)
    figures.emit("cases", cases)
    figures.emit("worst_residual_mv", max(worst.values()))
    for corner, value in worst.items():
        figures.emit(f"worst_residual_{corner}_mv", value)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.emit("cpu_s", used.ru_utime + used.ru_stime)


if __name__ == "__main__":
    main()
