"""Icarus Verilog runs of the model's testbenches, and their result lines."""

import math
import re
import subprocess
from pathlib import Path


class IcarusError(RuntimeError):
    """A testbench that could not be compiled or run, or whose output can't be read."""


def run(sources, top, target, parameters=None, include=None, plusargs=(), timeout=600):
    """Compile sources with top as the top module (parameters {name: value} set with -P) into target,
    run it with vvp, and return its output lines."""
    command = ["iverilog", "-g2012", "-s", top, "-o", str(target)]
    if include:
        command += ["-I", str(include)]
    for name, value in (parameters or {}).items():
        if not math.isfinite(float(value)):
            raise IcarusError(f"parameter {name} = {value} is not a number")
        command.append(f"-P{top}.{name}={float(value):.12e}")
    command += [str(source) for source in sources]
    for stage in (command, ["vvp", "-n", str(target)] + list(plusargs)):
        try:
            done = subprocess.run(stage, capture_output=True, text=True, timeout=timeout)
        except FileNotFoundError:
            raise IcarusError(f"{stage[0]} is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise IcarusError(f"{stage[0]} ran past {timeout} s") from None
        if done.returncode != 0:
            raise IcarusError(f"{stage[0]} failed: {(done.stderr or done.stdout).strip()[:500]}")
    Path(target).with_suffix(".log").write_text(done.stdout)
    return done.stdout.splitlines()


def _checked(lines):
    errors = [line for line in lines if line.startswith("error")]
    if errors:
        raise IcarusError(errors[0])
    if "done" not in [line.strip() for line in lines]:
        raise IcarusError("the testbench stopped before its last line")


def trips(lines, count):
    """{index: threshold V} from `trip INDEX VALUE` lines; every index 0..count-1 exactly once."""
    _checked(lines)
    found = {}
    for line in lines:
        if not line.startswith("trip"):
            continue
        match = re.fullmatch(r"trip (\d+) (\S+)", line.strip())
        if not match:
            raise IcarusError(f"unreadable line {line!r}")
        index = int(match[1])
        try:
            value = float(match[2])
        except ValueError:
            raise IcarusError(f"unreadable line {line!r}") from None
        if index in found or not math.isfinite(value):
            raise IcarusError(f"case {index} read twice or not a number: {line!r}")
        found[index] = value
    if sorted(found) != list(range(count)):
        raise IcarusError(f"{len(found)} thresholds for {count} cases")
    return found


def searches(lines):
    """[(offset shift V, CAL's word, residual V)] from `cal SHIFT WORD RESIDUAL` lines, at least one."""
    _checked(lines)
    found = []
    for line in lines:
        if not line.startswith("cal"):
            continue
        match = re.fullmatch(r"cal (\S+) (\d+) (\S+)", line.strip())
        if not match:
            raise IcarusError(f"unreadable line {line!r}")
        try:
            shift, word, residual = float(match[1]), int(match[2]), float(match[3])
        except ValueError:
            raise IcarusError(f"unreadable line {line!r}") from None
        if not (math.isfinite(shift) and math.isfinite(residual) and 0 <= word < 32):
            raise IcarusError(f"unreadable line {line!r}")
        found.append((shift, word, residual))
    if not found:
        raise IcarusError("no search result")
    return found


def word_code(word):
    """The code -15..+15 of a 5-bit sign-magnitude word."""
    magnitude = word & 15
    return -magnitude if word & 16 else magnitude


def state_pins(state):
    """The seven pins {TRIM[4:0], SPLITP, SPLITN} of a state, as one number (TRIM4 the top bit)."""
    code, split = state if isinstance(state, tuple) else (state, None)
    if split not in (None, "p", "n") or not -15 <= code <= 15:
        raise ValueError(f"{state!r} is not a state")
    return ((16 if code < 0 else 0) | abs(code)) << 2 | (2 if split == "p" else 0) | (1 if split == "n" else 0)
