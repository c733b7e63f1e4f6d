"""The trim register written from the opposite state: the word sequence, its pin waveforms, and the words held after each fall."""

from pathlib import Path

import numpy as np

from . import wave
from .fixture import FIRST_FALL, PERIOD, PINS, TRIM_EDGE, VREF, defines, pwl_text

LATCHES = ["4", "3", "2", "1", "0", "5", "6"]  # the register's bit of each pin, in trim_decode
CHANGE_AFTER = PERIOD / 2 + 0.2e-9  # a new word reaches the pins this long after the fall before it
READ_AFTER = (PERIOD / 2 + 0.2e-9, PERIOD - 0.2e-9)  # after its fall: just past the rise that it acts from, and before the next fall
CLOCK_EDGE = 100e-12

# The register starts at START (an initial condition). Each word is written over its opposite: all
# bits up, all down, then one bit up at a time while the one before goes down. A lone 1 among 0s is
# the hardest write, since every other latch's pass device then loads the pulse most.
START = (0,) * 7
WORDS = ((1,) * 7, (0,) * 7) + tuple(tuple(int(pin == bit) for pin in range(7)) for bit in range(7))
STEP = "100p"


class RegisterError(ValueError):
    """A word sequence or a record that can't be read."""


def checked_words(words):
    words = [tuple(word) for word in words]
    if not words or any(len(word) != len(PINS) or any(bit not in (0, 1) for bit in word) for word in words):
        raise RegisterError(f"a word is {len(PINS)} bits of 0 or 1: {words!r}")
    return words


def fall_time(number):
    """The CLK source's falling edge (50 % point) that takes word number 1, 2, ..."""
    return FIRST_FALL + PERIOD * (number - 1)


def pin_pwl(words, index, vdd):
    """PWL points (time, volts) of pin index (0 = TRIM4 ... 6 = SPLITN): word 1 from time zero, word k
    from CHANGE_AFTER the fall of word k - 1, each change taking TRIM_EDGE."""
    words = checked_words(words)
    points = [(0.0, words[0][index] * vdd)]
    for number in range(2, len(words) + 1):
        before, now = words[number - 2][index], words[number - 1][index]
        if now != before:
            start = fall_time(number - 1) + CHANGE_AFTER
            points += [(start, before * vdd), (start + TRIM_EDGE, now * vdd)]
    return points


def lines_of(word):
    """The decoded lines {name: 0/1} of a register word: BN = T AND NOT S, BP = T AND S, SP and SN as their pins."""
    sign, magnitude, split_p, split_n = word[0], word[1:5], word[5], word[6]
    lines = {"sp": split_p, "sn": split_n}
    for bit, value in zip((3, 2, 1, 0), magnitude):
        lines[f"bn{bit}"] = int(value and not sign)
        lines[f"bp{bit}"] = int(value and sign)
    return lines


def latch_nodes():
    """Each latch's Q as ngspice names it in a testbench whose lahtr is XDUT, in the order of PINS."""
    return [f"v(xdut.xtd.q{latch})" for latch in LATCHES]


def probes():
    """The nodes to save: each latch's Q and the decoded lines."""
    return latch_nodes() + [f"v(xdut.{line})" for line in lines_of(START)]


def deck(header, netlist, root, avdd, words=WORDS, start=START, rail=1.70, vref=VREF):
    """A testbench deck: lahtr with the rail at `rail`, the register set to `start` by an initial
    condition and the pins walking through `words`, one a clock period."""
    words, (start,) = checked_words(words), checked_words([start])
    root = Path(root)
    includes = [f'.include "{header}"', f'.include "{netlist}"']
    if not defines(netlist, "core"):
        includes.append(f'.include "{root / "circuits" / "core.spice"}"')
    includes.append(f'.include "{root / "circuits" / "lahtr.spice"}"')
    pins = []
    for index, pin in enumerate(PINS):
        pins.append(f"VT{index} {pin}_src 0 pwl({pwl_text(pin_pwl(words, index, avdd))})")
        pins.append(f"RT{index} {pin}_src {pin} 1k")
    initial = " ".join(f"v(xdut.xtd.q{latch})={bit * avdd:.6g} v(xdut.xtd.qb{latch})={(1 - bit) * avdd:.6g}"
                       for latch, bit in zip(LATCHES, start))
    return "\n".join([
        "* lahtr's trim register written from the opposite state (written by lahtr/register.py)",
        *includes,
        f"VAVDD avdd 0 dc {avdd:.6g}",
        f"VRAIL rail_src 0 dc {rail:.9g}",
        "RRAIL rail_src vsense 2",
        f"VREFS vref_src 0 dc {vref:.9g}",
        "RREF vref_src vref 50",
        f"VCLK clk_src 0 pulse({avdd:.6g} 0 {FIRST_FALL - CLOCK_EDGE / 2:.6g} {CLOCK_EDGE:.3g} {CLOCK_EDGE:.3g} "
        f"{PERIOD / 2 - CLOCK_EDGE:.6g} {PERIOD:.3g})",
        "RCLK clk_src clk 100",
        *pins,
        "XDUT vsense vref clk " + " ".join(PINS) + " flag avdd 0 lahtr",
        "CFLAG flag 0 5f",
        f".ic {initial}",
        "* Truncation error tightened, step bound 100 ps: against a fixed 5 ps step it only ever lost more words (design notes, note 32).",
        ".option trtol=2",
        ".save time v(clk) " + " ".join(probes()),
        ".end",
    ]) + "\n"


def stop_time(count):
    return fall_time(count) + READ_AFTER[-1] + 0.05e-9


def held(record, avdd, count):
    """For each of the first count words, (register word, decoded lines) read at both READ_AFTER
    times after its fall at the CLK pin; a bit or line at an undecided level reads None.

    record is {name: array} with 'time', 'v(clk)' and the probes."""
    time = record["time"]
    falls = wave.crossings(time, record["v(clk)"], avdd / 2, "fall")
    if len(falls) < count:
        raise RegisterError(f"the CLK pin fell {len(falls)} times, fewer than {count} words")
    found = []
    for fall in falls[:count]:
        for after in READ_AFTER:
            at = fall + after
            if at > time[-1]:
                raise RegisterError(f"the record ends at {time[-1]:.4e} s, before the read at {at:.4e} s")
            word = tuple(_level(time, record[node], at, avdd) for node in latch_nodes())
            lines = {name: _level(time, record[f"v(xdut.{name})"], at, avdd) for name in lines_of(START)}
            found.append((word, lines))
    return found


def _level(time, values, at, avdd):
    value = float(np.interp(at, time, values))
    if value <= 0.2 * avdd:
        return 0
    if value >= 0.8 * avdd:
        return 1
    return None


def wrong_words(words, readings):
    """[(number, wanted word, read word, read lines)] of the words (numbered from 1) that the register
    or its lines did not hold at either reading; readings are two a word, as held() gives them."""
    words = checked_words(words)
    if len(readings) != 2 * len(words):
        raise RegisterError(f"{len(readings)} readings for {len(words)} words: two a word are needed")
    wrong = []
    for number, word in enumerate(words, start=1):
        for read, lines in readings[2 * number - 2:2 * number]:
            if read != word or lines != lines_of(word):
                wrong.append((number, word, read, lines))
                break
    return wrong


def text(word):
    return "".join("x" if bit is None else str(bit) for bit in word)
