import os
import re
import tomllib
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {"typ": ("nom", "typical"), "nom": ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}
CELL_LIBRARY = "sky130_fd_sc_hd"

# The start-up lines that signoff gives every run (its spice/.spiceinit, less the source path).
# ngbehavior=hsa changes how the kit's netlist is read and with it the mismatch draw, so a run
# outside signoff needs it to repeat signoff's samples.
START_UP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class KitError(RuntimeError):
    """A corner that the kit has no files for, or a cell that can't be found."""


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def header(process, temp, vdd, res="typ", cap="typ", seed=1, mismatch=False, params=None, title=None):
    """The text of a header that loads the kit's combined models for one corner, as signoff writes header.spice.

    res and cap are typ, low or high; mismatch switches the kit's local mismatch on (one sample per seed).
    params are more `.param` lines (name: value); vdd is one of them.
    """
    if process not in PROCESSES:
        raise KitError(f"{process!r} is not a process corner of the kit ({', '.join(PROCESSES)})")
    for name, value in (("res", res), ("cap", cap)):
        if value not in PASSIVES:
            raise KitError(f"{name} {value!r} is not typ, low or high")
    combined = kit_root() / "libs.tech" / "combined"
    continuous, corners, rescap = combined / "continuous", combined / "corners", combined / "rescap"
    files = [continuous / f"parameters_fet_{process}.spice", continuous / f"parameters_res_{PASSIVES[res][0]}.spice",
             continuous / f"parameters_cap_{PASSIVES[cap][0]}.spice"]
    files += [continuous / f"models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [corners / f"{process}.spice", corners / process / "specialized_cells.spice"]
    pair = f"res_{PASSIVES[res][1]}__cap_{PASSIVES[cap][1]}"
    files += [rescap / f"{pair}.spice", rescap / f"{pair}__lin.spice"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise KitError(f"the kit has no {', '.join(missing)}")
    lines = [f"* {title or process}", f".param MC_MM_SWITCH={int(bool(mismatch))}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {path}" for path in files]
    lines += [f".option seed={int(seed)}", f".temp {temp:g}", f".param vdd={vdd:g}"]
    lines += [f".param {name}={value:g}" for name, value in (params or {}).items()]
    return "\n".join(lines) + "\n"


def bench_cells(config, bench):
    """The cell list of a command bench in a signoff configuration, schematic throughout, and the
    configuration's schematic pattern."""
    data = tomllib.loads(Path(config).read_text())
    pattern = data.get("library", {}).get("schematic", ["circuits/{cell}.spice"])[0]
    for entry in data.get("bench", []):
        if entry.get("name") == bench:
            if "cell" not in entry:
                raise KitError(f"bench {bench} of {config} lists no cells")
            cells = entry["cell"]
            return schematic_names(data, [cells] if isinstance(cells, str) else cells), pattern
    raise KitError(f"{config} has no bench {bench}")


def schematic_names(data, names):
    """Cell names with each drawn cell of a configuration (a [[cell]] with its own schematic files)
    replaced by those files' cells: the cell itself and its children."""
    drawn = {own["name"]: own["schematic"] for own in data.get("cell", []) if "schematic" in own}
    found = []
    for name in names:
        found += [Path(path).stem for path in drawn[name]] if name in drawn else [name]
    return found


def library_cells():
    """The kit's standard cells as {name: subckt text}."""
    path = kit_root() / "libs.ref" / CELL_LIBRARY / "spice" / f"{CELL_LIBRARY}.spice"
    if not path.is_file():
        raise KitError(f"the kit has no {path}")
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", path.read_text(), re.M | re.S | re.I):
        found[match[1].lower()] = match[0]
    return found


def cells(names, root, pattern="circuits/{cell}.spice", title="cells"):
    """The text of a cells file: each own cell's schematic, and the kit's standard cells that any of them
    (or the list itself) uses, each once."""
    root = Path(root)
    library = None
    parts, used = [f"* The {title}"], []
    for name in names:
        if name.lower().startswith(CELL_LIBRARY + "__"):
            used.append(name.lower())
            continue
        path = root / pattern.format(cell=name)
        if not path.is_file():
            raise KitError(f"no schematic {path} for cell {name}")
        text = path.read_text()
        parts += [f"* {name}", text.rstrip()]
        used += [found.lower() for found in re.findall(rf"\b({CELL_LIBRARY}__\w+)", text)]
    done = set()
    while used:
        name = used.pop(0)
        if name in done:
            continue
        library = library or library_cells()
        if name not in library:
            raise KitError(f"the kit has no standard cell {name}")
        done.add(name)
        parts += [f"* {name}", library[name]]
        used += [inner.lower() for inner in re.findall(rf"\b({CELL_LIBRARY}__\w+)", library[name].split("\n", 1)[1])]
    return "\n".join(parts) + "\n"


def start_up(folder):
    """Write the start-up file into folder and return its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / ".spiceinit"
    path.write_text("\n".join(START_UP) + "\n")
    return path


def corner(config, name, root="."):
    """A corner of a signoff configuration (its included files too, their paths from the project's root),
    as a dict with process, vdd, temp, res, cap and params."""
    config = Path(root, config)
    data = tomllib.loads(config.read_text())
    corners = list(data.get("corner", []))
    include = data.get("include")
    for path in ([include] if isinstance(include, str) else include or []):
        included = Path(root, path)
        corners += tomllib.loads(included.read_text()).get("corner", [])
    for entry in corners:
        if entry.get("name") == name:
            return {"process": entry["process"], "vdd": float(entry["vdd"]), "temp": float(entry["temp"]),
                    "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ"), "params": dict(entry.get("params", {}))}
    raise KitError(f"{config} has no corner {name}")
