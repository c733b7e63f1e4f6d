"""Whether the models a run loaded are those of the corner its label names.

Four readings characterise a corner of the kit's combined models: an nfet_01v8's and a
pfet_01v8's threshold voltage at an operating point (the transistors' process), a res_high_po
unit's current at 1 V (the resistor corner) and a cap_mim_m3_1's capacitance (the capacitor
corner). They are read once from the run's own header and once from a deck that loads the kit's
parameter files named by the label (parameters_fet_<process>, parameters_res_<res>,
parameters_cap_<cap>), and for every other process and passive corner, so that the readings show
that the label is the one loaded and no other.
"""

import math
import re

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("nom", "low", "high")
READINGS = ("vth_n", "vth_p", "i_res", "c_mim")
FET, PASSIVE = ("vth_n", "vth_p"), ("i_res", "c_mim")

PROBE_CIRCUIT = """\
VG g 0 0.9
VD d 0 0.9
VP gp 0 0.9
XN d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP dp gp vp vp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
VS vp 0 1.8
VDP dp 0 0.9
VR r1 0 1
XR r1 0 0 sky130_fd_pr__res_high_po w=0.85 l=11.92
XC c1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
VC c1 0 0
.control
op
print @m.xn.msky130_fd_pr__nfet_01v8[vth] @m.xp.msky130_fd_pr__pfet_01v8[vth] i(vr) @c.xc.c1[capacitance]
.endc
"""


class LabelError(ValueError):
    """A reading is missing or garbled, or a label names no corner of the kit."""


def kit_files(root, process, res, cap):
    """The kit's files (paths as strings) that a corner of this label loads, in the kit's order."""
    if process not in PROCESSES:
        raise LabelError(f"{process!r} is not a process corner of the kit ({', '.join(PROCESSES)})")
    passive = {"typ": "nom", "nom": "nom", "low": "low", "high": "high"}
    if res not in passive or cap not in passive:
        raise LabelError(f"res {res!r} or cap {cap!r} is not typ, low or high")
    folder = f"{root}/continuous"
    return [f"{folder}/parameters_fet_{process}.spice", f"{folder}/parameters_res_{passive[res]}.spice",
            f"{folder}/parameters_cap_{passive[cap]}.spice"] + [
        f"{folder}/models_{part}.spice" for part in ("global", "fet", "resistors", "capacitors")]


def reference_deck(root, process, res, cap, temp):
    """A deck that loads the kit's files for a label and prints the four readings."""
    cards = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    cards += [f'.include "{path}"' for path in kit_files(root, process, res, cap)]
    return "* corner reference\n" + "\n".join(cards) + f"\n.temp {temp}\n" + PROBE_CIRCUIT + ".end\n"


def header_deck(header):
    """A deck that loads a run's header and prints the four readings."""
    return f'* corner as loaded\n.include "{header}"\n' + PROBE_CIRCUIT + ".end\n"


def readings(log_text):
    """The four readings from ngspice's printed lines; LabelError if one is missing or not a finite number."""
    patterns = {
        "vth_n": r"@m\.xn\.msky130_fd_pr__nfet_01v8\[vth\]\s*=\s*(\S+)",
        "vth_p": r"@m\.xp\.msky130_fd_pr__pfet_01v8\[vth\]\s*=\s*(\S+)",
        "i_res": r"^\s*i\(vr\)\s*=\s*(\S+)",
        "c_mim": r"@c\.xc\.c1\[capacitance\]\s*=\s*(\S+)",
    }
    found = {}
    for name, pattern in patterns.items():
        match = re.search(pattern, log_text, re.I | re.M)
        if not match:
            raise LabelError(f"ngspice printed no reading {name}")
        try:
            value = float(match[1])
        except ValueError:
            raise LabelError(f"the reading {name} is {match[1]!r}, not a number") from None
        if not math.isfinite(value):
            raise LabelError(f"the reading {name} is not finite")
        found[name] = value
    return found


def same(a, b, names, rel=1e-6):
    return all(math.isclose(a[name], b[name], rel_tol=rel, abs_tol=1e-18) for name in names)


def match(loaded, references, label):
    """1 if the loaded readings equal the label's reference and differ from every other label's; else 0.

    references maps (process, passive) to readings: process labels compare the transistor readings,
    passive labels ("res/cap" as "nom", "low" or "high") the resistor and capacitor readings.
    label is (process, passive). Returns (0 or 1, reason).
    """
    process, passive = label
    if (process, passive) not in references:
        raise LabelError(f"no reference for the label {label}")
    own = references[(process, passive)]
    if not same(loaded, own, FET):
        return 0, f"the transistors are not those of process {process}"
    if not same(loaded, own, PASSIVE):
        return 0, f"the resistor and capacitor are not those of corner {passive}"
    others = [p for p in PROCESSES if p != process and (p, passive) in references and same(loaded, references[(p, passive)], FET)]
    if others:
        return 0, f"the transistor readings do not tell process {process} from {', '.join(others)}"
    others = [q for q in PASSIVES if q != passive and (process, q) in references and same(loaded, references[(process, q)], PASSIVE)]
    if others:
        return 0, f"the passive readings do not tell corner {passive} from {', '.join(others)}"
    return 1, "the loaded models are the label's"
