"""Waveforms: reading ngspice's wrdata files, crossings, logic levels, decisions and delays."""

from pathlib import Path

import numpy as np
import pytest

from lahtr.wave import WaveError, crossings, decisions, delays, logic_at, read_wrdata

CASE = Path(__file__).parent / "cases" / "divider_wrdata.txt"  # written by ngspice from cases/divider_wrdata.spice


def test_reads_the_file_ngspice_wrote():
    wave = read_wrdata(CASE, ["v(a)", "V(B)"])
    assert set(wave) == {"time", "v(a)", "V(B)"}
    assert len(wave["time"]) == 73 and wave["time"][0] == 0 and wave["time"][-1] == pytest.approx(6e-9)
    assert np.all(np.diff(wave["time"]) > 0)
    assert wave["v(a)"].max() == pytest.approx(1.8)
    assert 0.85 < wave["V(B)"].max() < 0.9  # half of 1.8 V, not quite reached through 250 ps in 2 ns
    # the pulse crosses 0.9 V at 1.25 ns rising and 3.75 ns falling
    assert crossings(wave["time"], wave["v(a)"], 0.9, "rise") == pytest.approx([1.25e-9], abs=1e-14)
    assert crossings(wave["time"], wave["v(a)"], 0.9, "fall") == pytest.approx([3.75e-9], abs=1e-14)


def garbled(tmp_path, edit):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda lines: [],                                                        # empty
    lambda lines: lines[:1],                                                 # header only
    lambda lines: lines[:2],                                                 # one row
    lambda lines: [lines[0].replace("v(b)", "v(c)")] + lines[1:],            # name not in header
    lambda lines: lines[1:],                                                 # no header
    lambda lines: lines[:5] + [lines[5].replace("e-", "x-", 1)] + lines[6:],  # not a number
    lambda lines: lines[:5] + [" ".join(lines[5].split()[:2] + ["nan"])] + lines[6:],  # not finite
    lambda lines: lines[:5] + [" ".join(lines[5].split()[:2])] + lines[6:],  # a column short
    lambda lines: lines[:5] + [lines[5] + " 1.0e+00"] + lines[6:],           # a column more
    lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:],              # time decreases
], ids=["empty", "header", "one_row", "name", "no_header", "text", "nan", "short", "long", "decreasing"])
def test_garbled_files_fail(tmp_path, edit):
    with pytest.raises(WaveError):
        read_wrdata(garbled(tmp_path, edit), ["v(a)", "v(b)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "none.txt", ["v(a)"])


def test_a_repeated_time_point_is_allowed(tmp_path):
    path = garbled(tmp_path, lambda lines: lines[:20] + [lines[19]] + lines[20:])
    wave = read_wrdata(path, ["v(b)"])
    assert len(wave["time"]) == 74 and wave["time"][19] == wave["time"][18]
    assert crossings(wave["time"], read_wrdata(path, ["v(a)"])["v(a)"], 0.9, "rise") == pytest.approx([1.25e-9], abs=1e-14)


def test_crossings_of_a_sine_by_direction():
    t = np.linspace(0, 2e-9, 2001)
    y = np.sin(2 * np.pi * t / 1e-9)
    # sin = 0.5 rising at 1/12 of a period, falling at 5/12
    assert crossings(t, y, 0.5, "rise") == pytest.approx([1e-9 / 12, 13e-9 / 12], abs=2e-13)
    assert crossings(t, y, 0.5, "fall") == pytest.approx([5e-9 / 12, 17e-9 / 12], abs=2e-13)
    assert crossings(t, y, 0.5, "both") == pytest.approx([1e-9 / 12, 5e-9 / 12, 13e-9 / 12, 17e-9 / 12], abs=2e-13)
    assert len(crossings(t, y, 1.5, "both")) == 0
    with pytest.raises(WaveError):
        crossings(t, y, 0.5, "up")


def test_logic_levels_and_the_undecided_band():
    t = np.array([0, 1, 2, 3.0])
    y = np.array([0.1, 1.7, 1.7, 0.0])
    assert list(logic_at(t, y, [0, 1.5, 3], 1.8)) == [0, 1, 0]
    with pytest.raises(WaveError):
        logic_at(t, y, [0.5], 1.8)  # 0.9 V: neither 0 nor 1
    with pytest.raises(WaveError):
        logic_at(t, y, [3.5], 1.8)  # after the record


def clock(t, period=4e-9, first=1e-9, edge=50e-12, vdd=1.8):
    """A 50% clock whose rising edges are centred at first + n*period."""
    phase = np.mod(t - first + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rising - falling)


def test_decisions_read_each_edge_and_drop_the_last():
    t = np.linspace(0, 15e-9, 15001)
    clk = clock(t)  # edges at 1, 5, 9, 13 ns
    pattern = {1e-9: 1, 5e-9: 0, 9e-9: 1, 13e-9: 1}
    out = np.zeros_like(t)
    for edge, value in pattern.items():  # each value settles 0.5 ns after its edge
        out[t >= edge + 0.5e-9] = 1.8 * value
    edges, values = decisions(t, clk, out, 1.8, 1.5e-9)
    assert edges == pytest.approx([1e-9, 5e-9, 9e-9, 13e-9], abs=1e-12)
    assert list(values) == [1, 0, 1, 1]
    edges, values = decisions(t, clk, out, 1.8, 2.5e-9)  # 13 ns + 2.5 ns is past the end: dropped
    assert edges == pytest.approx([1e-9, 5e-9, 9e-9], abs=1e-12)
    assert list(values) == [1, 0, 1]
    edges, values = decisions(t, clk, out, 1.8, 0.2e-9)  # sampled before the output settles: the previous value
    assert list(values) == [0, 1, 0, 1]


def test_delays_from_edge_to_edge():
    t = np.linspace(0, 20e-9, 20001)
    a = clock(t)                       # rises at 1, 5, 9, 13, 17 ns; falls 2 ns later
    b = clock(t - 0.3e-9)              # rises 0.3 ns after a
    b = np.where(t < 3.5e-9, b, 1.8 - clock(t - 1.7e-9))  # later: falls 1.7 ns after a rises
    rise = delays(t[:3000], a[:3000], b[:3000], 1.8, "rise", "rise", 4e-9)
    assert rise == pytest.approx([0.3e-9], abs=2e-12)
    late = slice(4000, 18900)  # 4 to 18.9 ns: a rises at 5, 9, 13, 17 ns, b falls at 6.7 .. 18.7 ns
    falls = delays(t[late], a[late], b[late], 1.8, "rise", "fall", 4e-9)
    assert falls == pytest.approx([1.7e-9] * 4, abs=2e-12)  # from a's rises at 5, 9, 13 and 17 ns
    other = delays(t[late], a[late], b[late], 1.8, "fall", "fall", 4e-9)  # from a's fall instead: 1.7 - 2 + 4 ns
    assert other == pytest.approx([3.7e-9] * 3, abs=2e-12)  # from a falling at 7, 11 and 15 ns
    with pytest.raises(WaveError):
        delays(t[late], a[late], b[late], 1.8, "rise", "fall", 1.0e-9)  # no edge within the bound
    with pytest.raises(WaveError):
        delays(t, a, np.zeros_like(t), 1.8, "rise", "rise", 4e-9)


def test_garbled_signals_fail():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(WaveError):
        crossings(t, np.ones(10), 0.5, "rise")
    with pytest.raises(WaveError):
        crossings(t, np.where(t > 0.5e-9, np.nan, 0.0), 0.5, "rise")
    with pytest.raises(WaveError):
        crossings(t[::-1], t, 0.5, "rise")
