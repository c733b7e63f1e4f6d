"""The start-up trim search (rtl/lahtr_cal.sv) in ngspice through d_cosim (Icarus), around the whole detector."""

import subprocess
from pathlib import Path

import numpy as np

from . import register, wave
from .fixture import CLOCK_EDGE, FIRST_FALL, PERIOD, TRIM_EDGE, VREF, defines, rise_time

PINS = ["trim4", "trim3", "trim2", "trim1", "trim0", "splitp", "splitn"]
CODE = ["code4", "code3", "code2", "code1", "code0"]
RESET_END = 1.0e-9
CAL_START = rise_time(1) + 0.5e-9  # high from here to the third rising edge: the search starts at the second
CAL_END = rise_time(3) + 0.5e-9
DECISIONS = 25  # the search takes 19 or 20 rising edges from the one that starts it
SOURCES = ["benches/cal/cal_cosim.sv", "rtl/lahtr_cal.sv"]


class CosimError(RuntimeError):
    """The search could not be built, run or read."""


def compile_search(root, target):
    """Compile the search and its d_cosim wrapper with Icarus into target (a vvp file)."""
    command = ["iverilog", "-g2012", "-o", str(target)] + [str(Path(root) / source) for source in SOURCES]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise CosimError("iverilog is not on PATH") from None
    if done.returncode != 0 or not Path(target).exists():
        raise CosimError(f"iverilog failed: {done.stderr.strip() or done.stdout.strip()}")
    return Path(target)


def deck(header, netlist, root, vvp, avdd, rail=1.70, vref=VREF):
    """A testbench deck: the detector with its trim pins driven by the search, the rail held at `rail`."""
    root = Path(root)
    includes = [f'.include "{header}"', f'.include "{netlist}"']
    if not defines(netlist, "core"):
        includes.append(f'.include "{root / "circuits" / "core.spice"}"')
    includes.append(f'.include "{root / "circuits" / "lahtr.spice"}"')
    half = avdd / 2
    outputs = [f"{pin}_drv" for pin in PINS] + [f"{name}_drv" for name in CODE] + ["done_drv"]
    return "\n".join([
        "* lahtr with its start-up trim search in d_cosim (written by lahtr/cosim.py)",
        *includes,
        f".model search d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"]",
        f".model to_logic adc_bridge in_low={half:.6g} in_high={half:.6g} rise_delay=1p fall_delay=1p",
        f".model to_pin dac_bridge out_low=0 out_high={avdd:.6g} t_rise={TRIM_EDGE:.3g} t_fall={TRIM_EDGE:.3g}",
        f"VAVDD avdd 0 dc {avdd:.6g}",
        f"VRAIL rail_src 0 dc {rail:.9g}",
        "RRAIL rail_src vsense 2",
        f"VREFS vref_src 0 dc {vref:.9g}",
        "RREF vref_src vref 50",
        f"VCLK clk_src 0 pulse({avdd:.6g} 0 {FIRST_FALL:.3g} {CLOCK_EDGE:.3g} {CLOCK_EDGE:.3g} {PERIOD / 2 - CLOCK_EDGE:.6g} {PERIOD:.3g})",
        "RCLK clk_src clk 100",
        f"VRST rst_n 0 pwl(0 0 {RESET_END:.4e} 0 {RESET_END + TRIM_EDGE:.4e} {avdd:.6g})",
        f"VCAL cal 0 pwl(0 0 {CAL_START:.4e} 0 {CAL_START + TRIM_EDGE:.4e} {avdd:.6g} {CAL_END:.4e} {avdd:.6g} {CAL_END + TRIM_EDGE:.4e} 0)",
        f"VSEL trim_sel 0 dc {avdd:.6g}",
        "VLOW low 0 dc 0",
        "ain [clk rst_n cal trim_sel low low low low low flag] [d_clk d_rst_n d_cal d_sel d_t4 d_t3 d_t2 d_t1 d_t0 d_flag] to_logic",
        "asearch [d_clk d_rst_n d_cal d_sel d_t4 d_t3 d_t2 d_t1 d_t0 d_flag] "
        "[d_a4 d_a3 d_a2 d_a1 d_a0 d_sp d_sn d_c4 d_c3 d_c2 d_c1 d_c0 d_done] search",
        "aout [d_a4 d_a3 d_a2 d_a1 d_a0 d_sp d_sn d_c4 d_c3 d_c2 d_c1 d_c0 d_done] [" + " ".join(outputs) + "] to_pin",
        *[f"RP{index} {pin}_drv {pin} 1k" for index, pin in enumerate(PINS)],
        "XDUT vsense vref clk " + " ".join(PINS) + " flag avdd 0 lahtr",
        "CFLAG flag 0 5f",
        ".save time v(clk) v(flag) " + " ".join(f"v({pin})" for pin in PINS)
        + " " + " ".join(f"v({name}_drv)" for name in CODE) + " v(done_drv) " + " ".join(register.latch_nodes()),
        ".end",
    ]) + "\n"


def stop_time():
    return rise_time(DECISIONS) + 1.0e-9


def level(time, values, at, avdd, what):
    """0/1 of a logic node at a time; an undecided level (between 20% and 80% of AVDD) is an error."""
    value = float(np.interp(at, time, values))
    if value <= 0.2 * avdd:
        return 0
    if value >= 0.8 * avdd:
        return 1
    raise CosimError(f"{what} reads {value:.3f} V at {at * 1e9:.2f} ns, neither 0 nor 1")


def code_of(bits):
    """The code -15..+15 of sign-magnitude bits [sign, b3, b2, b1, b0]."""
    if len(bits) != 5 or any(bit not in (0, 1) for bit in bits):
        raise CosimError(f"{bits!r} is not five bits")
    magnitude = sum(bit << shift for bit, shift in zip(bits[1:], (3, 2, 1, 0)))
    return -magnitude if bits[0] else magnitude


def state_of(bits):
    """A state (code, or (code, "p"/"n")) from the seven pins [TRIM4..TRIM0, SPLITP, SPLITN]."""
    if len(bits) != 7:
        raise CosimError(f"{bits!r} is not seven pins")
    code = code_of(bits[:5])
    if bits[5] and bits[6]:
        raise CosimError("both split lines are set")
    if bits[5]:
        return (code, "p")
    if bits[6]:
        return (code, "n")
    return code


def result(record, avdd):
    """(CAL's final code, [(state held at each decision, FLAG read after it)]) from a record {name: array}
    with 'time'. The search must have finished (CAL_DONE high at the end)."""
    time = record["time"]
    end = time[-1]
    if level(time, record["v(done_drv)"], end, avdd, "CAL_DONE") != 1:
        raise CosimError("CAL_DONE is still low at the end of the run: the search did not finish")
    final = code_of([level(time, record[f"v({name}_drv)"], end, avdd, name) for name in CODE])
    edges = wave.crossings(time, record["v(clk)"], avdd / 2, "rise")
    steps = []
    for edge in edges:
        if edge + 3.5e-9 > end:
            break
        held = state_of([level(time, record[f"v({pin})"], edge - 0.1e-9, avdd, pin) for pin in PINS])
        flag = level(time, record["v(flag)"], edge + 3.5e-9, avdd, "FLAG")
        steps.append((held, flag))
    return final, steps


def held_state(record, avdd):
    """The state that the analog register holds at the end of the run, read from its latches' Q nodes."""
    time = record["time"]
    return state_of([level(time, record[node], time[-1], avdd, node) for node in register.latch_nodes()])
