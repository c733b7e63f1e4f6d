"""The logic bench's parameter sets for the model, and its testbenches' result lines, read strictly."""

import dataclasses
import itertools
import math
import re


# PARAMETER RANGES
# First steps (V, comparator-referred) from the trim bench's local steps at each corner, each
# widened by the mismatch spread. The per-corner model bench will refine them. The growth, split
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

# Offsets swept at the comparator, both signs across the trim range. Each set of a corner starts
# the sweep a further fraction of a step along, so the corner's sets together see a grid nine
# times finer than one sweep.
OFFSET_FIRST = -26.0e-3
OFFSET_STEP = 0.4e-3
OFFSETS = 131


def model_parameters(step, growth, split_n, split_p, memory, kick, supply):
    """Testbench parameters for one set; G is chosen so that the first step is exactly step."""
    gain = step / math.log(1.0 / (1.0 - growth))
    avdd, slope_a, slope_b = supply
    return {"G_N": gain, "G_P": gain, "X_N": growth, "X_P": growth, "R_N": split_n, "R_P": split_p,
            "MEMORY": memory, "KICK": kick, "AVDD_LEVEL": avdd, "SUPPLY_A": slope_a, "SUPPLY_B": slope_b}


def sweep_start(index, count):
    """First offset of the sweep for set index of count."""
    return OFFSET_FIRST + OFFSET_STEP * index / count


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
