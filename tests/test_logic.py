"""Result lines of the logic testbenches: known good output, and missing or garbled lines that must raise."""

import math

import pytest

from lahtr.logic import (OFFSET_FIRST, OFFSET_STEP, OFFSETS, LogicResultError, failure_lines, parameter_sets,
                         parse_reset, parse_set, sweep_start)

SWEEP = """\
FAIL offset_mv=2.00 t=90.0 ns: residual 1.550 mV at code 0
logic_set cases=209 failures=14 worst_residual_mv=1.616413 searches_beyond_range=3
benches/logic/tb_search.sv:260: $finish called at 183000 (1ps)
"""

RESET = """\
UNKNOWN t=11.2 ns reset asserted, no edge yet: CAL_CODE
logic_reset checks=14 unknowns=1 failures=0
"""


def test_a_sweep_line_is_read():
    result = parse_set(SWEEP)
    assert (result.cases, result.failures, result.beyond_range) == (209, 14, 3)
    assert result.worst_residual_mv == pytest.approx(1.616413)


def test_a_reset_line_is_read():
    result = parse_reset(RESET)
    assert (result.checks, result.unknowns, result.failures) == (14, 1, 0)


def test_failure_lines_are_kept_in_order():
    assert failure_lines(SWEEP + RESET) == [
        "FAIL offset_mv=2.00 t=90.0 ns: residual 1.550 mV at code 0",
        "UNKNOWN t=11.2 ns reset asserted, no edge yet: CAL_CODE",
    ]
    assert failure_lines(SWEEP, most=0) == []


@pytest.mark.parametrize("text", [
    "",
    "benches/logic/tb_search.sv:260: $finish called at 183000 (1ps)\n",
    SWEEP + SWEEP,  # two results in one output
    SWEEP.replace("failures=14", "failures=x"),
    SWEEP.replace("failures=14 ", ""),
    SWEEP.replace("1.616413", "nan"),
    SWEEP.replace("1.616413", "-1.6"),
    SWEEP.replace("cases=209", "cases=0"),
    SWEEP.replace("searches_beyond_range=3", "searches_beyond_range=3 extra"),
])
def test_a_missing_or_garbled_sweep_line_raises(text):
    with pytest.raises(LogicResultError):
        parse_set(text)


@pytest.mark.parametrize("text", [
    "",
    RESET + RESET,
    RESET.replace("unknowns=1", "unknowns="),
    RESET.replace("checks=14", "checks=0"),
    RESET.replace("logic_reset checks", "logic_reset  checks"),
])
def test_a_missing_or_garbled_reset_line_raises(text):
    with pytest.raises(LogicResultError):
        parse_reset(text)


def first_step(parameters, side="N"):
    return parameters[f"G_{side}"] * math.log(1.0 / (1.0 - parameters[f"X_{side}"]))


def test_each_set_has_its_first_step_exactly():
    typical, *spread = parameter_sets("tt")
    assert first_step(typical) == pytest.approx(1.70e-3, rel=1e-12)
    assert first_step(typical, "P") == pytest.approx(1.70e-3, rel=1e-12)
    steps = sorted({round(first_step(parameters) * 1e6, 3) for parameters in spread})
    assert steps == pytest.approx([1445.0, 1955.0])
    assert first_step(parameter_sets("sf")[0]) > first_step(parameter_sets("fs")[0])


def test_the_factorial_takes_each_level_equally_often():
    spread = parameter_sets("ss")[1:]
    assert len(spread) == 8
    for key in ("X_N", "R_N", "R_P", "MEMORY", "KICK", "AVDD_LEVEL"):
        values = [parameters[key] for parameters in spread]
        assert len(set(values)) == 2 and values.count(values[0]) == 4, key
    assert {parameters["MEMORY"] for parameters in spread} == {-0.45e-3, 0.45e-3}


def test_the_sets_of_a_corner_interleave_their_sweeps():
    starts = [sweep_start(index, 9) for index in range(9)]
    assert starts[0] == pytest.approx(-26.0e-3)
    assert all(later > earlier for earlier, later in zip(starts, starts[1:]))
    assert starts[-1] - starts[0] < OFFSET_STEP
    assert OFFSET_FIRST + (OFFSETS - 1) * OFFSET_STEP >= 26.0e-3 - 1e-12
