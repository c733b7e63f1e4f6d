import math

import numpy as np
import pytest

from lahtr.fixture import MARGIN_STEP, WINDOW, position
from lahtr.search import SearchError
from lahtr.threshold import Detector, predicted

GRID = np.arange(0.0, WINDOW + MARGIN_STEP / 2, MARGIN_STEP)


class ModelFixture:
    """Decides like the detector: a flag below thr(code), plus memory after a flag; comparator-referred volts."""

    avdd = 1.8

    def __init__(self, thr0=0.9352, step=1.7e-3, memory=0.0):
        self.thr0, self.step, self.memory = thr0, step, memory
        self.codes, self.level, self.runs = [0], 0.0, 0

    def set_codes(self, codes):
        self.codes = list(codes)

    def rail(self, volts):
        self.level = volts * 0.55

    def run(self, decisions, step="50p", tail=0.0):
        self.runs += 1
        margins, previous = [], 0
        for code in self.codes[:decisions]:
            distance = self.thr0 + self.step * position(code) + (self.memory if previous else 0.0) - self.level
            margins.append(1.8 * np.tanh(1e-4 * np.exp(GRID / 100e-12) * distance / 1e-3))
            previous = int(distance > 0)
        return margins

    def margin(self, record, decision):
        return record[decision - 1]

    def flags(self, record, decisions, unsure=(), after=0.0):
        return [int(trace[-1] > 0) for trace in record[:decisions]]


@pytest.mark.parametrize("memory", [0.3e-3, -0.3e-3])
def test_both_approaches_and_the_memory_sign(memory):
    detector = Detector(ModelFixture(memory=memory))
    found = detector.threshold(0, 0.935, 6e-3, both=True)
    assert found.above == pytest.approx(0.9352, abs=0.01e-3)
    assert found.below == pytest.approx(0.9352 + memory, abs=0.01e-3)
    assert found.unforced == 0
    assert detector.transients == found.evaluations <= 10


@pytest.mark.parametrize("code", [5, -5, 15, -15])
def test_a_threshold_at_a_code_follows_the_sign_convention(code):
    detector = Detector(ModelFixture())
    found = detector.threshold(code, 0.9352 + code * 1.7e-3 - 0.3e-3, 1e-3)
    assert found.above == pytest.approx(0.9352 + code * 1.7e-3, abs=0.01e-3)


@pytest.mark.parametrize("state, above, below", [
    ((3, "n"), [3, (3, "n")], [6, (3, "n")]),  # position 4.5
    ((-1, "n"), [-1, (-1, "n")], [2, (-1, "n")]),  # 0.5
    ((1, "p"), [-2, (1, "p")], [1, (1, "p")]),  # -0.5
    ((-4, "p"), [-7, (-4, "p")], [-4, (-4, "p")]),  # -5.5
    ((14, "n"), [14, (14, "n")], [15, (14, "n")]),  # 15.5: no code two above
    ((-15, "p"), [-15, (-15, "p")], [-15, (-15, "p")]),  # -16.5: no code below, the one above clamped to -15
    (4, [3, 4], [5, 4]),
    (-15, [-15, -15], [-14, -15]),
])
def test_the_pre_decision_of_a_split_state_is_a_plain_code_beyond_it(state, above, below):
    detector = Detector(ModelFixture())
    assert detector.plan(state, "above") == above
    assert detector.plan(state, "below") == below


@pytest.mark.parametrize("state", [(3, "x"), (16, "n"), (3,), (3, "n", 1), ("3", "p"), (1.5, "p")])
def test_a_bad_state_has_no_plan(state):
    with pytest.raises(ValueError):
        Detector(ModelFixture()).plan(state, "above")


@pytest.mark.parametrize("state, place", [((3, "n"), 4.5), ((-1, "n"), 0.5), ((1, "p"), -0.5), ((-3, "p"), -4.5)])
def test_a_split_state_is_found_half_way_between_codes(state, place):
    detector = Detector(ModelFixture())
    found = detector.threshold(state, 0.9352 + place * 1.7e-3 - 0.3e-3, 1e-3, both=True)
    assert found.above == pytest.approx(0.9352 + place * 1.7e-3, abs=0.01e-3)
    assert found.below == pytest.approx(found.above, abs=0.01e-3)
    assert found.unforced == 0 and found.code == state


def test_a_threshold_that_moves_fails_the_repeat_check():
    model = ModelFixture()
    detector = Detector(model)
    found = detector.threshold(0, 0.935, 6e-3)
    detector.check_repeat(found)  # the same circuit: passes
    model.thr0 += 0.02e-3
    with pytest.raises(SearchError):
        detector.check_repeat(found)


def test_the_count_limit_fails():
    with pytest.raises(SearchError):
        Detector(ModelFixture()).threshold(0, 0.935, 6e-3, max_probes=3)


def test_a_flag_that_disagrees_with_the_latch_fails():
    model = ModelFixture()
    model.flags = lambda record, decisions, unsure=(), after=0.0: [1 - int(trace[-1] > 0) for trace in record[:decisions]]
    with pytest.raises(SearchError):
        Detector(model).threshold(0, 0.935, 6e-3)


def test_the_removal_law_seed():
    assert predicted(1, 1.6e-3) == pytest.approx(1.6e-3)
    assert predicted(-1, 1.6e-3) == pytest.approx(-1.6e-3)
    assert predicted(0, 1.6e-3) == 0.0
    # steps grow with the code: code 15 of a span of 51 gives ln(51/36)/ln(51/50) first steps
    assert predicted(15, 1.6e-3) == pytest.approx(1.6e-3 * math.log(51 / 36) / math.log(51 / 50))
    assert predicted(15, 1.6e-3) > 15 * 1.6e-3
