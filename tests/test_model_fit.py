import math

import numpy as np
import pytest

from docent import model_fit
from docent.errors import MeasureError

NETWORK = {"runit": 20.0e3, "first": 0.99, "ron0": 250.0, "rf": 640.0e3}


def rarray_figures(runit, first, ron0, rf, source=200.0):
    rf_path = rf + ron0
    figures = {"rf_path_ohm": rf_path, "ron_rf_pct": 100 * ron0 / rf, "cvg_ff_c5": 1900.0}
    for c in range(6):
        string = (2 ** (5 - c) - 1 + first) * runit
        ron = ron0 / 2 ** c
        figures[f"gain_ratio_c{c}"] = rf_path / (string + ron + source)
        figures[f"ron_r1_pct_c{c}"] = 100 * ron / (string + source)
    return figures


def test_resistors_known_network():
    fitted = model_fit.resistors(rarray_figures(**NETWORK))
    for name, value in NETWORK.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6)
    assert fitted["cvg"] == pytest.approx(1.9e-12)


def test_resistors_rf_of_31_units_moves_the_gain():
    short = dict(NETWORK, rf=31 * 20.0e3)
    fitted = model_fit.resistors(rarray_figures(**short))
    gain = 20 * math.log10((fitted["rf"] + fitted["ron0"]) /
                           (fitted["first"] * fitted["runit"] + fitted["ron0"] / 32 + 200))
    assert gain == pytest.approx(20 * math.log10(32) - 0.276, abs=0.01)


def test_resistors_missing_figure_fails():
    figures = rarray_figures(**NETWORK)
    del figures["gain_ratio_c3"]
    with pytest.raises(MeasureError, match="gain_ratio_c3"):
        model_fit.resistors(figures)


def test_resistors_garbled_figure_fails():
    figures = rarray_figures(**NETWORK)
    figures["ron_rf_pct"] = "nan%"
    with pytest.raises(MeasureError):
        model_fit.resistors(figures)


def test_follower_resistance_known():
    rx, r1, rf = 2400.0, 20.2e3, 640e3
    zcm = 1 / (1 / rx + 1 / r1 + 1 / rf)
    assert model_fit.follower_resistance(zcm, r1, rf) == pytest.approx(rx, rel=1e-9)


def test_follower_resistance_above_network_fails():
    with pytest.raises(MeasureError):
        model_fit.follower_resistance(30e3, 20.2e3, 640e3)


def test_transresistance_recovers_two_poles():
    f = np.logspace(1, 8, 141)
    beta = model_fit.feedback_factor(20.2e3, 640e3, 2400.0)
    loop = model_fit.two_pole(f, 3.5e8, 80.0, 50e3) * beta
    fitted, error_db = model_fit.transresistance(f, loop, beta)
    assert fitted["zt"] == pytest.approx(3.5e8, rel=1e-3)
    assert fitted["fp1"] == pytest.approx(80.0, rel=1e-3)
    assert fitted["fp2"] == pytest.approx(50e3, rel=1e-3)
    assert error_db < 1e-3


def test_transresistance_without_crossing_fails():
    f = np.logspace(1, 3, 41)
    loop = model_fit.two_pole(f, 1e9, 1e6, 1e7)
    with pytest.raises(MeasureError, match="unity"):
        model_fit.transresistance(f, loop, 1e-6)


def loaded_curves(f, zt, fp1, fp2, ro_dc, ro):
    curves = []
    for units in (32, 57):
        rf = 20e3 * units
        beta = model_fit.feedback_factor(20.2e3, rf, 2400.0)
        rload = rf + 20.2e3 * 2400.0 / 22.6e3
        load = model_fit.load_factor(rload, 640e3 + 20.2e3 * 2400.0 / 22.6e3, ro_dc)
        curves.append((model_fit.two_pole(f, zt, fp1, fp2, load) * beta * rload / (rload + ro), beta, rload))
    return curves


def test_loaded_transresistance_recovers_the_output_stage():
    f = np.logspace(1, 8, 141)
    known = {"zt": 5.3e8, "fp1": 55.0, "fp2": 82e3, "ro_dc": 1.4e6, "ro": 30e3}
    fitted, error_db = model_fit.loaded_transresistance(f, loaded_curves(f, **known))
    for name, value in known.items():
        assert fitted[name] == pytest.approx(value, rel=1e-3)
    assert error_db < 1e-3


def test_loaded_transresistance_needs_two_loads():
    f = np.logspace(1, 8, 141)
    curves = loaded_curves(f, 5.3e8, 55.0, 82e3, 1.4e6, 30e3)
    with pytest.raises(MeasureError, match="two loads"):
        model_fit.loaded_transresistance(f, curves[:1])


def test_load_factor_of_a_stiff_output_is_one():
    assert model_fit.load_factor(1.14e6, 0.64e6, 0.0) == 1.0
    assert model_fit.load_factor(1.14e6, 0.64e6, 1.4e6) == pytest.approx(1.14 * 2.04 / (0.64 * 2.54))


def trim_currents(weights, it):
    codes = np.arange(64)
    bits = (codes[:, None] >> np.arange(6)) & 1
    return codes, it / 64 * (((2 * bits - 1) * 2.0 ** np.arange(6) * weights[:6]).sum(axis=1) - weights[6])


def test_trim_known_weights():
    weights = np.array([1.0, 1.01, 0.99, 1.0, 1.002, 0.998, 1.0])
    codes, dif = trim_currents(weights, 0.4234e-6)
    fitted = model_fit.trim(codes, dif, 0.4234e-6)
    assert fitted["rt"] == pytest.approx(0.9 / (2 * 0.4234e-6))
    assert [fitted[f"tw{k}"] for k in range(6)] + [fitted["twt"]] == pytest.approx(weights.tolist())


def test_trim_missing_code_fails():
    codes, dif = trim_currents(np.ones(7), 0.42e-6)
    with pytest.raises(MeasureError, match="64 codes"):
        model_fit.trim(codes[:-1], dif[:-1], 0.42e-6)


def test_trim_reversed_divider_fails():
    codes, dif = trim_currents(np.ones(7), 0.42e-6)
    with pytest.raises(MeasureError, match="binary"):
        model_fit.trim(codes, -dif, 0.42e-6)


def test_cubic_known():
    c3 = model_fit.cubic(-80.0, 0.5, 9 + 0j)
    assert c3 == pytest.approx(4 * 1e-4 * 10 / 0.25)


def test_cubic_positive_thd_fails():
    with pytest.raises(MeasureError):
        model_fit.cubic(3.0, 0.5, 10)


def test_gain_match_known_offset():
    f = np.logspace(1, 6, 101)
    a = np.full(f.size, 32.0 + 0j)
    b = a * 10 ** (0.08 / 20)
    b[f > 2e4] *= 2
    assert model_fit.gain_match_db(f, a, f, b) == pytest.approx(0.08, abs=1e-9)


def test_gain_match_band_not_covered_fails():
    f = np.logspace(2, 3, 21)
    a = np.full(f.size, 32.0 + 0j)
    with pytest.raises(MeasureError, match="share no frequencies"):
        model_fit.gain_match_db(f, a, f, a)


def test_model_card_names_the_module():
    card = model_fit.model_card("fitted", {"zt": 3.5e8, "fp1": 80.0})
    assert card == ".model fitted docent_gain zt=3.5e+08 fp1=80\n"
