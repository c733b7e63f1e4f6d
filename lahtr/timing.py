"""Edge timing of one decision: clock to valid flag, the inputs' dip at integration start, and which
integration node led. Times in seconds, voltages in volts; t is the time axis of the record."""

import numpy as np

from .wave import WaveError, checked, crossings


def clock_edge(t, clk, vdd, number):
    """The time of the clock's rising edge number (1, 2, ...) at vdd/2."""
    edges = crossings(t, clk, vdd / 2, "rise")
    if len(edges) < number:
        raise WaveError(f"the clock rose {len(edges)} times, fewer than {number}")
    return edges[number - 1]


def clock_to_valid(t, clk, flag, vdd, number, rising, period=4e-9):
    """From the clock's rising edge number to FLAG valid: within 10% of its final rail (0.9 vdd on
    a rising FLAG, 0.1 vdd on a falling one), within one period. Raises WaveError if it never is."""
    t, clk, flag = checked(t, clk, flag)
    edge = clock_edge(t, clk, vdd, number)
    level, direction = (0.9 * vdd, "rise") if rising else (0.1 * vdd, "fall")
    found = crossings(t, flag, level, direction)
    found = found[(found > edge) & (found < edge + period)]
    if not len(found):
        raise WaveError(f"FLAG made no {direction} through {level:.3f} V within a period of the clock edge at {edge:.4e} s")
    return found[0] - edge


def dip(t, clk, node, vdd, number, window=1e-9):
    """How far (V) the node falls within window after the clock's rising edge number, from its level
    10 ps before the edge (the common-mode dip of a comparator input at integration start)."""
    t, clk, node = checked(t, clk, node)
    edge = clock_edge(t, clk, vdd, number)
    if edge + window > t[-1] or edge - 10e-12 < t[0]:
        raise WaveError("the dip's window lies outside the record")
    inside = (t >= edge) & (t <= edge + window)
    return float(np.interp(edge - 10e-12, t, node) - node[inside].min())


def leads(t, clk, first, second, vdd, flags, window=2e-9):
    """For each clock rising edge with its expected flag, how long (s) the node that should fall
    first through vdd/2 leads the other: second minus first when the flag is 1 (first = the
    reference-side node DIN falls first on a flag), first minus second when it is 0. Negative is a
    decision the wrong way. Raises WaveError when a node does not fall within window of an edge."""
    t, clk, first, second = checked(t, clk, first, second)
    edges = crossings(t, clk, vdd / 2, "rise")
    if len(edges) < len(flags):
        raise WaveError(f"the clock rose {len(edges)} times, fewer than {len(flags)} decisions")
    falls = [crossings(t, node, vdd / 2, "fall") for node in (first, second)]
    found = []
    for edge, flag in zip(edges, flags):
        times = []
        for fall in falls:
            after = fall[(fall > edge) & (fall < edge + window)]
            if not len(after):
                raise WaveError(f"an integration node did not fall within {window:.1e} s of the clock edge at {edge:.4e} s")
            times.append(after[0])
        found.append(times[1] - times[0] if flag else times[0] - times[1])
    return np.array(found)
