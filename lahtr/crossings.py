import dataclasses
import re
from pathlib import Path


class CrossingError(RuntimeError):
    """A deck that can't be moved to a crossing, or output that can't be read."""


@dataclasses.dataclass(frozen=True)
class Condition:
    name: str
    process: str
    temp: float
    vdd: float
    passives: str  # res and cap together: typ, low or high

    def label(self):
        return f"{self.process} {self.temp:g} C {self.vdd:g} V, res and cap {self.passives}"


# CONDITIONS
REFERENCE = Condition("tt", "tt", 27, 1.80, "typ")
CONDITIONS = (
    Condition("ss_cold_low", "ss", -20, 1.71, "low"),
    Condition("ss_cold_high", "ss", -20, 1.71, "high"),
    Condition("ff_hot_low", "ff", 105, 1.71, "low"),
    Condition("ff_hot_high", "ff", 105, 1.71, "high"),
    Condition("sf_hot_low", "sf", 105, 1.71, "low"),
    Condition("sf_hot_high", "sf", 105, 1.71, "high"),
    Condition("fs_cold_low", "fs", -20, 1.71, "low"),
    Condition("fs_cold_high", "fs", -20, 1.71, "high"),
    Condition("fs_cold_189", "fs", -20, 1.89, "typ"),
    Condition("fs_hot_171", "fs", 105, 1.71, "typ"),
    Condition("fs_hot_189", "fs", 105, 1.89, "typ"),
    Condition("sf_cold_171", "sf", -20, 1.71, "typ"),
    Condition("sf_cold_189", "sf", -20, 1.89, "typ"),
    Condition("sf_hot_189", "sf", 105, 1.89, "typ"),
)

_LIB = re.compile(r"^\s*\.lib\s+\S*sky130\.lib\.spice\s+\w+\s*$", re.I)
_INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\"?)([^\s\"]+)(\"?)(.*)$", re.I)
_OPTION_TEMP = re.compile(r"\btemp\s*=\s*\S+", re.I)
_PARAM_VDD = re.compile(r"\bvdd\s*=\s*[^\s{]+", re.I)
_FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)


def block_deck(text, header, root, base):
    """A block's check deck moved to a crossing: its kit load (`.lib .../sky130.lib.spice SECTION`) becomes
    an include of header, its own temperature and supply are dropped (the header sets them), and relative
    includes are made absolute from base (the folder the deck is run from)."""
    lines, loads = [], 0
    for line in text.splitlines():
        if _LIB.match(line):
            lines.append(f'.include "{header}"')
            loads += 1
            continue
        lowered = line.strip().lower()
        if lowered.startswith(".temp"):
            continue
        if lowered.startswith(".option") and _OPTION_TEMP.search(line):
            line = " ".join(_OPTION_TEMP.sub("", line).split())
            if line.strip().lower() in (".option", ".options"):
                continue
        if lowered.startswith(".param") and _PARAM_VDD.search(line):
            line = " ".join(_PARAM_VDD.sub("", line).split())
            if line.strip().lower() == ".param":
                continue
        lines.append(absolute(line, base))
    if loads != 1:
        raise CrossingError(f"the deck loads the kit {loads} times by .lib .../sky130.lib.spice; one load is needed")
    return "\n".join(lines) + "\n"


def absolute(line, base):
    """An include line whose relative path is made absolute from base; other lines as they are."""
    match = _INCLUDE.match(line)
    if not match or Path(match[3]).is_absolute():
        return line
    return f'{match[1]}"{(Path(base) / match[3]).resolve()}"{match[5]}'


def signoff_deck(text, header, cells, base, title):
    """A signoff deck (title line, then the circuit) with the header and the cells file placed after its
    title, as signoff runs it; relative includes are made absolute from base (the deck's own folder)."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise CrossingError("a signoff deck starts with a title line")
    body = [absolute(line, base) for line in lines[1:]]
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{cells}"'] + body) + "\n"


def printed_names(text):
    """The names that a deck's `print` commands print, in order."""
    names = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == "print":
            names += [word.lower() for word in words[1:] if re.fullmatch(r"[a-z][a-z0-9_]*", word, re.I)]
    return list(dict.fromkeys(names))


def figures(output, names=None):
    """{name: value} of the `name = number` lines of a run's output (the last value of a name wins);
    with names, only those. A value that is not a number is an error."""
    found = {}
    for line in output.splitlines():
        match = _FIGURE.match(line)
        if not match or (names is not None and match[1].lower() not in names):
            continue
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            raise CrossingError(f"the figure line {line.strip()!r} holds no number") from None
    return found


_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|Timestep too small|simulation\(s\) aborted|"
                    r"Unable to open input file|no such command")


# A measure that finds no crossing is reported as an error line, and its variable keeps its value.
# The block decks expect this (a settling time with no crossing, an edge outside a window) and
# judge it themselves, so it does not fail the run.
_MEASURE = re.compile(r"^\s*Error:\s*measure\b.*out of interval", re.I)


def errors(output):
    """The lines of a run's output that report a simulation error."""
    return [line.strip() for line in output.splitlines() if _ERROR.search(line) and not _MEASURE.search(line)]


@dataclasses.dataclass
class Result:
    bench: str
    condition: str
    figures: dict
    failure: str = ""  # why the run failed, or empty
    cpu: float = 0.0


def table(results, order, conditions):
    """The results as Markdown: one table per bench, a row per condition, a column per figure."""
    lines = []
    for bench in order:
        rows = [result for result in results if result.bench == bench]
        if not rows:
            continue
        names = list(dict.fromkeys(name for result in rows for name in result.figures))
        lines += [f"### {bench}", "", "| condition | run | " + " | ".join(names) + " |",
                  "|---|---|" + "---|" * len(names)]
        for condition in conditions:
            for result in rows:
                if result.condition != condition.name:
                    continue
                cells = [_number(result.figures[name]) if name in result.figures else "" for name in names]
                state = f"failed: {result.failure}" if result.failure else "ran"
                lines.append(f"| {condition.name} | {state} | " + " | ".join(cells) + " |")
        lines.append("")
    return "\n".join(lines)


def _number(value):
    return f"{value:.4g}"
