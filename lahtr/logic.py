"""The logic bench's parameter sets for the model, and its testbenches' result lines, read strictly."""

import dataclasses
import itertools
import math
import re

from .modelfit import Fit


# PARAMETER SETS
# Fitted by the model bench (benches/model.py) on the extracted core at each corner; memory from the
# trim bench's 48 samples at each corner. G and X are each bank's, in the model's law G ln(1/(1 - X n)).
# sf's DIP bank is linear, and its negative G and X are the fit of that law to steps that don't grow.
CORNERS = {
    "tt": {"G_N": 0.0903, "X_N": 0.01829, "G_P": 0.3915, "X_P": 0.004425, "R_N": 1.536, "R_P": 1.443,
           "memory": (0.0, 0.19e-3), "SUPPLY_A": -0.0003, "SUPPLY_B": 0.029, "AVDD": 1.80},
    "ss": {"G_N": 0.0995, "X_N": 0.01508, "G_P": 0.1550, "X_P": 0.00950, "R_N": 1.546, "R_P": 1.551,
           "memory": (0.28e-3, 0.44e-3), "SUPPLY_A": -0.0001, "SUPPLY_B": 0.021, "AVDD": 1.71},
    "ff": {"G_N": 0.1268, "X_N": 0.01570, "G_P": 1.139, "X_P": 0.001828, "R_N": 1.475, "R_P": 1.414,
           "memory": (0.03e-3, 0.41e-3), "SUPPLY_A": -0.0003, "SUPPLY_B": 0.129, "AVDD": 1.89},
    "sf": {"G_N": 0.1483, "X_N": 0.01476, "G_P": -75.35, "X_P": -3.036e-05, "R_N": 1.491, "R_P": 1.415,
           "memory": (-0.25e-3, 0.17e-3), "SUPPLY_A": -0.0002, "SUPPLY_B": 0.068, "AVDD": 1.71},
    "fs": {"G_N": 0.0910, "X_N": 0.01467, "G_P": 0.1337, "X_P": 0.00973, "R_N": 1.484, "R_P": 1.527,
           "memory": (0.13e-3, 0.17e-3), "SUPPLY_A": -0.0001, "SUPPLY_B": -0.016, "AVDD": 1.71},
}
STEP_MISMATCH = (0.95, 1.05)  # each bank's G, independently
SPLIT_SPREAD = 0.03           # R_N and R_P in units, either way, independently
MEMORY_WIDENING = 0.1e-3      # V, beyond each end of the corner's memory
KICK = (-1.5e-3, 1.5e-3)      # V for a change of 15 units
SUPPLY = (1.71, 1.89)         # AVDD of the factorial's sets
AVDD_NOMINAL = 1.80           # V, where the model's supply terms vanish
CODE_MAX = 15

# Offsets swept at the comparator, as positions on the code scale from the offset that code +15
# nulls to the one that code -15 nulls, interpolated between whole codes. Each set of a corner
# starts a further fraction of a point along, so every bracket's middle is landed on by the
# typical set and the corner's sets together see a grid ten times finer.
POINTS_PER_CODE = 4
OFFSETS = 2 * CODE_MAX * POINTS_PER_CODE + 1


def model_parameters(corner, step_n=1.0, step_p=1.0, split_n=0.0, split_p=0.0, memory=None, kick=0.0,
                     avdd=None):
    """Testbench parameters for one set of a corner: G scaled, R moved and the rest as given."""
    fit = CORNERS[corner]
    low, high = fit["memory"]
    return {"G_N": fit["G_N"] * step_n, "G_P": fit["G_P"] * step_p, "X_N": fit["X_N"], "X_P": fit["X_P"],
            "R_N": fit["R_N"] + split_n, "R_P": fit["R_P"] + split_p,
            "MEMORY": (low + high) / 2.0 if memory is None else memory, "KICK": kick,
            "AVDD_LEVEL": fit["AVDD"] if avdd is None else avdd,
            "SUPPLY_A": fit["SUPPLY_A"], "SUPPLY_B": fit["SUPPLY_B"]}


def parameter_sets(corner):
    """The fitted set of a corner at its own supply, a two-level fractional factorial (2^(7-4)) of
    its variations, and the largest steps at the nominal supply."""
    low, high = CORNERS[corner]["memory"]
    memory = (low - MEMORY_WIDENING, high + MEMORY_WIDENING)
    split = (-SPLIT_SPREAD, SPLIT_SPREAD)
    sets = [model_parameters(corner)]
    for a, b, c in itertools.product((0, 1), repeat=3):
        levels = (a, b, c, a ^ b, a ^ c, b ^ c, a ^ b ^ c)
        sets.append(model_parameters(corner, STEP_MISMATCH[levels[0]], STEP_MISMATCH[levels[1]], split[levels[2]],
                                     split[levels[3]], memory[levels[4]], KICK[levels[5]], SUPPLY[levels[6]]))
    fit = CORNERS[corner]
    sets.append(model_parameters(corner, STEP_MISMATCH[1], STEP_MISMATCH[1],
                                 math.copysign(SPLIT_SPREAD, fit["R_N"] - 1.5),
                                 math.copysign(SPLIT_SPREAD, fit["R_P"] - 1.5),
                                 max(memory, key=abs), KICK[1], AVDD_NOMINAL))
    return sets


def law(parameters):
    """The model's trip law (lahtr.modelfit.Fit) for a parameter set, with no offset of its own."""
    return Fit(0.0, parameters["G_N"], parameters["X_N"], parameters["G_P"], parameters["X_P"], parameters["R_N"],
               parameters["R_P"], parameters["SUPPLY_A"], parameters["SUPPLY_B"], parameters["MEMORY"], 0.0)


def trim_shift(parameters, code):
    """The model's trim shift (V) at a whole code, without its split units, at 1.80 V."""
    return law(parameters).trim(code)


def nulled_offset(parameters, code):
    """The offset (V) that a code nulls as approached from above, with the divided rail at VREF."""
    return -law(parameters).threshold(code, parameters["AVDD_LEVEL"], 0.0)


def offsets(parameters, index, count):
    """The OFFSETS offsets (V) of set index of a corner's count, in code order from -15 up."""
    values = []
    for point in range(OFFSETS):
        position = -CODE_MAX + (point + index / count) / POINTS_PER_CODE
        low = min(math.floor(position), CODE_MAX - 1)
        below, above = nulled_offset(parameters, low), nulled_offset(parameters, low + 1)
        values.append(below + (position - low) * (above - below))
    return values


def offset_table(values):
    """offsets.svh for tb_search: OFFSETS and the constant function offset_at."""
    lines = [f"localparam int OFFSETS = {len(values)};", "",
             "function automatic real offset_at(input int index);", "  case (index)"]
    lines += [f"    {index}: return {value!r};" for index, value in enumerate(values)]
    lines += ["    default: return 0.0 / 0.0;", "  endcase", "endfunction", ""]
    return "\n".join(lines)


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
