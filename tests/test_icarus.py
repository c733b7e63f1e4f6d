import pytest

from lahtr import icarus
from lahtr.icarus import IcarusError


def test_trips_read_in_any_order():
    lines = ["trip 1 9.405262821e-01", "trip 0 9.350999928e-01", "done"]
    assert icarus.trips(lines, 2) == {0: 0.9350999928, 1: 0.9405262821}


def test_trips_missing_garbled_or_errors_fail():
    with pytest.raises(IcarusError):
        icarus.trips(["trip 0 0.935", "done"], 2)
    with pytest.raises(IcarusError):
        icarus.trips(["trip 0 0.935", "trip 1 abc", "done"], 2)
    with pytest.raises(IcarusError):
        icarus.trips(["trip 0 0.935", "trip 1 0.936"], 2)  # stopped early
    with pytest.raises(IcarusError):
        icarus.trips(["error: case 1 not bracketed", "trip 0 0.935", "done"], 1)
    with pytest.raises(IcarusError):
        icarus.trips(["trip 0 0.935", "trip 0 0.936", "done"], 1)


def test_searches_and_words():
    found = icarus.searches(["cal -2.5e-02 13 5.0e-04", "cal 2.5e-02 29 -1.2e-06", "done"])
    assert found == [(-0.025, 13, 5e-4), (0.025, 29, -1.2e-06)]
    assert icarus.word_code(29) == -13 and icarus.word_code(13) == 13 and icarus.word_code(16) == 0
    with pytest.raises(IcarusError):
        icarus.searches(["done"])
    with pytest.raises(IcarusError):
        icarus.searches(["cal 0.0 40 0.0", "done"])


def test_state_pins():
    assert icarus.state_pins(0) == 0
    assert icarus.state_pins(-1) == (16 | 1) << 2
    assert icarus.state_pins((3, "n")) == (3 << 2) | 1
    assert icarus.state_pins((-6, "p")) == ((16 | 6) << 2) | 2
    with pytest.raises(ValueError):
        icarus.state_pins((3, "x"))
