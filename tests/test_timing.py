"""Edge timing of a decision, on synthetic waveforms with known answers."""

import numpy as np
import pytest

from lahtr.timing import clock_to_valid, dip, leads
from lahtr.wave import WaveError

VDD = 1.8
T = np.linspace(0, 12e-9, 12001)  # 1 ps grid


def ramp(t, start, width, low, high):
    """A straight edge from low to high, starting at start (s), taking width (s)."""
    return low + (high - low) * np.clip((t - start) / width, 0, 1)


def clock():
    """Rising edges (at vdd/2) at 2.5 and 6.5 ns, 50 ps wide; falling at 4.5 ns."""
    up1, down, up2 = ramp(T, 2.475e-9, 50e-12, 0, VDD), ramp(T, 4.475e-9, 50e-12, 0, VDD), ramp(T, 6.475e-9, 50e-12, 0, VDD)
    return up1 - down + up2


def test_clock_to_valid_rising_and_falling():
    rise = ramp(T, 6.5e-9 + 0.7e-9, 0.2e-9, 0, VDD)  # 90% point 0.88 ns after the second edge
    assert clock_to_valid(T, clock(), rise, VDD, 2, True) == pytest.approx(0.88e-9, abs=2e-12)
    fall = ramp(T, 6.5e-9 + 0.6e-9, 0.2e-9, VDD, 0)  # 10% point at 0.78 ns
    assert clock_to_valid(T, clock(), fall, VDD, 2, False) == pytest.approx(0.78e-9, abs=2e-12)
    with pytest.raises(WaveError):  # a rising flag read as a falling one: no such edge
        clock_to_valid(T, clock(), rise, VDD, 2, False)


def test_clock_to_valid_fails_without_a_flag_edge_or_clock_edge():
    with pytest.raises(WaveError):
        clock_to_valid(T, clock(), np.zeros_like(T), VDD, 2, True)
    with pytest.raises(WaveError):
        clock_to_valid(T, clock(), np.zeros_like(T), VDD, 3, True)  # only two rising edges
    with pytest.raises(WaveError):
        clock_to_valid(T[:10], clock(), np.zeros_like(T), VDD, 2, True)  # garbled: lengths differ


def test_dip_is_the_fall_from_before_the_edge():
    node = 0.95 - 0.150 * np.exp(-np.clip(T - 6.6e-9, 0, None) / 0.3e-9) * (T > 6.6e-9)
    assert dip(T, clock(), node, VDD, 2) == pytest.approx(0.150, abs=1e-3)
    assert dip(T, clock(), -node, VDD, 2) == pytest.approx(0.0, abs=1e-9)  # a rise is no dip


def test_leads_sign_follows_the_expected_decision():
    din = ramp(T, 2.6e-9, 0.4e-9, VDD, 0) + ramp(T, 6.6e-9, 0.4e-9, 0, VDD) * 0
    dip_node = ramp(T, 2.65e-9, 0.4e-9, VDD, 0)  # DIN falls 50 ps before DIP
    found = leads(T, clock(), din, dip_node, VDD, [1])
    assert found[0] == pytest.approx(50e-12, abs=2e-12)
    assert leads(T, clock(), din, dip_node, VDD, [0])[0] == pytest.approx(-50e-12, abs=2e-12)  # wrong way: negative


def test_leads_fails_when_a_node_does_not_fall():
    with pytest.raises(WaveError):
        leads(T, clock(), np.full_like(T, VDD), ramp(T, 2.65e-9, 0.4e-9, VDD, 0), VDD, [1])
