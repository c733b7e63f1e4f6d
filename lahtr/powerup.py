import dataclasses

import numpy as np

from .wave import WaveError, checked

DEFINED_FROM = 0.8  # V of AVDD: below it the kit's 1.8 V gates run in weak inversion and settle in tens of ns
LOW, HIGH = 0.2, 0.8  # of AVDD: FLAG between them is undefined
LONGEST_EDGE = 0.5e-9  # s: a pass through the band that is shorter is an edge, not a level


@dataclasses.dataclass
class PowerUp:
    undefined: float  # s spent in the band, in stays longer than LONGEST_EDGE, once AVDD >= DEFINED_FROM
    flagged_at_start: bool  # FLAG high when AVDD reaches DEFINED_FROM
    first_decision_avdd: float | None  # AVDD when FLAG first falls below LOW (None: it never does)
    settled_low: bool  # FLAG low at the end of the record


def power_up(time, avdd, flag):
    """FLAG through a supply ramp, judged against AVDD itself (see PowerUp)."""
    time, avdd, flag = checked(time, avdd, flag)
    on = np.nonzero(avdd >= DEFINED_FROM)[0]
    if not len(on):
        raise WaveError(f"AVDD never reaches {DEFINED_FROM} V")
    start = on[0]
    if np.any(avdd[start:] < DEFINED_FROM):
        raise WaveError("AVDD falls back below the defined level: not a power-up ramp")
    share = flag[start:] / avdd[start:]
    inside = (share > LOW) & (share < HIGH)
    undefined, begin = 0.0, None
    for index, state in enumerate(np.append(inside, False)):
        if state and begin is None:
            begin = index
        elif not state and begin is not None:
            stay = time[start + index - 1] - time[start + begin]
            if stay > LONGEST_EDGE:
                undefined += stay
            begin = None
    falls = np.nonzero(share < LOW)[0]
    first = float(avdd[start + falls[0]]) if len(falls) else None
    return PowerUp(undefined, bool(share[0] >= HIGH), first, bool(share[-1] < LOW))
