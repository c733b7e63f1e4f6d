"""Result lines of the logic testbenches: known good output, and missing or garbled lines that must raise."""

import math

import pytest

from lahtr.logic import (CORNERS, OFFSETS, LogicResultError, failure_lines, nulled_offset, offset_table, offsets,
                         parameter_sets, parse_reset, parse_set, trim_shift)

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


def test_each_bank_has_its_own_law():
    typical = parameter_sets("tt")[0]
    assert trim_shift(typical, 0) == 0.0
    assert trim_shift(typical, 1) * 1e3 == pytest.approx(1.66688, abs=1e-5)
    assert trim_shift(typical, -1) * 1e3 == pytest.approx(-1.73623, abs=1e-5)
    assert trim_shift(typical, 15) * 1e3 == pytest.approx(28.9581, abs=1e-4)
    assert trim_shift(typical, -15) * 1e3 == pytest.approx(-26.8884, abs=1e-4)


def test_the_linear_bank_keeps_its_step():
    linear = parameter_sets("sf")[0]
    steps = [trim_shift(linear, -code) - trim_shift(linear, -code - 1) for code in range(15)]
    assert steps[0] * 1e3 == pytest.approx(2.2876, abs=1e-4)
    assert max(steps) / min(steps) < 1.001


def test_a_nulled_offset_takes_the_supply_and_half_the_memory():
    assert nulled_offset(parameter_sets("tt")[0], 0) * 1e3 == pytest.approx(-0.0475, abs=1e-9)
    assert nulled_offset(parameter_sets("ss")[0], 0) * 1e3 == pytest.approx(-0.189, abs=1e-9)
    ff = parameter_sets("ff")[0]
    assert nulled_offset(ff, 15) * 1e3 == pytest.approx(-(34.05 * (1 + 0.129 * 0.09) - 0.027 + 0.11), abs=2e-3)


def test_the_sets_vary_each_bank_on_its_own():
    fit = CORNERS["ss"]
    typical, *spread, largest = parameter_sets("ss")
    assert len(spread) == 8
    assert (typical["G_N"], typical["G_P"], typical["AVDD_LEVEL"]) == (fit["G_N"], fit["G_P"], 1.71)
    assert typical["MEMORY"] == pytest.approx(0.36e-3)
    pairs = {(round(set_["G_N"] / fit["G_N"], 6), round(set_["G_P"] / fit["G_P"], 6)) for set_ in spread}
    assert pairs == {(0.95, 0.95), (0.95, 1.05), (1.05, 0.95), (1.05, 1.05)}
    for key in ("R_N", "R_P", "MEMORY", "KICK", "AVDD_LEVEL"):
        values = [set_[key] for set_ in spread]
        assert len(set(values)) == 2 and values.count(values[0]) == 4, key
    assert {round(set_["MEMORY"] * 1e3, 9) for set_ in spread} == {0.18, 0.54}
    assert {round(set_["R_N"], 9) for set_ in spread} == {1.516, 1.576}
    assert (largest["G_N"], largest["AVDD_LEVEL"]) == (pytest.approx(fit["G_N"] * 1.05), 1.80)
    assert largest["MEMORY"] == pytest.approx(0.54e-3)


def test_a_corner_not_fitted_raises():
    with pytest.raises(KeyError):
        parameter_sets("nokit")


def test_the_offsets_run_from_code_minus_15_to_plus_15():
    typical = parameter_sets("tt")[0]
    values = offsets(typical, 0, 10)
    assert len(values) == OFFSETS == 121
    assert values[0] == pytest.approx(nulled_offset(typical, -15))
    assert values[60] == pytest.approx(nulled_offset(typical, 0))
    assert values[-1] == pytest.approx(nulled_offset(typical, 15))
    assert values[2] == pytest.approx((nulled_offset(typical, -15) + nulled_offset(typical, -14)) / 2)
    assert values[0] * 1e3 == pytest.approx(26.8409, abs=1e-4)
    assert all(later < earlier for earlier, later in zip(values, values[1:]))


def test_the_sets_of_a_corner_interleave_their_offsets():
    typical = parameter_sets("tt")[0]
    firsts = [offsets(typical, index, 10)[0] for index in range(10)]
    assert all(later < earlier for earlier, later in zip(firsts, firsts[1:]))
    assert firsts[0] - firsts[-1] < firsts[0] - offsets(typical, 0, 10)[1]


def test_the_offset_table_lists_every_offset():
    table = offset_table([-1.5e-3, 2.25e-3])
    assert "localparam int OFFSETS = 2;" in table
    assert "    0: return -0.0015;" in table
    assert "    1: return 0.00225;" in table
