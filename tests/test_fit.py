import re

import numpy as np
import pytest

from lo6g import fit
from lo6g.budget import peaks
from lo6g.fit import FitError, Model, Run

LP, LS, KM = 1.25e-9, 1.07e-9, 0.72
CP, CS0 = 141e-15, 60e-15
CODES = np.arange(64)

# bank with a fixed MIM and units 1 % apart, and the tail of 22 units and six legs
CBANK = 397e-15 + 4.05e-15 * CODES * (1 + 0.01 * np.sin(CODES))
ITAIL = 100e-6 * (22 + CODES / 4)


def true_model(ki=3e-12, kv=0.0, kt=0.0):
    return Model(LP, LS, KM, CP, CS0, ki, kv, kt, CBANK, ITAIL, (1.08, 1.32), (-40, 85))


def runs_of(model, codes, vdd=1.2, temperature=27.0):
    return [Run(int(code), model.frequency(int(code), vdd, temperature), vdd, temperature) for code in codes]


def cp_from_peaks(model, code=32):
    f1, f2 = peaks(LP, LS, KM, CP, model.secondary(code, 1.2, 27.0))
    return fit.primary_from_peaks(LP, LS, KM, f1, f2)[0]


# Known answers

def test_ideal_tank_reproduced_at_every_code():
    model = true_model()
    result = fit.fit(LP, LS, KM, CBANK, ITAIL, runs_of(model, [0, 21, 42, 63]), cp=cp_from_peaks(model))
    assert np.max(np.abs(result.model.frequencies(1.2, 27) - model.frequencies(1.2, 27))) < 0.2e6
    assert result.model.cp == pytest.approx(CP, rel=1e-6)
    assert result.model.cs0 == pytest.approx(CS0, rel=1e-4)
    assert result.residual_max < 1e3


@pytest.mark.parametrize("ki", [4e-12, -4e-12, 0.0])
def test_known_ki_returned(ki):
    model = true_model(ki)
    result = fit.fit(LP, LS, KM, CBANK, ITAIL, runs_of(model, [0, 21, 42, 63]), cp=CP)
    assert result.model.ki == pytest.approx(ki, abs=0.01e-12)
    assert result.model.cs0 == pytest.approx(CS0, rel=1e-4)


def test_supply_and_temperature_terms():
    model = true_model(3e-12, kv=-8e-15, kt=0.05e-15)
    runs = runs_of(model, [0, 21, 42, 63]) + runs_of(model, [10, 50], vdd=1.08) + runs_of(model, [30], temperature=85)
    result = fit.fit(LP, LS, KM, CBANK, ITAIL, runs, cp=CP)
    assert result.model.kv == pytest.approx(-8e-15, rel=1e-3)
    assert result.model.kt == pytest.approx(0.05e-15, rel=1e-3)
    assert result.model.frequency(5, 1.32, -40) == pytest.approx(model.frequency(5, 1.32, -40), abs=0.2e6)


def test_cp_fitted_where_the_bank_spans_enough():
    # A bank without its fixed MIM spans Cs by 6 to 1, and f1 alone then parts Cp from Cs0.
    cbank = 4.05e-15 * CODES
    model = Model(LP, LS, KM, CP, 100e-15, 3e-12, 0, 0, cbank, ITAIL)
    result = fit.fit(LP, LS, KM, cbank, ITAIL, runs_of(model, [0, 10, 21, 32, 42, 53, 63]))
    assert result.model.cp == pytest.approx(CP, rel=1e-3)
    assert result.model.cs0 == pytest.approx(100e-15, rel=1e-3)


def test_peaks_give_both_capacitances():
    f1, f2 = peaks(LP, LS, KM, 156e-15, 549e-15)
    cp, cs = fit.primary_from_peaks(LP, LS, KM, f1, f2)
    assert cp == pytest.approx(156e-15, rel=1e-9)
    assert cs == pytest.approx(549e-15, rel=1e-9)


def test_steps_fall_with_the_code():
    assert list(fit.steps([6.5e9, 6.48e9, 6.47e9])) == pytest.approx([20e6, 10e6])


# Input that can't determine the fit

def test_runs_with_one_tail_current():
    itail = np.where(CODES < 16, 2.4e-3, 2.8e-3)
    model = Model(LP, LS, KM, CP, CS0, 3e-12, 0, 0, CBANK, itail)
    with pytest.raises(FitError, match="same Itail"):
        fit.fit(LP, LS, KM, CBANK, itail, runs_of(model, [0, 5, 10, 15]), cp=CP)


def test_two_runs_for_three_unknowns():
    with pytest.raises(FitError, match="2 runs can't determine 3 unknowns"):
        fit.fit(LP, LS, KM, CBANK, ITAIL, runs_of(true_model(), [0, 63]))


def test_cp_free_with_the_fixed_mim_returned():
    result = fit.fit(LP, LS, KM, CBANK, ITAIL, runs_of(true_model(), [0, 21, 42, 63]))
    assert result.model.cp == pytest.approx(CP, rel=1e-4)
    assert result.model.cs0 == pytest.approx(CS0, rel=1e-3)


def test_cp_free_with_codes_bunched_is_undetermined():
    with pytest.raises(FitError, match="undetermined"):
        fit.fit(LP, LS, KM, CBANK, ITAIL, runs_of(true_model(), [20, 22, 24, 26]))


def test_negative_cs0_allowed_where_the_secondary_is_positive():
    model = Model(LP, LS, KM, 240e-15, -55e-15, 4e-12, 0, 0, CBANK, ITAIL)
    result = fit.fit(LP, LS, KM, CBANK, ITAIL, runs_of(model, [0, 21, 42, 63]))
    assert result.model.cs0 == pytest.approx(-55e-15, rel=1e-3)


def test_primary_that_is_no_capacitance():
    with pytest.raises(FitError, match="no tank|no capacitance"):
        fit.fit(LP, LS, KM, CBANK, ITAIL, runs_of(true_model(), [0, 21, 42, 63]), cp=-10e-15)


def test_codes_too_close_for_ki():
    with pytest.raises(FitError, match="prediction is uncertain"):
        fit.fit(LP, LS, KM, CBANK, ITAIL, runs_of(true_model(), [0, 1, 2]), cp=CP)


def test_supply_change_that_no_run_separates():
    model = true_model()
    runs = runs_of(model, [0]) + runs_of(model, [63], vdd=1.08)
    with pytest.raises(FitError, match="2 runs can't determine 3 unknowns"):
        fit.fit(LP, LS, KM, CBANK, ITAIL, runs, cp=CP)


def test_residual_beyond_the_form():
    runs = runs_of(true_model(), [0, 21, 42, 63])
    runs[1] = Run(21, runs[1].frequency + 20e6)
    with pytest.raises(FitError, match="the form leaves"):
        fit.fit(LP, LS, KM, CBANK, ITAIL, runs, cp=CP)


def test_code_outside_the_bank():
    runs = runs_of(true_model(), [0, 21, 42]) + [Run(64, 5.4e9)]
    with pytest.raises(FitError, match="code 64"):
        fit.fit(LP, LS, KM, CBANK, ITAIL, runs, cp=CP)


def test_peak_ratio_below_the_coupling():
    with pytest.raises(FitError, match="below what km"):
        fit.primary_from_peaks(LP, LS, KM, 6e9, 12e9)


def test_model_outside_its_supply():
    model = fit.fit(LP, LS, KM, CBANK, ITAIL, runs_of(true_model(), [0, 21, 42, 63], vdd=1.08), cp=CP).model
    model.frequency(10, 1.08, 27)
    with pytest.raises(FitError, match="1.08 V alone"):
        model.frequency(10, 1.32, 27)


# Files

def test_parameters_round_trip(tmp_path):
    model = fit.fit(LP, LS, KM, CBANK, ITAIL, runs_of(true_model(), [0, 21, 42, 63]), cp=CP).model
    model.write(tmp_path / "model.txt")
    text = (tmp_path / "model.txt").read_text()
    assert text.startswith("lp_h 1.25") and "cbank_f 63 " in text
    again = Model.read(tmp_path / "model.txt")
    assert np.allclose(again.frequencies(), model.frequencies(), rtol=1e-9)
    assert again.fitted == ("cs0", "ki")
    assert again.conditions is None


def test_parameters_with_a_comment(tmp_path):
    model = true_model()
    model.write(tmp_path / "model.txt", "written at typical")
    assert (tmp_path / "model.txt").read_text().startswith("# written at typical\nlp_h ")
    assert np.allclose(Model.read(tmp_path / "model.txt").frequencies(), model.frequencies(), rtol=1e-9)


def test_conditions_round_trip(tmp_path):
    model = true_model(3e-12, kv=-8e-15, kt=0.05e-15)
    model.conditions = (1.32, -40.0)
    model.write(tmp_path / "model.txt")
    again = Model.read(tmp_path / "model.txt")
    assert again.conditions == (1.32, -40.0)
    assert again.frequency(10) == pytest.approx(model.frequency(10, 1.32, -40), rel=1e-9)
    assert again.frequency(10) != pytest.approx(model.frequency(10, 1.08, -40), rel=1e-6)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(FitError, match="no parameter file"):
        Model.read(tmp_path / "none.txt")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("cs0_f 6", "cs0_f x6"), "can't be read"),
    (lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("cbank_f 17 ")), "for 63 codes"),
    (lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("km ")), "lacks km"),
    (lambda text: re.sub(r"(?m)^kt_f_per_k .*$", "kt_f_per_k nan", text), "not finite"),
    (lambda text: re.sub(r"(?m)^cbank_f 5 .*$", "cbank_f 5 inf", text), "not finite"),
])
def test_garbled_parameter_file(tmp_path, change, message):
    path = tmp_path / "model.txt"
    true_model().write(path)
    path.write_text(change(path.read_text()))
    with pytest.raises(FitError, match=message):
        Model.read(path)


def test_runs_round_trip(tmp_path):
    runs = runs_of(true_model(), [0, 21, 42, 63], vdd=1.32, temperature=-40)
    fit.write_runs(runs, tmp_path / "runs.txt")
    assert fit.read_runs(tmp_path / "runs.txt") == [Run(run.code, pytest.approx(run.frequency, rel=1e-9), 1.32, -40)
                                                   for run in runs]


def test_missing_run_file(tmp_path):
    with pytest.raises(FitError, match="no run file"):
        fit.read_runs(tmp_path / "none.txt")


@pytest.mark.parametrize("text, message", [
    ("0 1.2 27 6.5e9\n21 1.2 27\n", "has 3 words"),
    ("0 1.2 27 6.5e9\n21 1.2 27 6.1x9\n", "not a number"),
    ("0 1.2 27 inf\n", "not finite"),
    ("# no runs\n", "no runs"),
])
def test_garbled_run_file(tmp_path, text, message):
    path = tmp_path / "runs.txt"
    path.write_text(text)
    with pytest.raises(FitError, match=message):
        fit.read_runs(path)
