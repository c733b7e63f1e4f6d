"""The bench fixture's trim word and time plan."""

import pytest

from lahtr.fixture import CODE_AFTER, PERIOD, bits, position, rise_time, trim_pwl


@pytest.mark.parametrize("code, word", [(0, [0, 0, 0, 0, 0]), (5, [0, 0, 1, 0, 1]), (-5, [1, 0, 1, 0, 1]),
                                        (15, [0, 1, 1, 1, 1]), (-15, [1, 1, 1, 1, 1]), (8, [0, 1, 0, 0, 0]), (-1, [1, 0, 0, 0, 1])])
def test_sign_magnitude(code, word):
    assert bits(code) == word + [0, 0]


@pytest.mark.parametrize("state, word", [((3, "n"), [0, 0, 0, 1, 1, 0, 1]), ((-1, "n"), [1, 0, 0, 0, 1, 0, 1]),
                                         ((1, "p"), [0, 0, 0, 0, 1, 1, 0]), ((-6, "p"), [1, 0, 1, 1, 0, 1, 0]),
                                         ((0, "n"), [0, 0, 0, 0, 0, 0, 1]), ((-15, "p"), [1, 1, 1, 1, 1, 1, 0])])
def test_a_split_state_sets_its_split_pin(state, word):
    assert bits(state) == word


@pytest.mark.parametrize("state, place", [(0, 0), (-7, -7), ((3, "n"), 4.5), ((-1, "n"), 0.5), ((1, "p"), -0.5),
                                          ((-4, "p"), -5.5), ((15, "n"), 16.5)])
def test_a_state_position_counts_the_split_unit_as_one_and_a_half_codes(state, place):
    assert position(state) == place


@pytest.mark.parametrize("code", [16, -16, 1.5, "3", True, (3, "x"), (16, "n"), (-16, "p"), (3,), [3, "n"], (3, "N"), (2.0, "p")])
def test_codes_out_of_range_fail(code):
    with pytest.raises(ValueError):
        bits(code)
    with pytest.raises(ValueError):
        position(code)


def test_a_split_pin_changes_only_where_the_state_moves_it():
    assert trim_pwl([(3, "n"), (3, "n"), 3], 6, 1.8)[0] == (0.0, 1.8)
    assert [volts for _, volts in trim_pwl([(3, "n"), (3, "n"), 3], 6, 1.8)] == [1.8, 1.8, 0.0]
    assert trim_pwl([(3, "n"), 3, 4], 5, 1.8) == [(0.0, 0.0)]  # SPLITP never set


def test_a_code_is_on_the_pins_before_the_falling_edge_ahead_of_its_decision():
    points = trim_pwl([-1, 2], 3, 1.8)  # TRIM1: 0 for -1 (magnitude 0001), 1 for +2 (0010)
    assert points[0] == (0.0, 0.0)
    start = rise_time(1) + CODE_AFTER
    assert points[1] == (start, 0.0)
    assert points[2][1] == 1.8
    falling = rise_time(2) - PERIOD / 2  # the falling edge that registers decision 2's code
    assert rise_time(1) < points[2][0] < falling - 1e-9
    assert trim_pwl([-1, 2], 0, 1.8)[2][1] == 0.0  # TRIM4 (sign) falls to 0 for +2
    assert trim_pwl([-1, 2], 0, 1.8)[0][1] == 1.8


class FakeRecord:
    def __init__(self, flag_levels):
        import numpy as np
        self.time = np.linspace(0, 11e-9, 11001)
        clk = np.zeros_like(self.time)
        for rise in (2.5e-9, 6.5e-9):
            clk += np.clip((self.time - rise + 25e-12) / 50e-12, 0, 1) - np.clip((self.time - rise - 1.975e-9) / 50e-12, 0, 1)
        self.nodes = {"v(clk)": 1.8 * clk, "v(flag)": np.interp(self.time, [0, 6.0e-9, 6.1e-9, 11e-9], flag_levels)}

    def __getitem__(self, name):
        return self.nodes[name]


def test_an_undecided_flag_fails_unless_it_is_a_pre_decision():
    from lahtr.fixture import Fixture
    fixture = Fixture.__new__(Fixture)  # no session: only flags() is under test
    fixture.avdd = 1.8
    record = FakeRecord([0.9, 0.9, 1.8, 1.8])  # undecided at the first read (6.0 ns), high at the second (10.0 ns)
    with pytest.raises(ValueError):
        fixture.flags(record, 2)
    assert fixture.flags(record, 2, unsure=(1,)) == [None, 1]
    with pytest.raises(ValueError):
        fixture.flags(FakeRecord([0.0, 0.0, 0.9, 0.9]), 2, unsure=(1,))  # the test decision undecided: an error


def test_the_rail_changes_after_each_decision_edge():
    from lahtr.fixture import RAIL_EDGE, rail_pwl
    points = rail_pwl([1.70, 1.71, 1.69])
    assert points[0] == (0.0, 1.70)
    start = rise_time(1) + CODE_AFTER
    assert points[1:3] == [(start, 1.70), (start + RAIL_EDGE, 1.71)]
    assert points[3][0] == rise_time(2) + CODE_AFTER and points[4][1] == 1.69
    assert rise_time(1) < points[2][0] < rise_time(2) - 3e-9  # settled long before the next decision


def test_the_margin_is_outn_minus_outp_from_the_decision_edge():
    import numpy as np
    from lahtr.fixture import Fixture, MARGIN_STEP, WINDOW
    fixture = Fixture.__new__(Fixture)
    fixture.avdd = 1.8
    record = FakeRecord([0.0, 0.0, 1.8, 1.8])
    ramp = np.clip((record.time - 6.6e-9) / 0.5e-9, 0, 1)
    record.nodes["v(xdut.outn)"] = 1.8 * ramp  # OUTN wins: a flag, positive
    record.nodes["v(xdut.outp)"] = np.zeros_like(record.time)
    trace = fixture.margin(record, 2)
    assert len(trace) == round(WINDOW / MARGIN_STEP) + 1
    assert trace[0] == pytest.approx(0.0, abs=1e-9) and trace[-1] == pytest.approx(1.8)
    record.nodes["v(xdut.outn)"], record.nodes["v(xdut.outp)"] = record.nodes["v(xdut.outp)"], record.nodes["v(xdut.outn)"]
    assert fixture.margin(record, 2)[-1] == pytest.approx(-1.8)  # OUTP wins: negative
    with pytest.raises(ValueError):
        fixture.margin(record, 3)  # no third edge


def test_a_netlist_that_defines_the_core_is_recognised(tmp_path):
    from lahtr.fixture import defines
    drawn = tmp_path / "cells.spice"
    drawn.write_text("* extracted\n.SUBCKT core INP INN\n.ends\n.subckt divider A B\n.ends\n")
    assert defines(drawn, "core") and defines(drawn, "divider") and not defines(drawn, "latch")
    with pytest.raises(OSError):
        defines(tmp_path / "missing.spice", "core")
@pytest.mark.parametrize("netlist_text, included", [
    (".subckt divider VSENSE VOUT AVSS\n.ends divider\n", True),
    ("* core, extracted\n.subckt core INP INN CLK_I CLKB_I BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 SP SN OUTP OUTN AVDD AVSS\n.ends core\n", False),
    (".SUBCKT CORE INP INN\n.ENDS\n", False),
    (".subckt core_test A B\n.ends\n", True),
])
def test_core_spice_is_included_only_when_the_netlist_has_no_core(tmp_path, netlist_text, included):
    from lahtr.fixture import Fixture
    fixture = Fixture.__new__(Fixture)  # no session: only the deck's text is under test
    fixture.avdd, fixture.codes, fixture.probes = 1.8, [0], Fixture.SAVED
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    deck = fixture._deck(tmp_path / "header.spice", netlist, tmp_path, None, 1.7, 0.935)
    assert (str(tmp_path / "circuits" / "core.spice") in deck) == included
    assert str(tmp_path / "circuits" / "lahtr.spice") in deck


def test_a_held_code_or_level_is_one_point_so_that_long_runs_stay_short_commands():
    from lahtr.fixture import pwl_text, rail_pwl
    assert trim_pwl([15] * 22, 1, 1.8) == [(0.0, 1.8)]
    assert rail_pwl([1.7] * 22) == [(0.0, 1.7)]
    sides = [1] * 6 + [-1, 1] * 5 + [-1] * 6  # the ripple bench's longest pattern
    assert len(pwl_text(rail_pwl([1.7 + 0.01 * side for side in sides]))) < 900
