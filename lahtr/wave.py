"""Waveforms: ngspice's ASCII wrdata files, crossings, logic levels, decisions and edge-to-edge delays.

Times are in seconds and voltages in volts throughout.
"""

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform that can't be read or measured: the measurement fails, it never guesses."""


def read_table(path, scale="time", least=2):
    """(header, table) of an ngspice ASCII `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`.

    header is the list of vector names in lower case, the first of them scale; table is a numpy
    array of one row per point. Raises WaveError on a missing or empty file, a first name other
    than scale, a row with the wrong number of columns, a non-numeric or non-finite value, or
    fewer than least rows.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveError(f"{path}: can't read it ({error.strerror})") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty")
    header = [word.lower() for word in lines[0].split()]
    if not header or header[0] != scale:
        raise WaveError(f"{path}: the first line is not a header of vector names starting with {scale} "
                        "(write it with set wr_singlescale and set wr_vecnames)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise WaveError(f"{path}, line {number}: {len(words)} columns where the header has {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}, line {number}: not a number: {line.strip()[:80]}") from None
        if not all(map(math.isfinite, row)):
            raise WaveError(f"{path}, line {number}: a value that is not finite: {line.strip()[:80]}")
        rows.append(row)
    if len(rows) < least:
        raise WaveError(f"{path}: {len(rows)} rows of data, fewer than {least}")
    return header, np.array(rows)


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`.

    ngspice 45 writes one header line of the vector names as they were typed after wrdata
    (` time  v(a)  v(b) `), then one row per time point: time in seconds, then one column per
    vector, all as %e numbers separated by spaces. Names are matched without regard to case, as
    ngspice's are. Returns {name: numpy array} for each requested name, plus 'time'.

    Time may repeat (ngspice can write a breakpoint twice) but never decrease. Raises WaveError on
    a missing or empty file, a requested name not in the header, a row with the wrong number of
    columns, a non-numeric or non-finite value, a time that decreases, or fewer than 2 rows.
    """
    header, table = read_table(path)
    if len(set(header)) != len(header):
        raise WaveError(f"{path}: the header names a vector twice")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise WaveError(f"{path}: the header lacks {', '.join(missing)}")
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        at = int(np.argmax(steps < 0)) + 2
        raise WaveError(f"{path}: time decreases after data row {at - 1}")
    found = {"time": table[:, 0]}
    for name in names:
        found[name] = table[:, header.index(name.lower())]
    return found


def checked(t, *signals):
    """The arrays as float numpy arrays, checked for equal length (at least 2), finite values and time that never decreases."""
    t = np.asarray(t, dtype=float)
    arrays = [np.asarray(y, dtype=float) for y in signals]
    if t.ndim != 1 or len(t) < 2:
        raise WaveError("a waveform needs at least 2 time points")
    for y in arrays:
        if y.shape != t.shape:
            raise WaveError(f"a signal of {y.shape} points against {t.shape} time points")
    if not all(np.all(np.isfinite(a)) for a in (t, *arrays)):
        raise WaveError("a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise WaveError("time decreases")
    return (t, *arrays)


def crossings(t, y, level, direction):
    """Times (s) at which y crosses level (V), interpolated linearly between samples.

    direction is 'rise' (from below level to at or above it), 'fall' (from at or above to below)
    or 'both'. A signal that only touches the level and returns does not cross it.
    """
    if direction not in ("rise", "fall", "both"):
        raise WaveError(f"direction {direction!r} is not rise, fall or both")
    t, y = checked(t, y)
    above = y >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        changes = changes[above[changes + 1]]
    elif direction == "fall":
        changes = changes[~above[changes + 1]]
    t0, t1, y0, y1 = t[changes], t[changes + 1], y[changes], y[changes + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def logic_at(t, y, times, vdd):
    """Logic values (0 or 1) of y at the given times (s), read against vdd (V) and interpolated linearly.

    Raises WaveError if a sample lies between 0.3*vdd and 0.7*vdd (an undecided level is never
    read as a 0 or a 1) or a time lies outside the record.
    """
    t, y = checked(t, y)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise WaveError("a sample time lies outside the record")
    levels = np.interp(times, t, y)
    undecided = (levels > 0.3 * vdd) & (levels < 0.7 * vdd)
    if np.any(undecided):
        at = times[undecided][0]
        raise WaveError(f"undecided level {levels[undecided][0]:.3f} V at {at:.4e} s (vdd {vdd} V)")
    return (levels >= 0.7 * vdd).astype(int)


def decisions(t, clk, out, vdd, after):
    """For each rising edge of clk (at vdd/2), the logic value of out `after` seconds later.

    Returns (edge_times, values) as numpy arrays. An edge whose sample time edge + after falls
    beyond the end of the record is dropped, not guessed.
    """
    t, clk, out = checked(t, clk, out)
    edges = crossings(t, clk, vdd / 2, "rise")
    edges = edges[edges + after <= t[-1]]
    return edges, logic_at(t, out, edges + after, vdd) if len(edges) else np.zeros(0, dtype=int)


def delays(t, a, b, vdd, edge_a, edge_b, bound):
    """For each edge of a (edge_a 'rise' or 'fall', at vdd/2), the time (s) to the next edge_b edge of b.

    bound (s), e.g. one clock period, is the longest delay accepted. Returns an array, one delay per
    edge of a. Raises WaveError when an edge of a has no following edge of b within bound, or a has no edge.
    """
    if edge_a not in ("rise", "fall") or edge_b not in ("rise", "fall"):
        raise WaveError("edges are 'rise' or 'fall'")
    t, a, b = checked(t, a, b)
    starts = crossings(t, a, vdd / 2, edge_a)
    ends = crossings(t, b, vdd / 2, edge_b)
    if not len(starts):
        raise WaveError(f"a has no {edge_a} edge")
    found = []
    for start in starts:
        later = ends[ends >= start]
        if not len(later) or later[0] - start > bound:
            raise WaveError(f"no {edge_b} edge of b within {bound:.3e} s after the {edge_a} edge of a at {start:.4e} s")
        found.append(later[0] - start)
    return np.array(found)
