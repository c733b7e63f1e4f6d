"""The droop bench's measurement: the delay from the rail's crossing of the trip point to FLAG.

The rail (VSENSE) starts steady at trip + 30 mV, falls 60 mV in 2 ns and stays at trip - 30 mV.
FLAG (1 = rail below the trip point) is registered: it changes only after CLK rises, and is valid
1.5 ns after it. Times are in seconds and voltages in volts.
"""

import dataclasses

import numpy as np
from scipy.optimize import least_squares

from .wave import WaveError, checked, crossings, decisions

VALID_AFTER = 1.5e-9  # s: FLAG is valid this long after CLK rises


@dataclasses.dataclass
class FlagResult:
    """delay (s) from the crossing to FLAG's rise, or None if FLAG never rose after it; false_flag is
    True when FLAG was 1 before the crossing could have been seen; crossing and flag_edge in s."""

    delay: float | None
    false_flag: bool
    crossing: float
    flag_edge: float | None
    reason: str = ""


def flag_delay(t, rail, flag, clk, trip, vdd, settle):
    """Measure one droop: trip (V) is the rail's trip point, vdd (V) the logic level, settle (s) the start-up time.

    The crossing tc is the first time the rail falls through trip. From the first CLK rising edge
    after settle up to tc, FLAG must be 0 at every decision (sampled 1.5 ns after each rising
    edge) and must not rise above vdd/2 at any point of the waveform; a FLAG rise after tc that
    comes before the first CLK rising edge at or after tc was decided before the crossing. Each of
    these is a false flag. The delay runs from tc to the first rising edge of FLAG (at vdd/2) after
    tc; it is never negative. Raises WaveError when the rail never falls through trip or no CLK
    edge lies between settle and tc.
    """
    t, rail, flag, clk = checked(t, rail, flag, clk)
    falls = crossings(t, rail, trip, "fall")
    if not len(falls):
        raise WaveError(f"the rail never falls through the trip point {trip} V")
    tc = falls[0]
    edges = crossings(t, clk, vdd / 2, "rise")
    settled = edges[edges >= settle]
    if not len(settled) or settled[0] > tc:
        raise WaveError(f"no CLK rising edge between settle {settle:.3e} s and the crossing at {tc:.4e} s")
    first = settled[0]
    reasons = []
    start = max(int(np.searchsorted(t, first)) - 1, 0)  # decisions from the first settled one on: start-up is not read
    times, values = decisions(t[start:], clk[start:], flag[start:], vdd, VALID_AFTER)
    before = (times >= first) & (times <= tc)
    if np.any(values[before] != 0):
        reasons.append(f"FLAG is 1 at the decision of {times[before][values[before] != 0][0]:.4e} s, before the crossing")
    window = (t >= first) & (t <= tc)
    if np.any(flag[window] > 0.5 * vdd) or np.interp(tc, t, flag) > 0.5 * vdd:
        reasons.append("FLAG is high between the first settled decision and the crossing")
    rises = crossings(t, flag, vdd / 2, "rise")
    rises = rises[rises > tc]
    edge = rises[0] if len(rises) else None
    later = edges[edges >= tc]
    if edge is not None and (not len(later) or edge < later[0]):
        reasons.append(f"FLAG rises at {edge:.4e} s, before any CLK edge at or after the crossing")
    false_flag = bool(reasons)
    delay = None if edge is None else edge - tc
    if delay is None:
        reasons.append("FLAG never rose after the crossing")
    return FlagResult(delay, false_flag, tc, edge, "; ".join(reasons))


def worst_delay(results):
    """The worst (largest) delay (s) over several crossing phases, as (delay, None), or (None, reason).

    The whole measurement fails when any phase had a false flag or no flag at all.
    """
    results = list(results)
    if not results:
        return None, "no phase was measured"
    for number, result in enumerate(results):
        if result.false_flag:
            return None, f"phase {number}: false flag: {result.reason}"
        if result.delay is None:
            return None, f"phase {number}: {result.reason or 'no flag'}"
    return max(result.delay for result in results), None


def _low_pass(t, u, tau, start):
    """A first-order low-pass of the piecewise-linear input u (V) at the times t (s), from the state start (V)."""
    out = np.empty_like(u)
    out[0] = y = start
    for k in range(1, len(t)):
        h = t[k] - t[k - 1]
        if h > 0:  # exact for an input that is linear between samples
            a = np.exp(-h / tau)
            slope = (u[k] - u[k - 1]) / h
            y = a * y + u[k] - a * u[k - 1] - tau * slope * (1 - a)
        out[k] = y
    return out


def filter_tau(t, vin, vout, gain, limit=0.02, smallest=1e-3):
    """The input filter's time constant (s): a least-squares fit of vout (V) as a first-order low-pass of gain*vin (V).

    vin is the rail and gain the divider ratio (0.55); a DC offset between gain*vin and vout is
    left free, and the filter starts from vout's first value. Raises WaveError when gain*vin swings
    less than smallest (V), when the fit's rms residual exceeds limit times that swing, or when
    tau comes out at a bound of the fit (no longer than the record).
    """
    t, vin, vout = checked(t, vin, vout)
    u = gain * vin
    swing = np.ptp(u)
    if not swing >= smallest:
        raise WaveError(f"the input swings {swing * 1e3:.3f} mV, too little to fit a time constant")
    span = t[-1] - t[0]
    step = np.median(np.diff(t)[np.diff(t) > 0])

    def residual(p):
        return _low_pass(t, u + p[1], p[0] * span, vout[0]) - vout

    offset0 = float(np.mean(vout[: max(1, len(t) // 20)] - u[: max(1, len(t) // 20)]))
    low, high = step / span / 100, 1.0
    fit = least_squares(residual, [0.05, offset0], bounds=([low, -np.inf], [high, np.inf]), x_scale=[0.05, swing])
    tau, rms = fit.x[0] * span, float(np.sqrt(np.mean(fit.fun ** 2)))
    if not fit.success or rms > limit * swing:
        raise WaveError(f"vout is not a first-order low-pass of gain*vin: rms residual {rms * 1e3:.3f} mV "
                        f"over {limit * swing * 1e3:.3f} mV ({limit:.0%} of the swing)")
    if fit.x[0] <= low * 1.01 or fit.x[0] >= high * 0.99:
        raise WaveError(f"the fitted time constant {tau:.3e} s lies at a bound of the fit")
    return tau


def filter_fit(t, vin, vout, limit=0.02, smallest=1e-3):
    """(tau in s, gain): a least-squares fit of vout (V) as a first-order low-pass of gain*vin (V) plus
    a DC offset, the gain free (the divider ratio as the record shows it).

    The filter starts from vout's first value. Raises WaveError when vin swings less than
    smallest/0.55 (V), when the rms residual exceeds limit times vout's swing, or when tau or the
    gain comes out at a bound of the fit (tau no longer than the record; gain within 0.05..2).
    """
    t, vin, vout = checked(t, vin, vout)
    if not np.ptp(vin) * 0.55 >= smallest:
        raise WaveError(f"the input swings {np.ptp(vin) * 1e3:.3f} mV, too little to fit a time constant")
    span, swing = t[-1] - t[0], max(np.ptp(vout), 1e-12)
    step = np.median(np.diff(t)[np.diff(t) > 0])

    def residual(p):
        return _low_pass(t, p[1] * vin + p[2], p[0] * span, vout[0]) - vout

    low, high = step / span / 100, 1.0
    start = [0.05, 0.55, float(vout[0] - 0.55 * vin[0])]
    fit = least_squares(residual, start, bounds=([low, 0.05, -np.inf], [high, 2.0, np.inf]), x_scale=[0.05, 0.1, swing])
    tau, gain, rms = fit.x[0] * span, fit.x[1], float(np.sqrt(np.mean(fit.fun ** 2)))
    if not fit.success or rms > limit * swing:
        raise WaveError(f"vout is not a first-order low-pass of vin: rms residual {rms * 1e3:.3f} mV "
                        f"over {limit * swing * 1e3:.3f} mV ({limit:.0%} of vout's swing)")
    if fit.x[0] <= low * 1.01 or fit.x[0] >= high * 0.99 or not 0.0505 < gain < 1.99:
        raise WaveError(f"the fit lies at a bound: tau {tau:.3e} s, gain {gain:.4f}")
    return tau, gain
