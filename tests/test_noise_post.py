"""The noise bench's post: the window-weighted integral, the input referral, the shares, T, and bad input."""

import importlib.util
import io
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.special import sici

from lahtr.wave import WaveError

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("noise_post", ROOT / "benches" / "noise_post.py")
noise_post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(noise_post)

VDD = 1.8
T_INT = 0.33e-9
G0 = 3.0e-4  # A/V from the rail
F = np.logspace(3, 11, 81)  # ngspice's dec 10 from 1 kHz to 100 GHz
S_PAIR = 4.5e-12  # A/sqrt(Hz), white, each pair device
S_TAIL = 0.3e-12
S_NET, F_POLE = 2.0e-12, 160e6  # each network side: a first-order low-pass density
S_BENCH = 0.05e-12

PAIR_DEVICE = "onoise.m.xfs.xm{}.msky130_fd_pr__nfet_01v8"
NET_DEVICE = "onoise_r.{}.xrt1.rbody"


def window_integral(a, b, t):
    """Exact integral of sinc(pi f t)^2 df from a to b (Hz), by the sine integral."""

    def antiderivative(x):
        return sici(2 * np.pi * x)[0] / np.pi + (np.cos(2 * np.pi * x) - 1) / (2 * np.pi ** 2 * x)

    return (antiderivative(b * t) - antiderivative(a * t)) / t


def low_pass_average(density, f_pole, t):
    """Variance of the average over t of noise with one-sided density density^2 / (1 + (f/f_pole)^2)."""
    tau = 1 / (2 * np.pi * f_pole)
    sigma2 = density ** 2 * np.pi * f_pole / 2
    return 2 * sigma2 * (tau / t) * (1 - (tau / t) * (1 - np.exp(-t / tau)))


def expected():
    pair = 2 * S_PAIR ** 2 * window_integral(1e3, 1e11, T_INT)
    tail = S_TAIL ** 2 * window_integral(1e3, 1e11, T_INT)
    net = 2 * low_pass_average(S_NET, F_POLE, T_INT)
    bench = S_BENCH ** 2 * window_integral(1e3, 1e11, T_INT)
    refer = 0.55 / G0
    return {"pair": math.sqrt(pair) * refer, "first_stage": math.sqrt(pair + tail) * refer, "network": math.sqrt(net) * refer,
            "bench": math.sqrt(bench) * refer, "input": math.sqrt(pair + tail + net + bench) * refer}


def spectra(f=F, net_scale=(1.0, 1.0), outside=0.0, drop=None, gain_tilt=0.0):
    white = np.ones_like(f)
    net = S_NET / np.sqrt(1 + (f / F_POLE) ** 2)
    devices = {
        PAIR_DEVICE.format(1): S_PAIR * white,
        PAIR_DEVICE.format(2): S_PAIR * white,
        "onoise.m.xfs.xmt.msky130_fd_pr__nfet_01v8": S_TAIL * white,
        NET_DEVICE.format("xdiv"): net_scale[0] * net,
        NET_DEVICE.format("xref"): net_scale[1] * net,
        "onoise_rrail": S_BENCH * white,
        "onoise.m.xtcore.xfs.xm1.msky130_fd_pr__nfet_01v8": outside * white,
    }
    onoise = np.sqrt(sum(density ** 2 for density in devices.values()))
    # components, which the post must not count again
    for name in list(devices):
        if name.startswith("onoise."):
            devices[name + ".id"] = devices[name]
            devices[name + ".1overf"] = 0 * white
        else:
            devices[name + "_thermal"] = devices[name]
            devices[name + "_1overf"] = 0 * white
    for name in [name for name in devices if drop and name.startswith(drop)]:
        del devices[name]  # a device gone with its components
    found = {"frequency": f, "inoise_spectrum": onoise / (G0 * (1 + gain_tilt * f / f[0])), **devices, "onoise_spectrum": onoise}
    return found


def write_spectra(folder, found, twice="frequency"):
    names = ["frequency", twice, *[name for name in found if name != "frequency"]]
    lines = [" " + " ".join(names)]
    lines += [" ".join(f"{found[name][k]:.10e}" for name in names) for k in range(len(found["frequency"]))]
    (folder / noise_post.SPECTRA).write_text("\n".join(lines) + "\n")


def ramp(t, at, width=50e-12):
    return np.clip((t - at) / width + 0.5, 0, 1)


def transient(delays=(0.33e-9, 0.33e-9, 0.33e-9), winner="p"):
    t = np.arange(0, 11.5e-9, 2e-12)
    rises = [2.7e-9, 6.7e-9, 10.7e-9]
    clk = VDD * (1 - ramp(t, 0.7e-9) + sum(ramp(t, r) - ramp(t, r + 2e-9) for r in rises))
    out = VDD * sum(ramp(t, r + d) - ramp(t, r + 2.1e-9) for r, d in zip(rises, delays) if d is not None)
    low = np.zeros_like(t)
    dip = np.full_like(t, VDD)
    din = np.full_like(t, VDD)
    for r in rises:
        during = (t > r) & (t < r + 2e-9)
        dip[during] = VDD - 2.5e9 * (t[during] - r)
        din[during] = VDD - 2.0e9 * (t[during] - r)
    outp, outn = (out, low) if winner == "p" else (low, out)
    return {"time": t, "v(t_clk_i)": clk, "v(t_outp)": outp, "v(t_outn)": outn, "v(xtcore.dip)": dip, "v(xtcore.din)": din}


def write_transient(folder, found):
    names = noise_post.TRAN_COLUMNS
    lines = [" time " + " ".join(names)]
    lines += [" ".join(f"{found[name][k]:.10e}" for name in ["time", *names]) for k in range(len(found["time"]))]
    (folder / noise_post.TRANSIENT).write_text("\n".join(lines) + "\n")


def run(folder):
    stream = io.StringIO()
    code = noise_post.main([str(folder), str(VDD)], stream)
    figures, notes = {}, []
    for line in stream.getvalue().splitlines():
        if line.startswith("#"):
            notes.append(line)
        else:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, notes


# The low-pass density is interpolated log-log between ngspice's 10 points a decade, which reads
# its knee about 0.25 % low in power: 3e-3 in rms where a network share is in it.
TOLERANCE = {"pair": 1e-3, "first_stage": 1e-3, "bench": 1e-3, "network": 3e-3, "input": 3e-3}


def test_white_and_low_pass_noise_against_closed_forms():
    found = noise_post.estimate(spectra(), T_INT)
    for name, value in expected().items():
        assert found[name] == pytest.approx(value, rel=TOLERANCE[name]), name
    assert found["gain"] == pytest.approx(G0, rel=1e-9)


def test_white_noise_in_a_window_is_s2_over_2t():
    # the textbook answer, apart from the band's ends: an error of 2 in the window would show at once
    variance = noise_post.weighted(F, np.full_like(F, 1.0), T_INT)
    assert variance == pytest.approx(1 / (2 * T_INT), rel=5e-3)
    assert variance == pytest.approx(window_integral(1e3, 1e11, T_INT), rel=1e-4)
    assert noise_post.weighted(F, np.full_like(F, 1.0), 2 * T_INT) == pytest.approx(variance / 2, rel=5e-3)


def test_the_whole_bench_folder(tmp_path):
    write_spectra(tmp_path, spectra())
    write_transient(tmp_path, transient())
    code, figures, notes = run(tmp_path)
    assert code == 0
    want = expected()
    assert figures["input_noise_mv"] == pytest.approx(want["input"] * 1e3, rel=3e-3)
    assert figures["network_mv"] == pytest.approx(want["network"] * 1e3, rel=3e-3)
    assert figures["pair_mv"] == pytest.approx(want["pair"] * 1e3, rel=1e-3)
    assert figures["t_int_ns"] == pytest.approx(0.33, abs=2e-4)
    assert figures["release_v"] == pytest.approx(VDD - (2.5e9 + 2.0e9) / 2 * 0.33e-9, abs=2e-3)
    assert notes and all("estimate" in line.lower() for line in notes)


def test_integration_time_and_its_failures():
    t_int, release, decisions = noise_post.integration_time(transient(), VDD)
    assert t_int == pytest.approx(0.33e-9, abs=0.2e-12)
    assert decisions == 2  # the first decision is start-up
    with pytest.raises(WaveError, match="OUTN won"):
        noise_post.integration_time(transient(winner="n"), VDD)
    with pytest.raises(WaveError, match="no latch output"):
        noise_post.integration_time(transient(delays=(0.33e-9, None, 0.33e-9)), VDD)
    for delays in ((0.33e-9, 0.33e-9, 0.40e-9), (0.33e-9, 0.40e-9, 0.33e-9)):
        with pytest.raises(WaveError, match="not steady"):
            noise_post.integration_time(transient(delays=delays), VDD)


def test_a_silent_network_fails():
    with pytest.raises(WaveError, match="poly resistors"):
        noise_post.estimate(spectra(net_scale=(1.0, 0.0)), T_INT)
    with pytest.raises(WaveError, match="poly resistors"):
        noise_post.estimate(spectra(net_scale=(0.0, 1.0)), T_INT)


def test_noise_from_outside_the_first_stage_circuit_fails():
    with pytest.raises(WaveError, match="outside"):
        noise_post.estimate(spectra(outside=1e-12), T_INT)


def test_a_missing_device_fails_the_sum():
    with pytest.raises(WaveError, match="add up"):
        noise_post.estimate(spectra(drop=PAIR_DEVICE.format(2)), T_INT)


def test_a_gain_that_is_not_flat_fails():
    with pytest.raises(WaveError, match="flat"):
        noise_post.estimate(spectra(gain_tilt=0.01), T_INT)


def test_a_narrow_band_fails():
    with pytest.raises(WaveError, match="spectra run"):
        noise_post.estimate(spectra(f=np.logspace(3, 10, 71)), T_INT)


def test_missing_files_fail(tmp_path):
    assert run(tmp_path)[0] == 1
    write_spectra(tmp_path, spectra())
    assert run(tmp_path)[0] == 1  # no transient
    write_transient(tmp_path, transient())
    (tmp_path / noise_post.SPECTRA).unlink()
    assert run(tmp_path)[0] == 1


def test_garbled_spectra_fail(tmp_path):
    write_transient(tmp_path, transient())
    write_spectra(tmp_path, spectra())
    path = tmp_path / noise_post.SPECTRA
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]) + "\n")
    assert run(tmp_path)[0] == 1
    path.write_text("\n".join(lines[:5] + [lines[5][:50]] + lines[6:]) + "\n")
    assert run(tmp_path)[0] == 1
    path.write_text("")
    assert run(tmp_path)[0] == 1
    write_spectra(tmp_path, spectra(), twice="onoise_spectrum")  # a name twice that is not the scale
    assert run(tmp_path)[0] == 1
