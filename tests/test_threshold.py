"""Threshold search on the detector, against a model detector with a known trim law and memory."""

import math

import pytest

from lahtr.search import SearchError
from lahtr.threshold import Detector, predicted


class ModelFixture:
    """Decides like a comparator: flag 1 below thr(code) (+ memory after a decision of 1). Levels in V, comparator-referred."""

    def __init__(self, thr0=0.9352, step=1.7e-3, memory=0.0, drift=0.0):
        self.thr0, self.step, self.memory, self.drift = thr0, step, memory, drift
        self.codes, self.level, self.runs = [0], 0.0, 0

    def set_codes(self, codes):
        self.codes = list(codes)

    def rail(self, volts):
        self.level = volts * 0.55

    def run(self, decisions, step="50p"):
        self.runs += 1
        return decisions

    def flags(self, record, decisions, unsure=()):
        found, previous = [], 0
        for code in self.codes[:decisions]:
            threshold = self.thr0 + self.step * code + self.drift * self.runs + (self.memory if previous else 0.0)
            previous = int(self.level < threshold)
            found.append(previous)
        return found


@pytest.mark.parametrize("memory", [0.3e-3, -0.3e-3])
def test_both_approaches_and_the_memory_sign(memory):
    detector = Detector(ModelFixture(memory=memory))
    found = detector.threshold(0, 0.915, 0.955, both=True, widen=0.02)
    assert found.above == pytest.approx(0.9352, abs=0.03e-3)
    assert found.below == pytest.approx(0.9352 + memory, abs=0.03e-3)
    assert found.unforced == 0
    assert detector.transients == found.evaluations <= 24


@pytest.mark.parametrize("code", [5, -5, 15, -15])
def test_a_threshold_at_a_code_follows_the_sign_convention(code):
    detector = Detector(ModelFixture())
    found = detector.threshold(code, 0.9352 + code * 1.7e-3 - 1e-3, 0.9352 + code * 1.7e-3 + 1e-3)
    assert found.above == pytest.approx(0.9352 + code * 1.7e-3, abs=0.03e-3)


def test_a_threshold_that_moves_fails_the_repeat_check():
    model = ModelFixture()
    detector = Detector(model)
    found = detector.threshold(0, 0.915, 0.955)
    detector.check_repeat(found, 0)  # the same circuit: passes
    model.thr0 += 0.2e-3
    with pytest.raises(SearchError):
        detector.check_repeat(found, 0)


def test_the_count_limit_fails():
    with pytest.raises(SearchError):
        Detector(ModelFixture()).threshold(0, 0.915, 0.955, max_evals=5)


def test_the_removal_law_seed():
    assert predicted(1, 1.6e-3) == pytest.approx(1.6e-3)
    assert predicted(-1, 1.6e-3) == pytest.approx(-1.6e-3)
    assert predicted(0, 1.6e-3) == 0.0
    # steps grow with the code: code 15 of a span of 51 gives ln(51/36)/ln(51/50) first steps
    assert predicted(15, 1.6e-3) == pytest.approx(1.6e-3 * math.log(51 / 36) / math.log(51 / 50))
    assert predicted(15, 1.6e-3) > 15 * 1.6e-3
