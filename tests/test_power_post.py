"""The power bench's post: the average over whole cycles after start-up, signs, and failures on bad input."""

import importlib.util
import io
from pathlib import Path

import numpy as np
import pytest

from lahtr.wave import WaveError

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("power_post", ROOT / "benches" / "power_post.py")
power_post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(power_post)

VDD, VCORE = 1.8, 1.8
STEP = 5e-12
T = np.arange(0, 51e-9 + STEP / 2, STEP)
RISES = 2.6e-9 + 4e-9 * np.arange(13)  # 13 rising edges: 9 whole cycles after the first three
I_DC = 50e-6  # A drawn from AVDD all the time
SPIKE_PEAK, SPIKE_WIDTH = 2e-3, 100e-12  # a triangle 1 ns after each rising edge: 0.1 pC, 25 uA on average
START_UP = 5e-3  # A over the first 14 ns, which the average must leave out
I_RAIL = 18e-6
V_SENSE = VCORE - 2 * I_RAIL
AVDD_UW = VDD * (I_DC + 0.5 * SPIKE_PEAK * SPIKE_WIDTH / 4e-9) * 1e6  # 135 uW
RAIL_UW = V_SENSE * I_RAIL * 1e6  # 32.4 uW


def ramp(t, at, width=50e-12):
    return np.clip((t - at) / width + 0.5, 0, 1)


def record(t=T, rises=RISES, flag_high_at=None, sign=1.0, droop=0.0):
    clk = VDD * (1 - ramp(t, 0.5e-9) + sum(ramp(t, r) - ramp(t, r + 2e-9) for r in rises))
    spikes = sum(SPIKE_PEAK * np.clip(1 - np.abs(t - r - 1e-9) / (SPIKE_WIDTH / 2), 0, None) for r in rises)
    i_avdd = -(I_DC + spikes + START_UP * (t < 14e-9))
    flag = np.zeros_like(t) if flag_high_at is None else VDD * ramp(t, flag_high_at)
    vsense = np.full_like(t, V_SENSE) - droop * ramp(t, 30e-9, 2e-9)
    return {"time": t, "v(avdd)": np.full_like(t, VDD), "i(vavdd)": sign * i_avdd, "v(vsense)": vsense,
            "i(vrail)": np.full_like(t, -I_RAIL), "v(clk)": clk, "v(flag)": flag}


def write(folder, found, columns=power_post.COLUMNS):
    lines = [" time " + " ".join(columns)]
    lines += [" ".join(f"{found[name][k]:.10e}" for name in ["time", *columns]) for k in range(len(found["time"]))]
    (folder / power_post.FILE).write_text("\n".join(lines) + "\n")


def run(folder):
    stream = io.StringIO()
    code = power_post.main([str(folder), str(VDD), str(VCORE)], stream)
    figures = {}
    for line in stream.getvalue().splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures


def test_known_average_over_whole_cycles_after_start_up(tmp_path):
    write(tmp_path, record())
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["avdd_uw"] == pytest.approx(AVDD_UW, rel=1e-3)
    assert figures["rail_uw"] == pytest.approx(RAIL_UW, rel=1e-4)
    assert figures["power_uw"] == pytest.approx(AVDD_UW + RAIL_UW, rel=1e-3)


def test_window_is_nine_cycles_from_the_fourth_rising_edge():
    found = power_post.measure(record(), VDD, VCORE)
    assert found["cycles"] == 9
    assert found["start"] == pytest.approx(RISES[3], abs=1e-12)
    assert found["stop"] == pytest.approx(RISES[-1], abs=1e-12)


def test_mean_over_interpolates_the_ends():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 1.0, 2.0])  # y = t
    assert power_post.mean_over(t, y, 0.5, 1.5) == pytest.approx(1.0)
    assert power_post.mean_over(t, y, 0.0, 0.5) == pytest.approx(0.25)
    with pytest.raises(WaveError):
        power_post.mean_over(t, y, 1.0, 2.5)


def test_swapped_sign_fails(tmp_path):
    write(tmp_path, record(sign=-1.0))
    assert run(tmp_path)[0] == 1


def test_missing_file_fails(tmp_path):
    assert run(tmp_path)[0] == 1
    assert run(tmp_path / "absent")[0] == 1


def test_garbled_file_fails(tmp_path):
    write(tmp_path, record())
    path = tmp_path / power_post.FILE
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run(tmp_path)[0] == 1
    path.write_text("\n".join(lines[:1] + [line[:40] for line in lines[1:]]) + "\n")  # cut columns
    assert run(tmp_path)[0] == 1
    path.write_text("")
    assert run(tmp_path)[0] == 1


def test_missing_column_fails(tmp_path):
    write(tmp_path, record(), columns=[name for name in power_post.COLUMNS if name != "i(vrail)"])
    assert run(tmp_path)[0] == 1


def test_too_few_cycles_fail(tmp_path):
    short = T <= 30e-9  # six rising edges: two whole cycles after the first three
    write(tmp_path, {name: values[short] for name, values in record().items()})
    assert run(tmp_path)[0] == 1


def test_unequal_cycles_fail():
    rises = RISES.copy()
    rises[6:] += 0.5e-9
    with pytest.raises(WaveError, match="not one period"):
        power_post.measure(record(rises=rises), VDD, VCORE)


def test_a_flag_with_the_rail_held_high_fails(tmp_path):
    write(tmp_path, record(flag_high_at=25e-9))
    assert run(tmp_path)[0] == 1


def test_a_drooping_rail_fails():
    with pytest.raises(WaveError, match="held"):
        power_post.measure(record(droop=0.05), VDD, VCORE)
