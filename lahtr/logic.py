"""Result lines of the logic testbenches (Icarus), read strictly: a missing or garbled line raises."""

import dataclasses
import math
import re


class LogicResultError(RuntimeError):
    """A testbench's result line is missing, repeated or can't be read."""


_SET = re.compile(r"logic_set cases=(\d+) failures=(\d+) worst_residual_mv=(\S+) searches_beyond_range=(\d+)")
_RESET = re.compile(r"logic_reset checks=(\d+) unknowns=(\d+) failures=(\d+)")


@dataclasses.dataclass(frozen=True)
class SetResult:
    cases: int
    failures: int
    worst_residual_mv: float
    beyond_range: int


@dataclasses.dataclass(frozen=True)
class ResetResult:
    checks: int
    unknowns: int
    failures: int


def _one_line(text, pattern, what):
    lines = [line for line in text.splitlines() if line.startswith(what + " ")]
    if len(lines) != 1:
        raise LogicResultError(f"{len(lines)} '{what}' lines in the testbench's output, one expected")
    found = pattern.fullmatch(lines[0].strip())
    if found is None:
        raise LogicResultError(f"garbled result line: {lines[0]!r}")
    return found


def parse_set(text):
    """The sweep's result for one parameter set, from tb_search's output."""
    found = _one_line(text, _SET, "logic_set")
    try:
        residual = float(found[3])
    except ValueError:
        raise LogicResultError(f"worst residual {found[3]!r} is not a number") from None
    if not math.isfinite(residual) or residual < 0:
        raise LogicResultError(f"worst residual {found[3]!r} is not a finite magnitude")
    result = SetResult(int(found[1]), int(found[2]), residual, int(found[4]))
    if result.cases == 0:
        raise LogicResultError("the sweep ran no case")
    return result


def parse_reset(text):
    """The reset test's result, from tb_reset's output."""
    found = _one_line(text, _RESET, "logic_reset")
    result = ResetResult(int(found[1]), int(found[2]), int(found[3]))
    if result.checks == 0:
        raise LogicResultError("the reset test made no check")
    return result


def failure_lines(text, most=20):
    """The first failure messages of a testbench, for the log."""
    return [line.strip() for line in text.splitlines() if line.startswith(("FAIL", "UNKNOWN"))][:most]
