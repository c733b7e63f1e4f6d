import math

import numpy as np
import pytest

from lahtr import mismatch
from lahtr.mismatch import Device, Draws, Group, MismatchError, Predictor
from lahtr.search import SearchError
from lahtr.threshold import Detector

NFET = "msky130_fd_pr__nfet_01v8"
LISTING = [
    "* lahtr bench fixture (written by lahtr/fixture.py)",
    "8096 : vavdd avdd 0 dc 1.8",
    f"2397 : m.xclkdrv.x0.{NFET} clk xclkdrv.a_27_47# 0 0 xclkdrv.x0:nshort_model l= 1.5e-01 w= 6.5e-01",
    f"2397 : m.xdut.xcore.xfs.xm1.{NFET} xdut.xcore.dip xdut.inp xdut.xcore.xfs.cs 0 xdut.xcore.xfs.xm1:nshort_model l= 4.3e-01",
    f"2397 : m.xdut.xcore.xfs.xm2.{NFET} xdut.xcore.din xdut.inn xdut.xcore.xfs.cs 0 xdut.xcore.xfs.xm2:nshort_model l= 4.3e-01",
    f"2397 : m.xdut.xcore.xl.xmn1.{NFET} xdut.outp xdut.outn 0 0 xdut.xcore.xl.xmn1:nshort_model l= 1.5e-01",
    "2559 : .model xclkdrv.x0:nshort_model.40 nmos level=54",
    "1200 : r.xdut.xdiv.xrt1.rhead vsense xdut.xdiv.xrt1.rb xdut.xdiv.xrt1:rhead_model w= 1.0 l= 1",
    "1200 : r.xdut.xdiv.xrt1.rbody xdut.xdiv.xrt1.rb xdut.xdiv.nt1 xdut.xdiv.xrt1:rbody_model w= 0.85 l= 12.167",
    "1300 : c.xdut.xdiv.xcf.c1 xdut.inp 0 c= 8e-15",
    "2600 : m.xdut.xtd.xr4.x12.msky130_fd_pr__special_nfet_01v8 a b 0 0 xdut.xtd.xr4.x12:sky130_fd_pr__special_nfet_01v8__model l= 1.5e-01",
]


def test_the_listing_gives_devices_paths_and_kinds():
    devices = mismatch.listed_devices(LISTING)
    assert [device.path for device in devices] == ["", "xcore.xfs.xm1", "xcore.xfs.xm2", "xcore.xl.xmn1", "xdiv.xrt1",
                                                   "xdiv.xrt1", "xdiv.xcf", "xtd.xr4.x12"]
    assert [device.parameter for device in devices][-4:] == ["resistance", "resistance", "capacitance", "delvto"]
    assert [device.transferable for device in devices] == [True] * 7 + [False]


def test_a_listing_without_a_mos_fails():
    with pytest.raises(MismatchError):
        mismatch.listed_devices(["* a title", "8096 : vavdd avdd 0 dc 1.8", "garbled"])


def test_groups_match_by_path_not_by_name():
    devices = mismatch.listed_devices(LISTING)
    pair = next(group for group in mismatch.GROUPS if group.name == "input_pair")
    neutralisation = next(group for group in mismatch.GROUPS if group.name == "neutralisation")
    latch = next(group for group in mismatch.GROUPS if group.name == "latch_nmos")
    assert [device.path for device in mismatch.members(pair, devices)] == ["xcore.xfs.xm1", "xcore.xfs.xm2"]
    assert mismatch.members(neutralisation, devices) == []  # the latch's XMN1 is not the first stage's
    assert [device.path for device in mismatch.members(latch, devices)] == ["xcore.xl.xmn1"]
    periphery = next(group for group in mismatch.GROUPS if group.name == "periphery")
    assert mismatch.members(periphery, devices) == []  # a kit device drawn in its model card is never applied


def test_prints_are_read_and_a_missing_or_garbled_one_fails():
    names = ["m.a.b", "r.c.d"]
    lines = ["@m.a.b[delvto] = 2.0585586638e-03", "@r.c.d[resistance] = 4.6843291574e+03"]
    assert mismatch.parse_prints(lines, names, lambda name: "x") == {"m.a.b": 2.0585586638e-03, "r.c.d": 4684.3291574}
    with pytest.raises(MismatchError):
        mismatch.parse_prints(lines[:1], names, lambda name: "x")
    with pytest.raises(MismatchError):
        mismatch.parse_prints([lines[0], "@r.c.d[resistance] = abc"], names, lambda name: "x")
    with pytest.raises(MismatchError):
        mismatch.parse_prints([lines[0], "@r.c.d[resistance] = nan"], names, lambda name: "x")


def test_draws_are_the_devices_that_moved():
    devices = [Device("m.xdut.a.m", "n"), Device("m.xdut.b.m", "n"), Device("r.xdut.c.r", "")]
    nominal = {"m.xdut.a.m": 0.0, "m.xdut.b.m": -0.014, "r.xdut.c.r": 4657.0}
    sample = {"m.xdut.a.m": 2e-3, "m.xdut.b.m": -0.014, "r.xdut.c.r": 4684.0}
    draws = mismatch.compare(3, devices, nominal, sample)
    assert draws.sample == {"m.xdut.a.m": 2e-3, "r.xdut.c.r": 4684.0}
    assert draws.deviation("r.xdut.c.r") == pytest.approx(27.0)
    with pytest.raises(MismatchError):
        mismatch.compare(3, devices, nominal, {"m.xdut.a.m": 0.0})
    with pytest.raises(MismatchError):
        mismatch.compare(3, devices, nominal, dict(nominal))  # a sample with no draw: mismatch is off


def test_features_sum_per_pattern_and_kind():
    devices = [Device("m.xdut.p.x1.m", "n"), Device("m.xdut.p.x2.m", "n"), Device("r.xdut.q.x3.rbody", "")]
    group = Group("test", ("p.x1", "p.x2", "q.*"))
    draws = Draws(1, {"m.xdut.p.x1.m": 0.0, "m.xdut.p.x2.m": 0.0, "r.xdut.q.x3.rbody": 1000.0},
                  {"m.xdut.p.x1.m": 3e-3, "m.xdut.p.x2.m": -1e-3, "r.xdut.q.x3.rbody": 1010.0}, [])
    row = mismatch.features(group, devices, draws)
    assert list(row) == pytest.approx([3e-3, 0, 0, -1e-3, 0, 0, 0, 0.01, 0])


def test_the_predictor_learns_a_linear_law_with_its_sign():
    predictor = Predictor(prior=5e-3, least=0.1e-3)
    assert predictor.predict([1e-3, 0]) == (0.0, 5e-3)
    draws = [(2e-3, -1e-3), (-3e-3, 1e-3), (1e-3, 2e-3), (4e-3, -2e-3), (-1e-3, -1e-3)]
    for first, second in draws:
        predictor.add([first, second], first - second)  # offset = delvto(XM1) - delvto(XM2)
    centre, half = predictor.predict([3e-3, 1e-3])
    assert centre == pytest.approx(2e-3, abs=1e-9)
    assert half == pytest.approx(0.1e-3)


def test_sigma_ranking_and_rss():
    assert mismatch.sigma([1e-3, -1e-3]) == pytest.approx(math.sqrt(2) * 1e-3)
    assert mismatch.sigma([2e-3, 4e-3, 6e-3]) == pytest.approx(2e-3)
    with pytest.raises(MismatchError):
        mismatch.sigma([1e-3])
    with pytest.raises(MismatchError):
        mismatch.sigma([1e-3, float("nan")])
    assert mismatch.ranked({"a": 1.0, "b": 2.0}) == [("b", 2.0), ("a", 1.0)]
    assert mismatch.ranked({"b": 2.0, "a": 1.0}) == [("b", 2.0), ("a", 1.0)]
    assert mismatch.rss([3.0, 4.0]) == pytest.approx(5.0)


def test_budget_lines_sum_their_groups():
    lines = {line: (budget, measured) for line, budget, measured in
             mismatch.budget_lines({"latch_pmos": 3e-3, "release": 4e-3, "input_pair": 2e-3})}
    assert lines["latch referred"] == (1.5e-3, pytest.approx(5e-3))
    assert lines["input pair"] == (3.2e-3, pytest.approx(2e-3))
    assert lines["trim units"] == (0.3e-3, None)


def test_the_method_check_takes_the_difference_with_its_sign():
    difference, met = mismatch.consistency(0.93770, 0.93765)
    assert difference == pytest.approx(0.05e-3) and met
    difference, met = mismatch.consistency(0.93750, 0.93770)
    assert difference == pytest.approx(-0.2e-3) and not met
    with pytest.raises(MismatchError):
        mismatch.consistency(None, 0.935)


class ModelSession:
    """Holds instance values set by alter commands, as ngspice would."""

    def __init__(self, values):
        self.values = dict(values)
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        target, value = text.removeprefix("alter @").split(" = ")
        self.values[target.split("[")[0]] = float(value)
        return []


class ModelFixture:
    """A detector whose threshold (V, comparator-referred) moves by +1 x XM1's delvto and -1 x XM2's."""

    avdd = 1.8

    def __init__(self, session, base):
        self.session, self.base, self.level = session, base, 0.0

    def set_codes(self, codes):
        self.codes = codes

    def rail(self, volts):
        self.level = volts * 0.55

    def run(self, decisions, step="50p", tail=0.0):
        values = self.session.values
        threshold = self.base + values[f"m.xdut.xcore.xfs.xm1.{NFET}"] - values[f"m.xdut.xcore.xfs.xm2.{NFET}"]
        grid = np.arange(0.0, 1.3e-9, 2e-12)
        return [1.8 * np.tanh(1e-4 * np.exp(grid / 100e-12) * (threshold - self.level) / 1e-3)] * decisions

    def margin(self, record, decision):
        return record[decision - 1]

    def flags(self, record, decisions, unsure=(), after=0.0):
        return [int(trace[-1] > 0) for trace in record[:decisions]]


def test_a_group_offset_is_its_draws_alone_and_the_devices_are_set_back():
    devices = mismatch.listed_devices(LISTING)
    one, two = f"m.xdut.xcore.xfs.xm1.{NFET}", f"m.xdut.xcore.xfs.xm2.{NFET}"
    nominal = {device.name: 0.0 for device in devices}
    session = ModelSession(nominal)
    detector = Detector(ModelFixture(session, 0.9351))
    draws = Draws(1, {one: 0.0, two: 0.0}, {one: 3e-3, two: -1e-3}, [])
    assert mismatch.offset(session, detector, devices, draws, [one, two], 0.9351, 0.0, 2e-3) == pytest.approx(4e-3, abs=0.03e-3)
    assert session.values[one] == 0.0 and session.values[two] == 0.0
    assert mismatch.offset(session, detector, devices, draws, [two], 0.9351, 0.0, 2e-3) == pytest.approx(1e-3, abs=0.03e-3)
    with pytest.raises(MismatchError):
        mismatch.offset(session, detector, devices, draws, ["m.xdut.nosuch.m"], 0.9351, 0.0, 2e-3)


def test_a_failed_search_still_sets_the_devices_back():
    devices = mismatch.listed_devices(LISTING)
    one = f"m.xdut.xcore.xfs.xm1.{NFET}"
    session = ModelSession({device.name: 0.0 for device in devices})
    detector = Detector(ModelFixture(session, 0.9351))
    draws = Draws(1, {one: 0.0}, {one: 0.5}, [])  # half a volt: far outside any widening within the count
    with pytest.raises(SearchError):
        mismatch.offset(session, detector, devices, draws, [one], 0.9351, 0.0, 0.2e-3)
    assert session.values[one] == 0.0
