import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lahtr import figures, flow  # noqa: E402
from lahtr.environment import BenchSetupError  # noqa: E402

RESULTS = Path("results/sky130hd/lahtr_cal/base")
LOGS = Path("logs/sky130hd/lahtr_cal/base")


def read(path):
    if not path.is_file():
        raise flow.FlowReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def run(command, log):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=ROOT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise RuntimeError(f"{command[0]} failed ({done.returncode}), see {log}:\n" + "\n".join(tail))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchSetupError("SIGNOFF_DIR is not set: run this bench through signoff (signoff sim or signoff run)")
    folder = Path(folder).resolve()
    work = folder / "orfs"
    started = time.monotonic()

    # A stale tree would let make skip steps, so the flow always starts empty.
    shutil.rmtree(work, ignore_errors=True)
    run([str(ROOT / "flow/run.sh"), str(work)], folder / "flow.log")

    results, logs = work / RESULTS, work / LOGS
    libraries = flow.corner_libraries(read(logs / "6_report.log"))
    violations = flow.route_violations(read(logs / "5_2_route.log"))

    by_corner, cells, die = {}, None, None
    for corner, library in libraries.items():
        environment = dict(os.environ, LAHTR_LIB=library, LAHTR_ODB=str(results / "6_final.odb"),
                           LAHTR_SDC=str(ROOT / "flow/constraint.sdc"), LAHTR_SPEF=str(results / "6_final.spef"),
                           LAHTR_REPORT=str(folder / f"paths_{corner}.rpt"))
        for name in ("6_final.odb", "6_final.spef"):
            read(results / name)
        output = folder / f"sta_{corner}.log"
        with open(output, "w") as stream:
            done = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", str(ROOT / "benches/flow_sta.tcl")],
                                  stdout=stream, stderr=subprocess.STDOUT, env=environment, cwd=folder)
        text = read(output)
        if done.returncode != 0:
            raise RuntimeError(f"OpenSTA failed at corner {corner} ({done.returncode}), see {output}")
        by_corner[corner] = flow.corner_slacks(text)
        cells, die = flow.cell_count(text), flow.die_size(text)
        figures.note(f"{corner}: {Path(library).name}, setup {by_corner[corner][0]:+.4f} ns, hold {by_corner[corner][1]:+.4f} ns")

    setup, setup_corner, hold, hold_corner = flow.worst_slacks(by_corner)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.note(f"worst setup at {setup_corner}, worst hold at {hold_corner}; 5% derate from flow/constraint.sdc")
    figures.emit("setup_slack_ns", setup)
    figures.emit("hold_slack_ns", hold)
    figures.emit("route_violations", violations)
    figures.emit("cells", cells)
    figures.emit("die_width_um", die[0])
    figures.emit("die_height_um", die[1])
    figures.emit("cpu_s", usage.ru_utime + usage.ru_stime)
    figures.emit("wall_s", time.monotonic() - started)


if __name__ == "__main__":
    main()
