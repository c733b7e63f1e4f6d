"""The corner-label comparison: known readings, a swapped label, and garbled ngspice output."""

import pytest

from lahtr.labels import LabelError, match, readings

# Readings of five processes (thresholds differ) and three passive corners (resistor current and MIM differ).
FET = {"tt": (0.770, 0.626), "ss": (0.831, 0.807), "ff": (0.705, 0.470), "sf": (0.820, 0.520), "fs": (0.716, 0.760)}
PASSIVE = {"nom": (-2.00e-4, 2.06e-13), "high": (-1.82e-4, 2.34e-13), "low": (-2.25e-4, 1.80e-13)}


def reading(process, passive):
    (vth_n, vth_p), (i_res, c_mim) = FET[process], PASSIVE[passive]
    return {"vth_n": vth_n, "vth_p": vth_p, "i_res": i_res, "c_mim": c_mim}


def references(passive="nom", process="tt"):
    found = {(p, passive): reading(p, passive) for p in FET}
    found |= {(process, q): reading(process, q) for q in PASSIVE}
    return found


@pytest.mark.parametrize("process, passive", [("ss", "high"), ("ff", "low"), ("tt", "nom"), ("sf", "nom")])
def test_the_label_that_was_loaded_matches(process, passive):
    assert match(reading(process, passive), references(passive, process), (process, passive))[0] == 1


@pytest.mark.parametrize("loaded, label", [(("tt", "nom"), ("ss", "nom")), (("sf", "nom"), ("fs", "nom")),
                                           (("fs", "nom"), ("sf", "nom")), (("ss", "nom"), ("ss", "high")),
                                           (("ss", "high"), ("ss", "low"))])
def test_a_wrong_label_fails_in_either_order(loaded, label):
    assert match(reading(*loaded), references(label[1], label[0]), label)[0] == 0


def test_labels_that_the_readings_can_not_tell_apart_fail():
    refs = references("nom", "sf")
    refs[("fs", "nom")] = dict(refs[("sf", "nom")])  # fs would read as sf: the check can't discriminate
    assert match(reading("sf", "nom"), refs, ("sf", "nom"))[0] == 0


def test_readings_from_ngspice_output():
    text = ("@m.xn.msky130_fd_pr__nfet_01v8[vth] = 7.698800e-01\n@m.xp.msky130_fd_pr__pfet_01v8[vth] = 6.259500e-01\n"
            "i(vr) = -2.002200e-04\n@c.xc.c1[capacitance] = 2.060500e-13\n")
    assert readings(text) == {"vth_n": 0.76988, "vth_p": 0.62595, "i_res": -2.0022e-4, "c_mim": 2.0605e-13}


@pytest.mark.parametrize("text", ["", "@m.xn.msky130_fd_pr__nfet_01v8[vth] = 0.7\n",
                                  "@m.xn.msky130_fd_pr__nfet_01v8[vth] = nan\n@m.xp.msky130_fd_pr__pfet_01v8[vth] = 0.6\n"
                                  "i(vr) = -2e-4\n@c.xc.c1[capacitance] = 2e-13\n",
                                  "@m.xn.msky130_fd_pr__nfet_01v8[vth] = abc\n"])
def test_missing_or_garbled_readings_fail(text):
    with pytest.raises(LabelError):
        readings(text)


def test_an_unknown_label_fails():
    with pytest.raises(LabelError):
        match(reading("tt", "nom"), references(), ("nokit", "nom"))
