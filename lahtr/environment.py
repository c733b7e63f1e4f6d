"""What signoff tells a command bench: the corner, its files and its folder (SIGNOFF_* variables)."""

import dataclasses
import os
from pathlib import Path


class BenchSetupError(RuntimeError):
    """A command bench was started without what it needs."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    seed: int | None
    folder: Path
    header: Path
    netlist: Path
    root: Path
    vref: float


def _need(name):
    value = os.environ.get(name)
    if value is None or value == "" and name != "SIGNOFF_SEED":
        raise BenchSetupError(f"{name} is not set: run this bench through signoff (signoff sim or signoff run)")
    return value


def corner():
    """The corner of this run, from the environment; every file it names must exist."""
    folder, header, netlist = (Path(_need(name)) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    for path in (folder, header, netlist):
        if not path.exists():
            raise BenchSetupError(f"{path} does not exist")
    seed = os.environ.get("SIGNOFF_SEED", "")
    try:
        return Corner(_need("SIGNOFF_CORNER"), _need("SIGNOFF_PROCESS"), float(_need("SIGNOFF_VDD")), float(_need("SIGNOFF_TEMP")),
                      int(seed) if seed else None, folder.resolve(), header.resolve(), netlist.resolve(), Path.cwd().resolve(),
                      float(_need("SIGNOFF_VREF")))
    except ValueError as error:
        raise BenchSetupError(f"a SIGNOFF_* number can't be read: {error}") from None


def number(name, given=None, error=BenchSetupError, usage=""):
    """A float from given, else from the environment variable name; error (an exception class) when
    it is missing or not a number. usage is added to the message for a missing one."""
    text = given if given is not None else os.environ.get(name)
    if text in (None, ""):
        raise error(f"{name} is not set: run this through signoff" + (f", or give {usage}" if usage else ""))
    try:
        return float(text)
    except ValueError:
        raise error(f"{name} = {text!r} is not a number") from None
