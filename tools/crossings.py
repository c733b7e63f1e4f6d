import argparse
import concurrent.futures
import os
import shlex
import signal
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lahtr import crossings, kit  # noqa: E402

CONFIG = "signoff/lahtr.toml"
CORE_CONFIG = "signoff/core.toml"  # the drawn core's own bench, decision, run here on its schematic
TIME_OUT = 1800  # s for one run


def run(command, folder, log, environment=None, time_out=TIME_OUT):
    """(return code, CPU seconds, output) of one command in folder, its output in log; a time-out kills it."""
    env = dict(os.environ, **(environment or {}))
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=folder, env=env, stdout=stream, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        expired = threading.Event()

        def kill():
            expired.set()
            os.killpg(process.pid, signal.SIGKILL)

        timer = threading.Timer(time_out, kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    output = Path(log).read_text(errors="replace")
    code = "time-out" if expired.is_set() else process.returncode
    return code, usage.ru_utime + usage.ru_stime, output


def failure(code, output, figures):
    if code != 0:
        return f"exit {code}"
    found = crossings.errors(output)
    if found:
        return found[0][:120]
    if not figures:
        return "no figure printed"
    return ""


class Crossing:
    def __init__(self, folder, condition, corner_params, start_up, config):
        self.condition, self.start_up, self.config = condition, start_up, config
        self.folder = folder / condition.name
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "header.spice"
        self.header.write_text(kit.header(condition.process, condition.temp, condition.vdd, condition.passives,
                                          condition.passives, params=corner_params, title=condition.label()))
        self.environment = {"SPICE_USERINIT_DIR": str(start_up.parent)}

    def block(self, deck):
        name = deck.stem
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        copy = folder / deck.name
        copy.write_text(crossings.block_deck(deck.read_text(), self.header, ROOT, ROOT))
        code, cpu, output = run(["ngspice", "-b", str(copy)], folder, folder / "run.log", self.environment)
        found = crossings.figures(output, crossings.printed_names(deck.read_text()))
        return crossings.Result(name, self.condition.name, found, failure(code, output, found), cpu)

    def deck(self, bench, cells):
        folder = self.folder / bench["name"]
        folder.mkdir(exist_ok=True)
        source = ROOT / bench["deck"]
        text = source.read_text()
        netlist = folder / "cells.spice"
        used = [word for word in set(text.split()) if word.lower().startswith(kit.CELL_LIBRARY + "__")]
        names, pattern = cells
        netlist.write_text(kit.cells(list(names) + sorted(used), ROOT, pattern, title=f"cells of bench {bench['name']}"))
        copy = folder / "run.sp"
        copy.write_text(crossings.signoff_deck(text, self.header, netlist, source.parent, f"run at {self.condition.label()}"))
        code, cpu, output = run(["ngspice", "-b", str(copy)], folder, folder / "run.log", self.environment)
        problem = failure(code, output, {"ran": 1})
        found = {}
        if not problem and bench.get("post"):
            code, more, output = run(shlex.split(bench["post"]), ROOT, folder / "post.log",
                                     {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": f"{self.condition.vdd:g}"})
            cpu += more
            found = crossings.figures(output)
            problem = failure(code, output, found)
        return crossings.Result(bench["name"], self.condition.name, found, problem, cpu)

    def command(self, bench, corner_params, pattern):
        folder = self.folder / bench["name"]
        folder.mkdir(exist_ok=True)
        names = kit.schematic_names(self.config, bench["cell"] if isinstance(bench["cell"], list) else [bench["cell"]])
        netlist = folder / "cells.spice"
        netlist.write_text(kit.cells(names, ROOT, pattern, title=f"cells of bench {bench['name']}"))
        condition = self.condition
        environment = dict(self.environment, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(self.header),
                           SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER=condition.name, SIGNOFF_PROCESS=condition.process,
                           SIGNOFF_VDD=f"{condition.vdd:g}", SIGNOFF_TEMP=f"{condition.temp:g}", SIGNOFF_SEED="1",
                           SIGNOFF_RES=condition.passives, SIGNOFF_CAP=condition.passives)
        environment.update({f"SIGNOFF_{name.upper()}": f"{value:g}" for name, value in corner_params.items()})
        code, cpu, output = run(["bash", "-e", "-o", "pipefail", "-c", bench["command"]], ROOT, folder / "run.log", environment)
        found = crossings.figures(output)
        return crossings.Result(bench["name"], condition.name, found, failure(code, output, found), cpu)


def main():
    parser = argparse.ArgumentParser(description="Each block's shortest bench at the crossings of the specification's ranges.")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--only", nargs="*", help="conditions to run (default: the typical reference and all eight)")
    parser.add_argument("--benches", nargs="*", help="benches to run (default: every block deck, droop and delay)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "crossings"))
    arguments = parser.parse_args()
    if not 1 <= arguments.workers <= 2:
        parser.error("one or two workers")
    started = time.time()

    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start_up = kit.start_up(folder / "spice")
    config = tomllib.loads((ROOT / CONFIG).read_text())
    library = config["library"]
    benches = {bench["name"]: bench for bench in config["bench"]}
    core = {bench["name"]: bench for bench in tomllib.loads((ROOT / CORE_CONFIG).read_text())["bench"]}
    corner_params = kit.corner(CONFIG, "tt", ROOT)["params"]
    conditions = [crossings.REFERENCE, *crossings.CONDITIONS]
    if arguments.only:
        unknown = set(arguments.only) - {condition.name for condition in conditions}
        if unknown:
            parser.error(f"no condition {', '.join(sorted(unknown))}")
        conditions = [condition for condition in conditions if condition.name in arguments.only]
    decks = sorted((ROOT / "benches" / "blocks").glob("*.sp"))
    order = [deck.stem for deck in decks] + ["decision", "droop", "delay"]
    if arguments.benches:
        order = [name for name in order if name in arguments.benches]
        if not order:
            parser.error("none of those benches")

    tasks = []
    for condition in conditions:
        crossing = Crossing(folder, condition, corner_params, start_up, config)
        for deck in decks:
            if deck.stem in order:
                tasks.append((deck.stem, condition.name, lambda crossing=crossing, deck=deck: crossing.block(deck)))
        if "droop" in order:
            tasks.append(("droop", condition.name, lambda crossing=crossing: crossing.deck(
                benches["droop"], (kit.schematic_names(config, library["cells"]), library["schematic"][0]))))
        if "delay" in order:
            tasks.append(("delay", condition.name, lambda crossing=crossing: crossing.command(benches["delay"], corner_params, library["schematic"][0])))
        if "decision" in order:
            tasks.append(("decision", condition.name, lambda crossing=crossing: crossing.command(core["decision"], corner_params, library["schematic"][0])))

    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        futures = {pool.submit(task): (bench, condition) for bench, condition, task in tasks}
        for future in concurrent.futures.as_completed(futures):
            bench, condition = futures[future]
            try:
                result = future.result()
            except Exception as error:  # a bench that can't be set up is a failed run, recorded as one
                result = crossings.Result(bench, condition, {}, f"{type(error).__name__}: {error}"[:160])
            results.append(result)
            print(f"# {bench} at {condition}: " + (f"failed: {result.failure}" if result.failure else "ran")
                  + f", {result.cpu:.0f} s CPU", flush=True)

    cpu = sum(result.cpu for result in results)
    text = "\n".join([
        "# Crossings", "",
        "Written by tools/crossings.py (`make crossings`). Schematic, nominal devices (no mismatch), the core "
        "without its wiring. Each block's check deck in benches/blocks, the core's decision bench, the droop deck and the delay bench, at the "
        "typical corner for reference and at each crossing. The figures are those each deck or bench prints; "
        "no limit is applied here.", "",
        "| condition | process | temperature (C) | supply (V) | res and cap |", "|---|---|---|---|---|",
        *[f"| {condition.name} | {condition.process} | {condition.temp:g} | {condition.vdd:g} | {condition.passives} |"
          for condition in conditions], "",
        crossings.table(results, order, conditions),
        f"Cost: {len(results)} runs, {sum(bool(result.failure) for result in results)} failed; {cpu:.0f} s CPU of the "
        f"simulations, {time.time() - started:.0f} s wall with {arguments.workers} processes.", ""])
    (folder / "table.md").write_text(text)
    print(text)
    if any(result.failure for result in results):
        raise SystemExit(f"{sum(bool(result.failure) for result in results)} runs failed (see {folder / 'table.md'})")


if __name__ == "__main__":
    main()
