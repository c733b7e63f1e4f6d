"""Figures of the routed logic read from the OpenROAD flow's logs and from one-corner OpenSTA runs."""

import math
import re

CORNERS = ("slow", "fast")

_LIBERTY = re.compile(r"^read_liberty\s+-corner\s+(\S+)\s+(\S+\.lib)\s*$", re.M)
_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
_CELLS = re.compile(r"^cells (\d+)\s*$", re.M)
_DIE = re.compile(r"^die_um (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_ROUTED = "[INFO DRT-0198] Complete detail routing."


class FlowReportError(ValueError):
    """A flow log or timing report that is missing, cut short or can't be read."""


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise FlowReportError(f"{what}: {text!r} is not a finite slack (no constrained path)")
    return value


def corner_libraries(log):
    """The Liberty file of each corner, as the flow's log read them: {'slow': path, 'fast': path}."""
    libraries = {}
    for corner, path in _LIBERTY.findall(log):
        if corner in libraries and libraries[corner] != path:
            raise FlowReportError(f"corner {corner} reads two Liberty files: {libraries[corner]}, {path}")
        libraries[corner] = path
    missing = [corner for corner in CORNERS if corner not in libraries]
    if missing:
        raise FlowReportError(f"the flow's log reads no Liberty for corner(s) {', '.join(missing)}")
    return {corner: libraries[corner] for corner in CORNERS}


def corner_slacks(text):
    """(setup, hold) worst slack in ns from one corner's OpenSTA output (report_worst_slack -max, -min)."""
    found = {}
    for kind, value in _SLACK.findall(text):
        if kind in found:
            raise FlowReportError(f"two 'worst slack {kind}' lines")
        found[kind] = _number(value, f"worst slack {kind}")
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowReportError(f"no 'worst slack {kind}' line")
    return found["max"], found["min"]


def worst_slacks(by_corner):
    """Worst setup and hold slack over the corners, and the corner of each: {corner: (setup, hold)}."""
    if not by_corner:
        raise FlowReportError("no corner was timed")
    setup_corner = min(by_corner, key=lambda corner: by_corner[corner][0])
    hold_corner = min(by_corner, key=lambda corner: by_corner[corner][1])
    return by_corner[setup_corner][0], setup_corner, by_corner[hold_corner][1], hold_corner


def cell_count(text):
    """Standard cells other than fill, decap and tap, as the timing script counts them."""
    counts = _CELLS.findall(text)
    if len(counts) != 1:
        raise FlowReportError(f"expected one 'cells N' line, found {len(counts)}")
    return int(counts[0])


def die_size(text):
    """(width, height) of the die in um, from the timing script's 'die_um x0 y0 x1 y1' line."""
    lines = _DIE.findall(text)
    if len(lines) != 1:
        raise FlowReportError(f"expected one 'die_um' line, found {len(lines)}")
    x0, y0, x1, y1 = (_number(value, "die corner") for value in lines[0])
    if x1 <= x0 or y1 <= y0:
        raise FlowReportError(f"die ({x0}, {y0}) to ({x1}, {y1}) is empty")
    return x1 - x0, y1 - y0


def route_violations(log):
    """Violations left after detailed routing: the last count in the router's log, which must have ended."""
    end = log.rfind(_ROUTED)
    if end < 0:
        raise FlowReportError("the detailed router's log does not reach 'Complete detail routing'")
    counts = _VIOLATIONS.findall(log[:end])
    if not counts:
        raise FlowReportError("the detailed router's log gives no violation count")
    return int(counts[-1])
