import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from calibration import (CalibrationError, agreement_pct, capacitance, centre_for_code, closed_form_gain,
                         code_from_levels, dead_time, model_parameters, parse_figures)


def parameters():
    values = {"c0": 0.5e-12, "vt": 0.8, "ratio": 1.0, "td_0p1": 40e-9, "td_1": 10e-9, "td_10": 1e-9}
    for bit in range(6):
        values[f"cbit{bit}"] = (1 << bit) * 5e-15
    return values


def blocks_for(values):
    blocks = {"trip_v": values["vt"], "mirror_ratio": values["ratio"]}
    for code in (0, 1, 2, 4, 8, 16, 32):
        blocks[f"capacitance_code_{code}"] = capacitance(values, code)
    for label, current, td in (("0.1", 0.1e-6, values["td_0p1"]), ("1", 1e-6, values["td_1"]),
                               ("10", 10e-6, values["td_10"])):
        blocks[f"period_{label}ua"] = 2 * (capacitance(values, 32) * values["vt"] / current + td)
        blocks[f"period_current_{label}ua"] = current
    return blocks


def test_parse_figures_reads_names_and_numbers():
    text = "noise line\ncode = 20\ngain_mhz_per_ua = 1.0019\nmodel_gain_0.1 = 1.00758\n  indented = 3\n"
    assert parse_figures(text) == {"code": 20.0, "gain_mhz_per_ua": 1.0019, "model_gain_0.1": 1.00758}


@pytest.mark.parametrize("text", ["trip_v = 0.8x\n", "trip_v = nan\n", "trip_v = inf\n"])
def test_parse_figures_fails_on_garbled_value(text):
    with pytest.raises(CalibrationError):
        parse_figures(text)


def test_model_parameters_recover_known_block_figures():
    values = parameters()
    found = model_parameters(blocks_for(values))
    for key, value in values.items():
        assert found[key] == pytest.approx(value, rel=1e-9, abs=1e-18), key


def test_model_parameters_catch_a_halved_dead_time():
    values = parameters()
    blocks = blocks_for(values)
    blocks["period_1ua"] -= values["td_1"]
    assert model_parameters(blocks)["td_1"] == pytest.approx(values["td_1"] / 2)


def test_model_parameters_fail_on_missing_figure():
    blocks = blocks_for(parameters())
    del blocks["capacitance_code_16"]
    with pytest.raises(CalibrationError):
        model_parameters(blocks)


def test_model_parameters_fail_on_a_bit_with_no_capacitance():
    blocks = blocks_for(parameters())
    blocks["capacitance_code_4"] = blocks["capacitance_code_0"]
    with pytest.raises(CalibrationError):
        model_parameters(blocks)


def test_code_from_levels_reads_bit_zero_first():
    assert code_from_levels([1.8, 0, 0, 0, 0, 0], 1.8) == 1
    assert code_from_levels([0, 0, 0, 0, 0, 1.8], 1.8) == 32
    assert code_from_levels([1.79, 0.01, 1.8, 0, 0, 1.8], 1.8) == 37


@pytest.mark.parametrize("levels", [[0.9, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0], [0] * 7])
def test_code_from_levels_fails_between_rails_or_on_wrong_width(levels):
    with pytest.raises(CalibrationError):
        code_from_levels(levels, 1.8)


def test_agreement_keeps_its_sign():
    assert agreement_pct(1.01, 1.0) == pytest.approx(1.0)
    assert agreement_pct(1.0, 1.01) == pytest.approx(-0.990099, rel=1e-5)
    with pytest.raises(CalibrationError):
        agreement_pct(1.0, 0.0)


def test_dead_time_interpolates_in_log_current_and_holds_outside():
    values = parameters()
    assert dead_time(values, 1e-6) == pytest.approx(10e-9)
    assert dead_time(values, math.sqrt(10) * 1e-6) == pytest.approx(5.5e-9)
    assert dead_time(values, math.sqrt(0.1) * 1e-6) == pytest.approx(25e-9)
    assert dead_time(values, 0.01e-6) == pytest.approx(40e-9)
    assert dead_time(values, 100e-6) == pytest.approx(1e-9)


def test_closed_form_gain_known_answer():
    values = dict(parameters(), td_0p1=0.0, td_1=0.0, td_10=0.0)
    # 1 / (2 C Vt) with C = 0.5 pF and Vt = 0.8 V is 1.25 MHz/uA at any current
    assert closed_form_gain(values, 0, 1e-6) == pytest.approx(1.25)
    assert closed_form_gain(values, 0, 10e-6) == pytest.approx(1.25)
    # a dead time of 10 ns at 1 uA adds 10 fC to the 400 fC of a half period
    assert closed_form_gain(parameters(), 0, 1e-6) == pytest.approx(1 / (2 * (0.4e-12 + 10e-15)) * 1e-12)
    with pytest.raises(CalibrationError):
        closed_form_gain(parameters(), 64, 1e-6)


def test_centre_for_code_puts_the_target_between_neighbours():
    values = parameters()
    for ideal in (0.4, 20.0, 62.6):
        moved = dict(values, c0=centre_for_code(values, ideal))
        low = int(math.floor(ideal))
        assert closed_form_gain(moved, low, 1e-6) >= 1.0 - 1e-9
        assert closed_form_gain(moved, low + 1, 1e-6) < 1.0
    exact = dict(values, c0=centre_for_code(values, 20.0))
    assert closed_form_gain(exact, 20, 1e-6) == pytest.approx(1.0)
