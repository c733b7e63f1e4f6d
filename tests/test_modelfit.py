import math

import pytest

from lahtr import modelfit
from lahtr.modelfit import CHECKED, FIT_HIGH, FIT_LOW, Fit, FitError

VREF = 0.935
TRUE = Fit(offset=1.3e-3, gain_n=0.150, fraction_n=0.0125, gain_p=0.140, fraction_p=0.0115, split_n=1.52, split_p=1.47,
           supply_offset=4e-3, supply_trim=0.08, memory=0.3e-3, delay=0.95e-9)


def measured(states, avdd, truth=TRUE):
    return {state: truth.threshold(state, avdd, VREF) for state in states}


def test_fit_recovers_every_parameter():
    found = modelfit.fit(measured(FIT_LOW, 1.71), measured(FIT_HIGH, 1.89), TRUE.memory, TRUE.delay, VREF)
    for name, value in vars(TRUE).items():
        assert getattr(found, name) == pytest.approx(value, rel=1e-6, abs=1e-12), name


def test_fitted_model_predicts_the_checked_states():
    found = modelfit.fit(measured(FIT_LOW, 1.71), measured(FIT_HIGH, 1.89), TRUE.memory, TRUE.delay, VREF)
    for avdd in (1.71, 1.89):
        for state in CHECKED:
            assert found.threshold(state, avdd, VREF) == pytest.approx(TRUE.threshold(state, avdd, VREF), abs=1e-9)


def test_known_shifts():
    # +1 removes one DIN unit: 150 mV ln(1/(1 - 0.0125)) = 1.8868 mV up; -1 one DIP unit: 1.6193 mV down
    assert TRUE.trim(1) == pytest.approx(1.8868e-3, abs=1e-7)
    assert TRUE.trim(-1) == pytest.approx(-1.6193e-3, abs=1e-7)
    # (-1, "n"): DIN loses 1.52, DIP 1: net about half a step up
    assert TRUE.trim((-1, "n")) == pytest.approx(0.150 * math.log(1 / (1 - 0.0125 * 1.52)) - 1.6193e-3, abs=1e-7)
    assert 0.3 < TRUE.trim((-1, "n")) / TRUE.trim(1) < 0.7
    assert TRUE.trim((1, "p")) < 0 < TRUE.trim((-1, "n"))
    # steps grow with the code
    assert TRUE.trim(15) - TRUE.trim(14) > TRUE.trim(1) - TRUE.trim(0)


def test_supply_term_signs():
    assert TRUE.threshold(0, 1.89, VREF) - TRUE.threshold(0, 1.71, VREF) == pytest.approx(4e-3 * 0.18, abs=1e-12)
    assert TRUE.trim(15, 1.89) > TRUE.trim(15, 1.71) > 0
    assert TRUE.trim(-15, 1.89) < TRUE.trim(-15, 1.71) < 0


def test_solve_side_known_answer_and_bad_input():
    gain, fraction = modelfit.solve_side(0.150 * math.log(1 / 0.99), 0.150 * math.log(1 / 0.85))
    assert gain == pytest.approx(0.150, rel=1e-9)
    assert fraction == pytest.approx(0.01, rel=1e-9)
    with pytest.raises(FitError):
        modelfit.solve_side(-1e-3, 20e-3)  # a side that moves the wrong way
    with pytest.raises(FitError):
        modelfit.solve_side(2e-3, 10e-3)  # fifteen units shifting only five first steps


def test_missing_or_garbled_inputs_fail():
    low, high = measured(FIT_LOW, 1.71), measured(FIT_HIGH, 1.89)
    del low[(1, "p")]
    with pytest.raises(FitError):
        modelfit.fit(low, high, TRUE.memory, TRUE.delay, VREF)
    with pytest.raises(FitError):
        modelfit.fit(measured(FIT_LOW, 1.71), high, float("nan"), TRUE.delay, VREF)
    with pytest.raises(ValueError):
        modelfit.removed((3, "x"))
    with pytest.raises(ValueError):
        modelfit.removed(16)


def test_guess_near_truth():
    known = measured([0, 1, -1, 15, -15], 1.71)
    for state in CHECKED:
        assert modelfit.guess(state, known) == pytest.approx(TRUE.threshold(state, 1.71, VREF), abs=0.3e-3)
    with pytest.raises(FitError):
        modelfit.guess(3, {1: 0.93})


def test_parameters_use_the_model_names_and_units():
    values = TRUE.parameters()
    assert values["OFFSET"] == 1.3e-3 and values["G_P"] == 0.140 and values["R_N"] == 1.52
    assert values["D5"] == pytest.approx(0.95)  # ns
    assert set(values) == {"OFFSET", "G_N", "X_N", "G_P", "X_P", "R_N", "R_P", "SUPPLY_A", "SUPPLY_B", "MEMORY", "D5"}


def test_a_side_whose_steps_shrink_fits_too():
    gain, fraction = modelfit.solve_side(1.8e-3, 14.9 * 1.8e-3)
    assert fraction < 0 and gain < 0
    assert modelfit.removal(gain, fraction, 1) == pytest.approx(1.8e-3, rel=1e-9)
    assert modelfit.removal(gain, fraction, 15) == pytest.approx(14.9 * 1.8e-3, rel=1e-9)
    assert modelfit.removal(gain, fraction, 8) < 8 * 1.8e-3  # concave
    gain, fraction = modelfit.solve_side(1.8e-3, 15 * 1.8e-3)  # exactly linear
    assert modelfit.removal(gain, fraction, 7) == pytest.approx(7 * 1.8e-3, rel=1e-6)
