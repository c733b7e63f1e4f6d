"""Figure lines: the exact `name = number` form, and comment lines that hold no figure."""

import io
import math
import re

import pytest

from lahtr.figures import emit, note

FIGURE = re.compile(r"[a-z][a-z0-9_]* = [-+]?\d\.\d{6}e[-+]\d{2}")


def printed(*args, **kwargs):
    stream = io.StringIO()
    emit(*args, stream=stream, **kwargs)
    return stream.getvalue().splitlines()


def test_exact_form_with_seven_digits():
    assert printed("flag_delay_ns", 6.12345678) == ["flag_delay_ns = 6.123457e+00"]
    assert printed("offset_mv", -0.000123456789) == ["offset_mv = -1.234568e-04"]
    assert printed("code", 7) == ["code = 7.000000e+00"]
    assert FIGURE.fullmatch(printed("power_uw", 157.2)[0])


def test_unit_note_is_a_comment_line():
    lines = printed("tau_ns", 1.02, unit_note="ns, fitted = first order")
    assert lines[0] == "tau_ns = 1.020000e+00"
    assert lines[1].startswith("# ") and "=" not in lines[1]


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "1.0x", None, True])
def test_refuses_a_value_that_is_not_a_finite_number(value):
    with pytest.raises(ValueError):
        printed("residual_mv", value)


@pytest.mark.parametrize("name", ["Residual_mv", "1st", "flag-delay", "", "a b", "_x", "mv="])
def test_refuses_a_bad_name(name):
    with pytest.raises(ValueError):
        printed(name, 1.0)


def test_note_never_reads_as_a_figure():
    stream = io.StringIO()
    note("offset_mv = 3.2 at code=4\nresidual_mv = 0.4", stream=stream)
    line = stream.getvalue()
    assert line == "# offset_mv: 3.2 at code:4 residual_mv: 0.4\n"
    assert "=" not in line and line.count("\n") == 1


def test_standard_output_by_default(capsys):
    emit("step_mv", 1.8)
    note("mean over -15..+15")
    assert capsys.readouterr().out == "step_mv = 1.800000e+00\n# mean over -15..+15\n"
