import argparse
import collections
import concurrent.futures
import dataclasses
import multiprocessing
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lahtr import figures, kit, mismatch  # noqa: E402
from lahtr.fixture import VREF, Fixture  # noqa: E402
from lahtr.ngspice import Session  # noqa: E402
from lahtr.search import SearchError  # noqa: E402
from lahtr.threshold import TARGET, Detector  # noqa: E402

CONFIG = "signoff/lahtr.toml"
BENCH = "trim"  # the netlist whose offset_mv CI judges as the offset sigma
CORNER = "tt"
NOMINAL_SPAN = 20e-3  # V: code 0's nominal threshold is searched within TARGET +/- this
PRIOR = {"input_pair": 10e-3, "divider": 6e-3, "latch_pmos": 5e-3, "release": 5e-3}  # V, half-widths before a fit
PRIOR_DEFAULT = 0.5e-3
LEAST = 0.15e-3  # V: the narrowest half-width of a fitted bracket, three resolutions
ALL_PRIOR = 1e-3  # V: half-width about the sum of the groups, before the spread of that sum is known


@dataclasses.dataclass(frozen=True)
class Setup:
    folder: Path
    cells: Path
    start_up: Path
    avdd: float
    vref: float

    def header(self, seed=None):
        return self.folder / "headers" / (f"seed_{seed}.spice" if seed else "nominal.spice")

    def fixture(self, session, seed, label):
        return Fixture(session, self.folder / "runs" / label, self.header(seed), self.cells, ROOT, self.avdd, vref=self.vref)


def listing(session):
    return mismatch.listed_devices(session.command("listing e"))


# WORKERS
def read_draws(setup, seeds, with_threshold):
    """The devices, their nominal values and each seed's values; code 0's nominal threshold if asked."""
    started = time.process_time()
    threshold, transients = None, 0
    with Session(setup.folder / "logs" / f"draws_{seeds[0]}.log", spiceinit=setup.start_up) as session:
        fixture = setup.fixture(session, None, f"draws_{seeds[0]}")
        devices = listing(session)
        nominal = mismatch.read_values(session, devices)
        if with_threshold:
            detector = Detector(fixture)
            threshold = detector.threshold(0, TARGET, NOMINAL_SPAN).above
            transients = detector.transients
        samples = {}
        for seed in seeds:
            setup.fixture(session, seed, f"draws_{seeds[0]}")
            if [device.name for device in listing(session)] != [device.name for device in devices]:
                raise mismatch.MismatchError(f"seed {seed}: the mismatch netlist lists other devices than the nominal one")
            samples[seed] = mismatch.read_values(session, devices)
    return {"devices": devices, "nominal": nominal, "samples": samples, "threshold": threshold,
            "transients": transients, "cpu": time.process_time() - started}


def measure_sample(setup, devices, draws, jobs, nominal, all_half):
    """Each job (group, names, centre, half-width) on the nominal netlist, then every draw at once."""
    started = time.process_time()
    offsets, failures = {}, {}
    with Session(setup.folder / "logs" / f"seed_{draws.seed}.log", spiceinit=setup.start_up) as session:
        detector = Detector(setup.fixture(session, None, f"seed_{draws.seed}"))

        def offset(names, centre, half):
            return mismatch.offset(session, detector, devices, draws, names, nominal, centre, half)

        for group, names, centre, half in jobs:
            try:
                offsets[group] = offset(names, centre, half)
            except SearchError as error:
                failures[group] = str(error)
        everything = [name for name in draws.sample if name not in draws.untransferred]
        try:
            offsets["all"] = offset(everything, sum(offsets.values()), all_half)
        except SearchError as error:
            failures["all"] = str(error)
    return {"seed": draws.seed, "offsets": offsets, "failures": failures, "transients": detector.transients,
            "cpu": time.process_time() - started}


def measure_itself(setup, seed, centre, half):
    """Code 0's threshold on the mismatch netlist of one seed."""
    started = time.process_time()
    with Session(setup.folder / "logs" / f"check_{seed}.log", spiceinit=setup.start_up) as session:
        detector = Detector(setup.fixture(session, seed, f"check_{seed}"))
        found = detector.threshold(0, centre, max(half, 0.3e-3))
    return {"threshold": found.above, "transients": detector.transients, "cpu": time.process_time() - started}


# REPORT
def table(sigmas, means, counts, all_sigma, check, cost, seeds, nominal, untransferred, ungrouped, failed):
    budget_of = {group: (line, budget) for line, budget, groups in mismatch.BUDGET for group in groups}
    lines = ["# Offset ranked by device group", "",
             f"Written by tools/offset_ranking.py (`make offset-ranking`). Schematic, {CORNER}, code 0, "
             f"{len(seeds)} mismatch samples (seeds {seeds[0]}-{seeds[-1]}); each group's draws put alone on the "
             f"nominal netlist, threshold approached from above through the divider, comparator-referred, minus "
             f"the nominal threshold ({(nominal - TARGET) * 1e3:+.3f} mV from 0.935 V). Each threshold is interpolated from probes under 1 mV apart, to about 0.03 mV (doc/design-notes.md, note 17).", "",
             "| rank | group | devices drawn | sigma (mV) | mean (mV) | budget line | budget (mV) |",
             "|---|---|---|---|---|---|---|"]
    for rank, (group, value) in enumerate(mismatch.ranked(sigmas), start=1):
        line, budget = budget_of.get(group, ("", None))
        lines.append(f"| {rank} | {group} | {counts[group]} | {value * 1e3:.3f} | {means[group] * 1e3:+.3f} | {line} | "
                     f"{'' if budget is None else f'{budget * 1e3:.1f}'} |")
    lines.append(f"| | RSS of the groups | | {mismatch.rss(sigmas.values()) * 1e3:.3f} | | plan | {mismatch.BUDGET_RSS * 1e3:.1f} |")
    lines.append(f"| | all groups at once | | {all_sigma * 1e3:.3f} | | | |")
    lines += ["", "| budget line | budget (mV) | measured, RSS of its groups (mV) |", "|---|---|---|"]
    for line, budget, measured in mismatch.budget_lines(sigmas):
        lines.append(f"| {line} | {budget * 1e3:.1f} | {'not in the netlist' if measured is None else f'{measured * 1e3:.3f}'} |")
    seed, together, itself, difference, met = check
    lines += ["", f"Method check, seed {seed}: every draw at once on the nominal netlist gives {(together - TARGET) * 1e3:+.3f} mV, "
              f"the mismatch netlist itself {(itself - TARGET) * 1e3:+.3f} mV (from 0.935 V): difference "
              f"{difference * 1e3:+.3f} mV, {'within' if met else 'outside'} 0.1 mV."]
    if untransferred:
        lines += ["", f"Not transferred: {sum(untransferred.values())} kit devices whose draw lives in their model card "
                  "(sky130_fd_pr__special_*, in the kit's standard cells), by instance: "
                  + ", ".join(f"{name} {count}" for name, count in sorted(untransferred.items()))
                  + ". The all-groups figure leaves them at their nominal values."]
    if ungrouped:
        lines += ["", f"Drawn devices of the detector in no group: {', '.join(ungrouped)}."]
    if failed:
        lines += ["", "Failed searches: " + "; ".join(f"seed {seed} {group}: {reason}" for seed, group, reason in failed)]
    lines += ["", f"Cost: {cost['transients']} transients, {cost['cpu']:.0f} s CPU of the workers "
              f"({cost['children']:.0f} s CPU of all processes), {cost['wall']:.0f} s wall with {cost['workers']} processes."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Offset sigma of each device group, from the kit's mismatch draws.")
    parser.add_argument("--samples", type=int, default=48)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--check", type=int, default=1, help="the seed whose all-groups threshold is held to the mismatch netlist's")
    parser.add_argument("--folder", default=str(ROOT / "build" / "offset_ranking"))
    arguments = parser.parse_args()
    if arguments.samples < 2 or not 1 <= arguments.workers <= 2 or not 1 <= arguments.check <= arguments.samples:
        parser.error("two or more samples, one or two workers, and a check seed among the samples")
    seeds = list(range(1, arguments.samples + 1))
    started, wall = time.process_time(), time.time()

    # NETLISTS
    folder = Path(arguments.folder).resolve()
    (folder / "headers").mkdir(parents=True, exist_ok=True)
    (folder / "logs").mkdir(parents=True, exist_ok=True)
    corner = kit.corner(CONFIG, CORNER, ROOT)
    names, pattern = kit.bench_cells(ROOT / CONFIG, BENCH)
    cells = folder / "cells.spice"
    cells.write_text(kit.cells(names, ROOT, pattern, title=f"cells of bench {BENCH}"))
    setup = Setup(folder, cells, kit.start_up(folder / "spice"), corner["vdd"], corner["params"].get("vref", VREF))
    for seed in [None] + seeds:
        setup.header(seed).write_text(kit.header(corner["process"], corner["temp"], corner["vdd"], corner["res"], corner["cap"],
                                                 seed=seed or 1, mismatch=bool(seed), params=corner["params"],
                                                 title=f"{CORNER} sample {seed}" if seed else CORNER))

    context = multiprocessing.get_context("spawn")
    transients, worker_cpu = 0, 0.0
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.workers, mp_context=context) as pool:
        # DRAWS AND NOMINAL THRESHOLD
        halves = [seeds[index::arguments.workers] for index in range(arguments.workers)]
        readings = [pool.submit(read_draws, setup, half, index == 0) for index, half in enumerate(halves)]
        readings = [future.result() for future in readings]
        devices, nominal_values = readings[0]["devices"], readings[0]["nominal"]
        nominal = readings[0]["threshold"]
        samples = {seed: values for reading in readings for seed, values in reading["samples"].items()}
        transients += sum(reading["transients"] for reading in readings)
        worker_cpu += sum(reading["cpu"] for reading in readings)
        draws = {seed: mismatch.compare(seed, devices, nominal_values, samples[seed]) for seed in seeds}
        figures.emit("nominal_mv", (nominal - TARGET) * 1e3)

        groups = {}
        for group in mismatch.GROUPS:
            paths = {device.name for device in mismatch.members(group, devices)}
            if any(paths & set(draw.sample) for draw in draws.values()):
                groups[group.name] = group
            else:
                figures.note(f"group {group.name}: no drawn device in the netlist, not run")
        grouped = {device.name for group in groups.values() for device in mismatch.members(group, devices)}
        ungrouped = sorted({device.path for device in devices if device.path and device.transferable
                            and device.name not in grouped and any(device.name in draw.sample for draw in draws.values())})
        untransferred = collections.Counter(device.path.split(".")[0] if device.path else device.name.split(".")[1]
                                            for device in devices if not device.transferable)
        predictors = {name: mismatch.Predictor(PRIOR.get(name, PRIOR_DEFAULT), least=LEAST) for name in groups}
        spread = mismatch.Predictor(ALL_PRIOR, least=LEAST)

        # SAMPLES
        def jobs(seed):
            found = []
            for name, group in groups.items():
                names = [device.name for device in mismatch.members(group, devices) if device.name in draws[seed].sample]
                if not names:
                    continue
                centre, half = predictors[name].predict(mismatch.features(group, devices, draws[seed]))
                found.append((name, names, centre, half))
            return found

        results, failed, check = {}, [], None
        queue, running = list(seeds), {}
        while queue or running:
            while queue and len(running) < arguments.workers:
                seed = queue.pop(0)
                running[pool.submit(measure_sample, setup, devices, draws[seed], jobs(seed), nominal,
                                    spread.predict([1.0])[1])] = ("sample", seed)
            done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                kind, seed = running.pop(future)
                result = future.result()
                transients += result["transients"]
                worker_cpu += result["cpu"]
                if kind == "check":
                    check = (seed, nominal + results[seed]["all"], result["threshold"],
                             *mismatch.consistency(nominal + results[seed]["all"], result["threshold"]))
                    continue
                results[seed] = result["offsets"]
                failed += [(seed, group, reason) for group, reason in result["failures"].items()]
                for name, value in result["offsets"].items():
                    if name in predictors:
                        predictors[name].add(mismatch.features(groups[name], devices, draws[seed]), value)
                if "all" in result["offsets"]:
                    spread.add([1.0], result["offsets"]["all"] - sum(value for name, value in result["offsets"].items() if name != "all"))
                figures.note(f"seed {seed}: " + ", ".join(f"{name} {value * 1e3:+.3f}" for name, value in result["offsets"].items())
                             + f" mV; {result['transients']} transients, {result['cpu']:.0f} s")
                if seed == arguments.check:
                    if "all" not in result["offsets"]:
                        raise SystemExit(f"seed {seed}: the all-groups threshold failed, so the method can't be checked")
                    running[pool.submit(measure_itself, setup, seed, nominal + result["offsets"]["all"], 0.5e-3)] = ("check", seed)

    # FIGURES
    complete = [seed for seed in seeds if seed in results and not any(entry[0] == seed for entry in failed)]
    offsets = {seed: {name: results[seed].get(name, 0.0) for name in list(groups) + ["all"]} for seed in complete}
    sigmas = {name: mismatch.sigma(offsets[seed][name] for seed in complete) for name in groups}
    means = {name: sum(offsets[seed][name] for seed in complete) / len(complete) for name in groups}
    counts = {name: len({device.path for device in mismatch.members(groups[name], devices)
                         if any(device.name in draws[seed].sample for seed in seeds)}) for name in groups}
    all_sigma = mismatch.sigma(offsets[seed]["all"] for seed in complete)
    for name, value in mismatch.ranked(sigmas):
        figures.emit(f"sigma_{name}_mv", value * 1e3)
    figures.emit("rss_groups_mv", mismatch.rss(sigmas.values()) * 1e3)
    figures.emit("sigma_all_mv", all_sigma * 1e3)
    figures.emit("check_difference_mv", check[3] * 1e3)
    figures.emit("samples", len(complete))
    cost = {"transients": transients, "cpu": worker_cpu, "wall": time.time() - wall, "workers": arguments.workers,
            "children": time.process_time() - started + sum(getattr(resource.getrusage(resource.RUSAGE_CHILDREN), field)
                                                            for field in ("ru_utime", "ru_stime"))}
    figures.emit("transients", transients)
    figures.emit("cpu_s", cost["children"])
    rows = ["seed," + ",".join(list(groups) + ["all"])]
    rows += [f"{seed}," + ",".join(f"{offsets[seed][name] * 1e3:.4f}" for name in list(groups) + ["all"]) for seed in complete]
    (folder / "offsets.csv").write_text("\n".join(rows) + "\n")
    report = table(sigmas, means, counts, all_sigma, check, cost, seeds, nominal, untransferred, ungrouped, failed)
    (folder / "ranking.md").write_text(report)
    print(report)
    if failed or not check[4]:
        raise SystemExit("offset ranking failed: " + ("; ".join(f"seed {s} {g}" for s, g, _ in failed) if failed
                                                      else f"the method check differs by {check[3] * 1e3:+.3f} mV"))


if __name__ == "__main__":
    main()
