import numpy as np
import pytest

from lahtr import cosim
from lahtr.cosim import CosimError

AVDD = 1.8


def test_code_and_state_of_pins():
    assert cosim.code_of([0, 0, 1, 0, 1]) == 5
    assert cosim.code_of([1, 1, 0, 0, 0]) == -8
    assert cosim.code_of([1, 0, 0, 0, 0]) == 0
    assert cosim.state_of([0, 0, 0, 1, 1, 0, 1]) == (3, "n")
    assert cosim.state_of([1, 0, 0, 0, 1, 1, 0]) == (-1, "p")
    assert cosim.state_of([0, 1, 1, 1, 1, 0, 0]) == 15
    with pytest.raises(CosimError):
        cosim.state_of([0, 0, 0, 0, 1, 1, 1])  # both split lines
    with pytest.raises(CosimError):
        cosim.code_of([0, 2, 0, 0, 0])
    with pytest.raises(CosimError):
        cosim.code_of([0, 1, 0])


def record(final, done=True, states=((0, 1), (-8, 0))):
    """A made-up run: a clock of 4 ns from 2.5 ns, the pins holding each listed state from the edge before
    it, FLAG set 1 ns after each edge; CAL's code on its lines from 80 ns."""
    time = np.arange(0, 90e-9, 10e-12)
    clock = np.where(((time - 0.5e-9) % 4e-9) >= 2e-9, AVDD, 0.0)
    clock[time < 0.5e-9] = AVDD
    nodes = {"time": time, "v(clk)": clock, "v(flag)": np.zeros_like(time), "v(done_drv)": np.full_like(time, AVDD * done)}
    for pin in cosim.PINS:
        nodes[f"v({pin})"] = np.zeros_like(time)
    for index, (state, flag) in enumerate(states):
        edge = 2.5e-9 + 4e-9 * index
        code, split = state if isinstance(state, tuple) else (state, None)
        bits = [int(code < 0)] + [(abs(code) >> b) & 1 for b in (3, 2, 1, 0)] + [int(split == "p"), int(split == "n")]
        span = (time >= edge - 2e-9) & (time < edge + 2e-9)
        for pin, bit in zip(cosim.PINS, bits):
            nodes[f"v({pin})"][span] = bit * AVDD
        nodes["v(flag)"][(time >= edge + 1e-9) & (time < edge + 5e-9)] = flag * AVDD
    magnitude = abs(final)
    for name, bit in zip(cosim.CODE, [int(final < 0)] + [(magnitude >> b) & 1 for b in (3, 2, 1, 0)]):
        nodes[f"v({name}_drv)"] = np.where(time > 80e-9, bit * AVDD, 0.0)
    return nodes


def test_result_reads_code_and_steps():
    final, steps = cosim.result(record(-6, states=((0, 1), ((-5, "p"), 0))), AVDD)
    assert final == -6
    assert steps[0] == (0, 1)
    assert steps[1] == ((-5, "p"), 0)


def test_result_positive_code_and_order():
    final, steps = cosim.result(record(7, states=((3, 0), (0, 1))), AVDD)
    assert final == 7
    assert [flag for _, flag in steps[:2]] == [0, 1]


def test_unfinished_or_garbled_fails():
    with pytest.raises(CosimError):
        cosim.result(record(3, done=False), AVDD)
    nodes = record(3)
    nodes["v(flag)"] = np.full_like(nodes["time"], AVDD / 2)
    with pytest.raises(CosimError):
        cosim.result(nodes, AVDD)


def test_deck_drives_every_pin_from_the_search(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core a b\n.ends core\n")
    text = cosim.deck(tmp_path / "header.spice", netlist, tmp_path, tmp_path / "cal.vvp", 1.8)
    assert 'sim_args=["' + str(tmp_path / "cal.vvp") + '"]' in text
    assert "XDUT vsense vref clk trim4 trim3 trim2 trim1 trim0 splitp splitn flag avdd 0 lahtr" in text
    for pin in cosim.PINS:
        assert f" {pin}_drv {pin} 1k" in text
    assert "rise_delay=1p" in text and "VRAIL rail_src 0 dc 1.7" in text
