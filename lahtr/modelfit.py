"""The real-number model's parameters, fitted from thresholds measured on the transistors at one corner.

Thresholds are comparator-referred volts, approached from above. A state is a code -15..+15 or
(code, "p") / (code, "n"): that code with the split unit on the DIP / DIN side removed.
"""

import dataclasses
import math

from scipy.optimize import brentq

NOMINAL_SUPPLY = 1.8
LOW_SUPPLY, HIGH_SUPPLY = 1.71, 1.89
FULL_SCALE = 15
SPLIT_UNITS = 1.5  # the split unit's design size, for guesses only
TYPICAL_FRACTION = 0.012  # a unit over its node's capacitance at tt, for guesses only
SHRINKING_LIMIT = -0.05  # the most negative fraction fitted: fifteen units shift 11.5 times one

# fit at the low supply; the high supply fits the supply terms
FIT_LOW = [0, 1, -1, 15, -15, (-1, "n"), (1, "p")]
FIT_HIGH = [0, 15, -15]
# judged: codes the fit did not use at both supplies, and split states at the low one
CHECKED_HIGH = [-11, -7, -3, 3, 7, 11]
CHECKED = CHECKED_HIGH + [(6, "n"), (-6, "p")]


class FitError(ValueError):
    """Thresholds that no parameter set of the model's form can explain."""


def check_state(state):
    if isinstance(state, tuple):
        if len(state) != 2 or state[1] not in ("p", "n"):
            raise ValueError(f"a split state is (code, 'p') or (code, 'n'), not {state!r}")
        code = state[0]
    else:
        code = state
    if isinstance(code, bool) or not isinstance(code, int) or not -FULL_SCALE <= code <= FULL_SCALE:
        raise ValueError(f"a trim code is a whole number from -15 to +15, not {code!r}")
    return state


def removed(state, split_n=SPLIT_UNITS, split_p=SPLIT_UNITS):
    """Units removed from the DIN side and from the DIP side in a state."""
    check_state(state)
    code, split = state if isinstance(state, tuple) else (state, None)
    on_n = max(code, 0) + (split_n if split == "n" else 0.0)
    on_p = max(-code, 0) + (split_p if split == "p" else 0.0)
    return on_n, on_p


def removal(gain, fraction, units):
    """Threshold shift (V) of removing units from one integration node: gain ln(1 / (1 - fraction units)).

    A node whose steps shrink with the code fits a negative fraction, with a negative gain."""
    if not 1 - fraction * units > 0:
        raise FitError(f"{units} units of {fraction} would remove the whole node")
    return gain * math.log(1.0 / (1.0 - fraction * units))


def _growth(fraction):
    """The shift of fifteen units over that of one, for a unit fraction (15 at zero)."""
    if abs(fraction) < 1e-12:
        return float(FULL_SCALE)
    return math.log(1 / (1 - FULL_SCALE * fraction)) / math.log(1 / (1 - fraction))


def solve_side(first, full):
    """(gain V, unit fraction) of one side from the shifts of one and of fifteen units removed (both > 0).
    Steps that grow with the code give a positive fraction; steps that shrink, a negative one."""
    if not (first > 0 and full > 0):
        raise FitError(f"the shifts of one and fifteen units ({first * 1e3:.3f}, {full * 1e3:.3f} mV) must both be positive")
    ratio = full / first
    low, high = SHRINKING_LIMIT, (1 - 1e-9) / FULL_SCALE
    if not _growth(low) < ratio < _growth(high):
        raise FitError(f"fifteen units shift {ratio:.3f} times one unit: outside the removal law's reach")
    fraction = brentq(lambda value: _growth(value) - ratio, low, high, xtol=1e-15)
    if abs(fraction) < 1e-12:
        return first, 1e-12 if fraction >= 0 else -1e-12
    return first / math.log(1 / (1 - fraction)), fraction


def solve_split(shift, gain, fraction):
    """Split unit size (in units) whose removal gives this shift (V) on a side of the given gain and fraction."""
    if not 0 < shift < gain * math.log(1 / (1 - FULL_SCALE * fraction)):
        raise FitError(f"a split shift of {shift * 1e3:.3f} mV lies outside the side's range")
    return (1 - math.exp(-shift / gain)) / fraction


@dataclasses.dataclass(frozen=True)
class Fit:
    """One corner's parameters, named as in model/lahtr.sv (volts, V/V, 1/V, seconds)."""

    offset: float
    gain_n: float
    fraction_n: float
    gain_p: float
    fraction_p: float
    split_n: float
    split_p: float
    supply_offset: float  # V/V: the offset's move with AVDD
    supply_trim: float  # 1/V: relative move of every trim shift with AVDD
    memory: float
    delay: float

    def trim(self, state, avdd=NOMINAL_SUPPLY):
        on_n, on_p = removed(state, self.split_n, self.split_p)
        shift = removal(self.gain_n, self.fraction_n, on_n) - removal(self.gain_p, self.fraction_p, on_p)
        return shift * (1 + self.supply_trim * (avdd - NOMINAL_SUPPLY))

    def threshold(self, state, avdd, vref):
        """Comparator-referred threshold from above (previous decision 0) at a state and supply."""
        return vref + self.offset + self.supply_offset * (avdd - NOMINAL_SUPPLY) + self.trim(state, avdd) + self.memory / 2

    def parameters(self):
        """The fitted parameters of model/lahtr.sv, by its names and in its units (volts, ns)."""
        return {"OFFSET": self.offset, "G_N": self.gain_n, "X_N": self.fraction_n, "G_P": self.gain_p,
                "X_P": self.fraction_p, "R_N": self.split_n, "R_P": self.split_p, "SUPPLY_A": self.supply_offset,
                "SUPPLY_B": self.supply_trim, "MEMORY": self.memory, "D5": self.delay * 1e9}


def fit(low, high, memory, delay, vref):
    """The parameters from thresholds {state: V} at the low supply (FIT_LOW) and the high one (FIT_HIGH),
    the memory (V, above minus below at code 0, low supply) and the clock-to-flag delay (s)."""
    for wanted, given, supply in ((FIT_LOW, low, LOW_SUPPLY), (FIT_HIGH, high, HIGH_SUPPLY)):
        missing = [state for state in wanted if state not in given]
        if missing:
            raise FitError(f"no threshold at {missing} at {supply} V")
    if not (math.isfinite(memory) and 0 < delay < 4e-9):
        raise FitError(f"memory {memory} V or delay {delay} s is not a measurement")
    zero = low[0]
    gain_n, fraction_n = solve_side(low[1] - zero, low[15] - zero)
    gain_p, fraction_p = solve_side(zero - low[-1], zero - low[-15])
    shift_p1 = removal(gain_n, fraction_n, 1)
    shift_m1 = removal(gain_p, fraction_p, 1)
    split_n = solve_split(low[(-1, "n")] - zero + shift_m1, gain_n, fraction_n)
    split_p = solve_split(shift_p1 - (low[(1, "p")] - zero), gain_p, fraction_p)

    span = HIGH_SUPPLY - LOW_SUPPLY
    supply_offset = (high[0] - low[0]) / span
    ratios = [(high[code] - high[0]) / (low[code] - low[0]) for code in (15, -15)]
    # trim(avdd) = trim(1.8) (1 + b (avdd - 1.8)): the ratio r of the two supplies' shifts gives b
    supply_trim = sum((ratio - 1) / (HIGH_SUPPLY - NOMINAL_SUPPLY - ratio * (LOW_SUPPLY - NOMINAL_SUPPLY)) for ratio in ratios) / 2
    at_low = 1 + supply_trim * (LOW_SUPPLY - NOMINAL_SUPPLY)
    offset = zero - vref - memory / 2 - supply_offset * (LOW_SUPPLY - NOMINAL_SUPPLY)
    return Fit(offset, gain_n / at_low, fraction_n, gain_p / at_low, fraction_p, split_n, split_p,
               supply_offset, supply_trim, memory, delay)


def guess(state, known, fallback_step=1.6e-3):
    """A first guess (V) at a state's threshold from thresholds already measured at the same supply,
    {state: V} with code 0 among them: the removal law through the nearest measured codes."""
    if 0 not in known:
        raise FitError("code 0's threshold is needed for a guess")
    zero = known[0]
    sides = {}
    for sign in (1, -1):
        first, full = known.get(sign), known.get(15 * sign)
        if first is not None and full is not None:
            try:
                sides[sign] = solve_side(sign * (first - zero), sign * (full - zero))
            except FitError:
                pass
        if sign not in sides:
            step = sign * (first - zero) if first is not None and sign * (first - zero) > 0 else fallback_step
            sides[sign] = (step / math.log(1 / (1 - TYPICAL_FRACTION)), TYPICAL_FRACTION)
    on_n, on_p = removed(state)
    return zero + removal(*sides[1], on_n) - removal(*sides[-1], on_p)
