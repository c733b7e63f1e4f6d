"""Figure lines as signoff reads them: `name = number`, and comment lines that are never read as figures."""

import math
import re
import sys

_NAME = re.compile(r"[a-z][a-z0-9_]*")


def emit(name, value, unit_note=None, stream=None):
    """Print `name = 1.234567e+00` (7 significant digits) in the figure's own unit, e.g. seconds or mV.

    stream defaults to sys.stdout at the time of the call. unit_note, if given, follows as a
    comment line (see note). Raises ValueError on a name that is not [a-z][a-z0-9_]* or a value
    that is not a finite number: a figure that can't be made is never printed.
    """
    if not isinstance(name, str) or not _NAME.fullmatch(name):
        raise ValueError(f"figure name {name!r} is not [a-z][a-z0-9_]*")
    if isinstance(value, bool):
        raise ValueError(f"figure {name}: {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"figure {name}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"figure {name}: {number} is not finite")
    stream = sys.stdout if stream is None else stream
    print(f"{name} = {number:.6e}", file=stream)
    if unit_note is not None:
        note(f"{name}: {unit_note}", stream)
    stream.flush()


def note(text, stream=None):
    """Print one comment line `# text`, which no reader of `name = number` lines can take for a figure.

    Line breaks become spaces and every '=' becomes ':' (' = ' first, so 'a = 1' reads 'a: 1').
    """
    stream = sys.stdout if stream is None else stream
    text = " ".join(str(text).split())
    text = text.replace(" = ", ": ").replace("=", ":")
    print(f"# {text}", file=stream)
    stream.flush()
