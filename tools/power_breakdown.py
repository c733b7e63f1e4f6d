"""Lahtr's power by block at typical, for the datasheet: one plain ngspice transient, run by hand.

    .venv/bin/python tools/power_breakdown.py [FOLDER] [--check POWER_UW]

The deck is generated from circuits/lahtr.spice (and circuits/core.spice, one level down) into
FOLDER (default build/power_breakdown/): it is a copy for measurement only, never a netlist of the
product. In the copy, every element of lahtr's body that touches AVDD gets its own AVDD through a
0 V source (an ammeter) outside the IP, by a port added to the copied subcircuit; the core is
opened the same way, so its first stage and latch are metered one by one; and each element on
VSENSE (the divider) is metered at its VSENSE. The bench around the copy is that of
benches/power.sp, read from that file: its sources, clock driver, trim pins and flip-flop load,
its transient, with the kit's models loaded by
`.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`, temperature and parameters from
the tt corner of signoff/lahtr.limits.toml, the leaf blocks by `.include` of their schematics
(signoff/lahtr.toml, [library]) and the kit's standard cells by `.include` of sky130_fd_sc_hd.spice.

The averages are those of benches/power_post.py, over the same whole cycles: each block's power
is v(AVDD) (or v(VSENSE) for the divider) times its ammeter's current. A block's figure is named
after its subcircuit (divider_uw, clock_gen_uw, ...); the core's is the sum of its parts,
printed beside them (core_first_stage_uw, core_latch_uw). The sum of the blocks must equal the
power that the supplies deliver (AVDD and the rail, as power_uw is measured) within 0.1 %, or the
copy missed a current path and the script fails. With --check, the sum must also agree with the
given power_uw (from `signoff sim signoff/lahtr.toml power --corner tt`) within 2 %.

Figures are from the schematic (transistor level, estimated wire loads; the drawn core without its wiring). Exits 1 with a message
on any failure: a missing file, an ngspice error, a garbled record, a failed check.
"""

import argparse
import importlib.util
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lahtr import kit  # noqa: E402
from lahtr.figures import emit, note  # noqa: E402
from lahtr.wave import WaveError, read_wrdata  # noqa: E402

_spec = importlib.util.spec_from_file_location("power_post", ROOT / "benches" / "power_post.py")
power_post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(power_post)

SUPPLY, RAIL = "AVDD", "VSENSE"
OPENED = {"core"}  # subcircuits of lahtr's body that are metered one level further down
RECORD = "breakdown.txt"
AGREE_SUM = 1e-3  # blocks against the supplies
AGREE_CHECK = 0.02  # against power_uw


class BreakdownError(RuntimeError):
    """The breakdown can't be made: it never guesses."""


def logical_lines(text):
    """SPICE lines with continuations joined, comments ('*' lines, '$ ' and ';' tails) dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s+(\$\s|;).*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """(ports, body lines) of `.subckt name ...` in text."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return words[2:], body
                if inner.split()[0].lower() == ".subckt":
                    raise BreakdownError(f"subcircuit {name} holds a nested .subckt")
                body.append(inner)
            raise BreakdownError(f"subcircuit {name} has no .ends")
    raise BreakdownError(f"no subcircuit {name}")


def element(line):
    """(name, nodes, model, params) of an element line: an X line ends in its subcircuit (before any
    name=value), a two-terminal element (C R L V I) has two nodes; others are not parsed (None)."""
    words = line.split()
    name = words[0]
    if name[0] in "xX":
        plain = [word for word in words[1:] if "=" not in word]
        return name, plain[:-1], plain[-1], [word for word in words[1:] if "=" in word]
    if name[0] in "cCrRlLvViI":
        return name, words[1:3], None, []
    return name, None, None, []


def metered(text, name, opened_texts):
    """The metered copy of subcircuit name: (subckt text, [(port, figure, node, instance path, group)]).

    Each element on SUPPLY or RAIL gets that node through a new port of the copy; an X instance of
    an OPENED subcircuit is replaced by its own metered copy, whose ports are passed up.
    """
    ports, body = subcircuit(text, name)
    upper = [port.upper() for port in ports]
    if SUPPLY not in upper:
        raise BreakdownError(f"subcircuit {name} has no port {SUPPLY}")
    meters, lines, extra, copies = [], [], [], []
    for line in body:
        label, nodes, model, params = element(line)
        if nodes is None:
            if re.search(rf"(?i)\s({SUPPLY}|{RAIL})(\s|$)", line):
                raise BreakdownError(f"{name}: can't meter the element {label} on {SUPPLY} or {RAIL}")
            lines.append(line)
            continue
        if model is not None and model.lower() in OPENED:
            inner_text, inner_meters = metered(opened_texts[model.lower()], model, opened_texts)
            copies.append(inner_text)
            added = []
            for port, figure, node, path, _ in inner_meters:
                outer = f"{port}_{label}".upper()
                added.append(outer)
                extra.append(outer)
                meters.append((outer, f"{model.lower()}_{figure}", node, [label, *path], model.lower()))
            lines.append(" ".join([label, *nodes, *added, f"{model}_metered", *params]))
            continue
        new_nodes = list(nodes)
        for index, node in enumerate(nodes):
            if node.upper() in (SUPPLY, RAIL):
                port = f"{node.upper()}_{label.upper()}"
                new_nodes[index] = port
                if port not in extra:
                    extra.append(port)
                    meters.append((port, (model or label).lower(), node.upper(), [label], None))
        if new_nodes != nodes:
            words = line.split()
            if model is not None:
                line = " ".join([label, *new_nodes, model, *params])
            else:
                line = " ".join([label, *new_nodes, *words[1 + len(nodes):]])
        lines.append(line)
    figures = [meter[1] for meter in meters]
    doubled = {figure for figure in figures if figures.count(figure) > 1}
    meters = [(port, f"{figure}_{path[-1].lower()}" if figure in doubled else figure, node, path, group)
              for port, figure, node, path, group in meters]
    head = f".subckt {name}_metered {' '.join(ports + extra)}"
    return "\n".join([*copies, head, *lines, f".ends {name}_metered"]), meters


def corner_tt():
    limits = tomllib.loads((ROOT / "signoff" / "lahtr.limits.toml").read_text())
    for corner in limits.get("corner", []):
        if corner.get("name") == "tt":
            return corner
    raise BreakdownError("signoff/lahtr.limits.toml has no tt corner")


def leaf_files():
    config = tomllib.loads((ROOT / "signoff" / "lahtr.toml").read_text())
    library = config.get("library", {})
    pattern = library.get("schematic", [None])[0]
    if not pattern or not library.get("cells"):
        raise BreakdownError("signoff/lahtr.toml lists no [library] cells and schematic")
    # the drawn core by its schematic's files, whose core.spice the deck opens itself
    names = [name for name in kit.schematic_names(config, library["cells"]) if name != "core"]
    files = [ROOT / pattern.format(cell=cell) for cell in names]
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        raise BreakdownError(f"missing leaf blocks: {', '.join(missing)}")
    return files


def deck(folder):
    """Write the deck and its start-up file into folder; return (deck path, meters, corner parameters)."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BreakdownError("PDK_ROOT is not set")
    cells = Path(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    models = Path(pdk, "sky130A/libs.tech/combined/sky130.lib.spice")
    for path in (cells, models):
        if not path.exists():
            raise BreakdownError(f"{path} does not exist")
    opened = {name: (ROOT / "circuits" / f"{name}.spice").read_text() for name in OPENED}
    top, meters = metered((ROOT / "circuits" / "lahtr.spice").read_text(), "lahtr", opened)
    bench = (ROOT / "benches" / "power.sp").read_text().splitlines()
    kept, control, dut = [], False, None
    for line in bench[1:]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        first = words[0].lower()
        if first == ".control":
            control = True
        if control:
            control = first != ".endc"
            continue
        if first.startswith(".inc") or first in (".save", ".end"):
            continue
        if words[0].upper() == "XDUT" and words[-1].lower() == "lahtr":
            dut = line
            continue
        kept.append(line)
    if dut is None:
        raise BreakdownError("benches/power.sp has no `XDUT ... lahtr` line")
    if not any(re.match(r"(?i)^\s*tran\b", line) for line in bench):
        raise BreakdownError("benches/power.sp runs no transient")
    tran = next(line.strip() for line in bench if re.match(r"(?i)^\s*tran\b", line))
    dut_words = dut.split()
    dut_ports = dict(zip([port.upper() for port in subcircuit((ROOT / "circuits" / "lahtr.spice").read_text(), "lahtr")[0]],
                         dut_words[1:-1]))
    meter_lines, saved = [], []
    for port, figure, node, _, _ in meters:
        outside = dut_ports[node]
        meter_lines.append(f"VM_{port} {outside} m_{port.lower()} dc 0")
        saved.append(f"i(vm_{port.lower()})")
    corner = corner_tt()
    params = {"vdd": corner["vdd"], **corner.get("params", {})}
    columns = power_post.COLUMNS + saved
    text = "\n".join([
        "* Lahtr power by block (generated by tools/power_breakdown.py from circuits/lahtr.spice and benches/power.sp:",
        "* a copy for measurement only, not the product's netlist)",
        f".lib {models} tt",
        f".include {cells}",
        *[f".include {path}" for path in leaf_files()],
        f".temp {corner['temp']}",
        *[f".param {key}={value}" for key, value in params.items()],
        top,
        *kept,
        *meter_lines,
        " ".join([*dut_words[:-1], *[f"m_{port.lower()}" for port, *_ in meters], "lahtr_metered"]),
        ".save " + " ".join(columns),
        ".control",
        "set num_threads=1",
        tran,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {RECORD} " + " ".join(columns),
        ".endc",
        ".end",
    ]) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "power_breakdown.sp"
    path.write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    return path, meters, params


ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit", re.M)


def simulate(path):
    (path.parent / RECORD).unlink(missing_ok=True)
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    found = ERROR.search(text)
    if done.returncode != 0 or found:
        raise BreakdownError(f"ngspice failed (exit {done.returncode}{', ' + found[0].strip() if found else ''}); see {log}")
    return log


def breakdown(record, meters, vdd, vcore):
    """{figure: W} of each metered block, the core's total, and the supplies' measure (power_post.measure)."""
    total = power_post.measure(record, vdd, vcore)
    start, stop = total["start"], total["stop"]
    t = record["time"]
    blocks = {}
    for port, figure, node, _, _ in meters:
        volts = record["v(avdd)"] if node == SUPPLY else record["v(vsense)"]
        blocks[figure] = power_post.mean_over(t, volts * record[f"i(vm_{port.lower()})"], start, stop)
    return blocks, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "power_breakdown"))
    parser.add_argument("--check", type=float, metavar="POWER_UW", help="power_uw to agree with within 2 %%")
    args = parser.parse_args(argv)
    try:
        deck_path, meters, params = deck(Path(args.folder).resolve())
        simulate(deck_path)
        record = read_wrdata(deck_path.parent / RECORD, power_post.COLUMNS + [f"i(vm_{port.lower()})" for port, *_ in meters])
        blocks, total = breakdown(record, meters, float(params["vdd"]), float(params["vcore"]))
        total_w = total["power_w"]
        block_sum = sum(blocks.values())
        if abs(block_sum - total_w) > AGREE_SUM * total_w:
            raise BreakdownError(f"the blocks sum to {block_sum * 1e6:.4f} uW, the supplies deliver {total_w * 1e6:.4f} uW: "
                                 "a current path is not metered")
        if args.check is not None and abs(block_sum * 1e6 - args.check) > AGREE_CHECK * args.check:
            raise BreakdownError(f"the blocks sum to {block_sum * 1e6:.4f} uW, power_uw is {args.check} uW: more than 2 % apart")
    except (BreakdownError, WaveError, OSError) as error:
        print(f"power_breakdown: {error}", file=sys.stderr)
        return 1
    printed = set()
    for _, figure, _, _, group in meters:
        if group is None:
            emit(f"{figure}_uw", blocks[figure] * 1e6)
        elif group not in printed:
            printed.add(group)
            parts = [meter[1] for meter in meters if meter[4] == group]
            emit(f"{group}_uw", sum(blocks[part] for part in parts) * 1e6)
            for part in parts:
                emit(f"{part}_uw", blocks[part] * 1e6)
    emit("sum_uw", block_sum * 1e6)
    emit("power_uw", total_w * 1e6)
    note(f"uW at tt ({params['vdd']} V, {corner_tt()['temp']} C), schematic, plain ngspice, averaged over "
         f"{total['cycles']} whole cycles from {total['start'] * 1e9:.3f} to {total['stop'] * 1e9:.3f} ns; power_uw is "
         f"AVDD plus the rail as benches/power_post.py measures it; deck {deck_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
