import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lahtr import figures  # noqa: E402
from lahtr.logic import (CORNERS, OFFSETS, LogicResultError, failure_lines, offset_table, offsets,  # noqa: E402
                         parameter_sets, parse_reset, parse_set)

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "lahtr_cal.sv"
MODEL = ROOT / "model" / "lahtr.sv"
BENCHES = ROOT / "benches" / "logic"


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
    corner_failures = {}
    for corner in CORNERS:
        worst[corner] = 0.0
        corner_failures[corner] = 0
        sets = parameter_sets(corner)
        for index, parameters in enumerate(sets):
            name = f"search_{corner}_{index}"
            table = folder / name
            table.mkdir(exist_ok=True)
            (table / "offsets.svh").write_text(offset_table(offsets(parameters, index, len(sets))))
            flags = [f"-Ptb_search.{key}={value!r}" for key, value in parameters.items()]
            run(["iverilog", "-g2012", *flags, "-I", str(table), "-o", f"{name}.vvp", str(BENCHES / "tb_search.sv"),
                 str(BENCHES / "search_case.sv"), str(MODEL), str(RTL)], folder, f"{name}_compile")
            output = run(["vvp", "-n", f"{name}.vvp"], folder, name)
            (folder / f"{name}.vvp").unlink()
            result = parse_set(output)
            if result.cases != OFFSETS:
                raise LogicResultError(f"{name}: {result.cases} cases run, {OFFSETS} asked")
            cases += result.cases
            failures += result.failures
            corner_failures[corner] += result.failures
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
    for corner, value in corner_failures.items():
        figures.emit(f"failures_{corner}", value)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.emit("cpu_s", used.ru_utime + used.ru_stime)


if __name__ == "__main__":
    main()
