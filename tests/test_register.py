import numpy as np
import pytest

from lahtr import cosim, register
from lahtr.register import RegisterError

AVDD = 1.71
STEP = 10e-12


def record(words, held_words=None, start=register.START, lost=None):
    """A made-up run of the bench's clock (falls at 0.5 + 4k ns): each latch's Q steps to the held
    word 0.2 ns after its fall, and the decoded lines follow. lost = (number, pin index) leaves that
    bit at mid-supply from its fall on."""
    held_words = held_words or words
    time = np.arange(0.0, register.stop_time(len(words)) + 0.1e-9, STEP)
    clock = np.where(((time - 0.5e-9) % 4e-9) < 2e-9, 0.0, AVDD)
    clock[time < 0.5e-9] = AVDD
    nodes = {"time": time, "v(clk)": clock}
    for index, node in enumerate(register.latch_nodes()):
        values = np.full_like(time, start[index] * AVDD)
        for number, word in enumerate(held_words, start=1):
            values[time >= register.fall_time(number) + 0.2e-9] = word[index] * AVDD
        if lost and lost[1] == index:
            values[time >= register.fall_time(lost[0])] = AVDD / 2
        nodes[node] = values
    for name in register.lines_of(start):
        values = np.full_like(time, register.lines_of(start)[name] * AVDD)
        for number, word in enumerate(held_words, start=1):
            values[time >= register.fall_time(number) + 0.3e-9] = register.lines_of(word)[name] * AVDD
        nodes[f"v(xdut.{name})"] = values
    return nodes


def test_pin_waveform_changes_after_the_fall_before():
    words = [(1, 0, 0, 0, 0, 0, 0), (0, 0, 0, 0, 0, 0, 0), (0, 0, 0, 0, 0, 0, 0)]
    points = register.pin_pwl(words, 0, 1.8)
    change = 0.5e-9 + 2.2e-9
    assert np.array(points) == pytest.approx(np.array([(0.0, 1.8), (change, 1.8), (change + 100e-12, 0.0)]), abs=1e-15)
    assert register.pin_pwl(words, 1, 1.8) == [(0.0, 0.0)]


def test_lines_follow_sign_and_magnitude():
    negative_eight = register.lines_of((1, 1, 0, 0, 0, 0, 0))
    assert negative_eight["bp3"] == 1 and negative_eight["bn3"] == 0
    assert sum(negative_eight.values()) == 1
    plus_one_split_n = register.lines_of((0, 0, 0, 0, 1, 0, 1))
    assert plus_one_split_n["bn0"] == 1 and plus_one_split_n["bp0"] == 0 and plus_one_split_n["sn"] == 1
    assert plus_one_split_n["sp"] == 0


def test_every_word_is_written_over_its_opposite():
    held = [register.START] + list(register.WORDS[:-1])
    for before, word in zip(held, register.WORDS):
        assert any(a != b for a, b in zip(before, word))
    for pin in range(7):
        changes = [(before[pin], word[pin], sum(word)) for before, word in zip(held, register.WORDS) if before[pin] != word[pin]]
        assert (0, 1, 7) in changes and (1, 0, 0) in changes  # all up, all down
        assert (0, 1, 1) in changes  # up alone


def test_initial_condition_sets_the_start_word(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core a b\n.ends core\n")
    text = register.deck(tmp_path / "header.spice", netlist, tmp_path, 1.8, words=[(0,) * 7], start=(1, 0, 0, 0, 0, 0, 1))
    assert "v(xdut.xtd.q4)=1.8 v(xdut.xtd.qb4)=0" in text
    assert "v(xdut.xtd.q3)=0 v(xdut.xtd.qb3)=1.8" in text
    assert "v(xdut.xtd.q6)=1.8 v(xdut.xtd.qb6)=0" in text
    assert "XDUT vsense vref clk trim4 trim3 trim2 trim1 trim0 splitp splitn flag avdd 0 lahtr" in text


def test_all_held_reads_no_wrong_word():
    words = register.WORDS
    assert register.wrong_words(words, register.held(record(words), AVDD, len(words))) == []


def test_a_lost_write_is_named_by_number_and_reading():
    words = register.WORDS
    held = list(words)
    held[3] = (0,) * 7  # word 4, 0100000, not taken
    wrong = register.wrong_words(words, register.held(record(words, held), AVDD, len(words)))
    assert [(number, register.text(read)) for number, _, read, _ in wrong] == [(4, "0000000")]
    held = list(words)
    held[0] = (1, 0, 1, 1, 1, 1, 1)  # word 1, bit 3 of the all-ones word
    wrong = register.wrong_words(words, register.held(record(words, held), AVDD, len(words)))
    assert [(number, register.text(read)) for number, _, read, _ in wrong] == [(1, "1011111")]


def test_an_undecided_bit_is_wrong():
    words = register.WORDS
    wrong = register.wrong_words(words, register.held(record(words, lost=(5, 2)), AVDD, len(words)))
    assert wrong[0][0] == 5 and register.text(wrong[0][2]) == "00x0000"


def test_garbled_or_short_input_fails():
    words = register.WORDS
    with pytest.raises(RegisterError):
        register.pin_pwl([(1, 0, 2, 0, 0, 0, 0)], 0, 1.8)
    with pytest.raises(RegisterError):
        register.wrong_words([(1, 0, 0)], [])
    readings = register.held(record(words), AVDD, len(words))
    with pytest.raises(RegisterError):
        register.wrong_words(words, readings[:-1])
    short = record(words[:3])
    with pytest.raises(RegisterError):
        register.held(short, AVDD, len(words))
    with pytest.raises(KeyError):
        register.held({"time": short["time"], "v(clk)": short["v(clk)"]}, AVDD, 3)


def test_cal_reads_the_state_the_register_holds():
    words = [(1, 0, 1, 1, 0, 1, 0)]
    nodes = record(words)
    assert cosim.held_state(nodes, AVDD) == (-6, "p")
    nodes = record([(0, 1, 0, 0, 1, 0, 0)])
    assert cosim.held_state(nodes, AVDD) == 9
    nodes[register.latch_nodes()[1]][-1] = AVDD / 2
    with pytest.raises(cosim.CosimError):
        cosim.held_state(nodes, AVDD)
