import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from calibration import (CalibrationError, agreement_pct, capacitance, centre_for_code, closed_form_gain,
                         code_from_levels, dead_time_report, half_period, latch_delay, lead, model_parameters,
                         parse_figures, read_lists, rounded_code)


def parameters():
    values = {"c0": 0.5e-12, "vt": 0.8, "ratio": 1.0, "td_0p1": 40e-9, "td_1": 10e-9, "td_10": 2.5e-9,
              "qx": 2e-15, "rz": 10e3, "cramp": 0.1e-12}
    for bit in range(6):
        values[f"cbit{bit}"] = (1 << bit) * 5e-15
    for bit in range(5):
        values[f"cbit{bit}_upper"] = (1 << bit) * 4.6e-15
    return values


def blocks_for(values):
    """Block figures of a core that follows the model exactly."""
    blocks = {"trip_v": values["vt"], "mirror_ratio": values["ratio"]}
    for code in (0, 1, 2, 4, 8, 16, 32, 33, 34, 36, 40, 48):
        blocks[f"capacitance_code_{code}"] = capacitance(values, code)
        blocks[f"lead_code_{code}"] = lead(values, code)
    for label, current, td in (("0.1", 0.1e-6, values["td_0p1"]), ("1", 1e-6, values["td_1"]),
                               ("10", 10e-6, values["td_10"])):
        blocks[f"period_{label}ua"] = 2 * half_period(values, 32, current)
        blocks[f"period_current_{label}ua"] = current
        blocks[f"latch_delay_{label}ua"] = td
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


def test_model_parameters_put_a_longer_period_into_the_charge():
    values = parameters()
    blocks = blocks_for(values)
    blocks["period_1ua"] += 2 * 3e-15 / 1e-6
    found = model_parameters(blocks)
    assert found["qx"] == pytest.approx(values["qx"] + 3e-15)
    assert found["td_1"] == pytest.approx(values["td_1"])


def test_model_parameters_weigh_the_lower_bits_with_bit_5_clear_and_set():
    values = parameters()
    blocks = blocks_for(values)
    # code 33 holds 1 fF more than its bits add up to, and code 1 2 fF less
    blocks["capacitance_code_33"] += 1e-15
    blocks["capacitance_code_1"] -= 2e-15
    found = model_parameters(blocks)
    assert found["cbit0_upper"] == pytest.approx(values["cbit0_upper"] + 1e-15)
    assert found["cbit0"] == pytest.approx(values["cbit0"] - 2e-15)
    assert found["cbit5"] == pytest.approx(values["cbit5"])
    assert capacitance(found, 32) == pytest.approx(capacitance(values, 32))


def test_capacitance_takes_the_lower_bits_by_the_state_of_bit_5():
    values = parameters()
    assert capacitance(values, 0) == pytest.approx(0.5e-12)
    assert capacitance(values, 31) == pytest.approx(0.5e-12 + 31 * 5e-15)
    assert capacitance(values, 32) == pytest.approx(0.5e-12 + 32 * 5e-15)
    assert capacitance(values, 63) == pytest.approx(0.5e-12 + 32 * 5e-15 + 31 * 4.6e-15)
    assert capacitance(values, 37) == pytest.approx(0.5e-12 + 32 * 5e-15 + 5 * 4.6e-15)


def test_model_parameters_take_rz_and_the_ramp_node_from_the_lead():
    values = dict(parameters(), rz=7e3, cramp=0.05e-12)
    found = model_parameters(blocks_for(values))
    assert found["rz"] == pytest.approx(7e3)
    assert found["cramp"] == pytest.approx(0.05e-12)


def test_model_parameters_take_a_latch_delay_below_zero_at_0p1_ua():
    blocks = blocks_for(parameters())
    blocks["latch_delay_0.1ua"] = -1e-9
    assert model_parameters(blocks)["td_0p1"] == pytest.approx(-1e-9)


@pytest.mark.parametrize("name, value", [("latch_delay_10ua", 0.0), ("latch_delay_1ua", -1e-9),
                                         ("lead_code_32", 3e-9)])
def test_model_parameters_fail_on_a_delay_or_lead_that_cannot_be(name, value):
    blocks = blocks_for(parameters())
    blocks[name] = value
    with pytest.raises(CalibrationError):
        model_parameters(blocks)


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


def test_latch_delay_is_linear_in_log_current_below_1_ua_a_power_above_and_holds_outside():
    values = parameters()
    assert latch_delay(values, 1e-6) == pytest.approx(10e-9)
    assert latch_delay(values, math.sqrt(10) * 1e-6) == pytest.approx(5e-9)
    assert latch_delay(values, math.sqrt(0.1) * 1e-6) == pytest.approx(25e-9)
    assert latch_delay(values, 0.01e-6) == pytest.approx(40e-9)
    assert latch_delay(values, 100e-6) == pytest.approx(2.5e-9)
    assert latch_delay(dict(values, td_0p1=-2e-9), math.sqrt(0.1) * 1e-6) == pytest.approx(4e-9)


def test_closed_form_gain_known_answer():
    values = dict(parameters(), td_0p1=1e-9, td_1=1e-9, td_10=1e-9, qx=0.0, rz=0.0)
    # 1 / (2 (C Vt + I td)) with C = 0.5 pF, Vt = 0.8 V and td = 1 ns is 1 / 0.802 at 1 uA
    assert closed_form_gain(values, 0, 1e-6) == pytest.approx(1 / 0.802)
    assert closed_form_gain(values, 0, 10e-6) == pytest.approx(1 / 0.82)
    # the charge adds 2 fC and the lead, 10 kohm on 0.4 pF, takes 4 ns: 398 fC a half period
    assert half_period(parameters(), 0, 1e-6) == pytest.approx(0.4e-6 + 2e-9 + 10e-9 - 4e-9)
    assert closed_form_gain(parameters(), 0, 1e-6) == pytest.approx(1 / 0.816)
    assert closed_form_gain(dict(parameters(), ratio=0.5), 0, 2e-6) == pytest.approx(
        1 / (2 * half_period(parameters(), 0, 1e-6)) / 2e-6 * 1e-12)
    with pytest.raises(CalibrationError):
        closed_form_gain(parameters(), 64, 1e-6)


@pytest.mark.parametrize("ratio", [1.0, 0.9, 1.1])
def test_centre_for_code_puts_the_target_between_neighbours(ratio):
    values = dict(parameters(), ratio=ratio)
    for ideal in (0.4, 20.0, 62.6):
        moved = dict(values, c0=centre_for_code(values, ideal))
        low = int(math.floor(ideal))
        assert closed_form_gain(moved, low, 1e-6) >= 1.0 - 1e-9
        assert closed_form_gain(moved, low + 1, 1e-6) < 1.0
    exact = dict(values, c0=centre_for_code(values, 20.0))
    assert closed_form_gain(exact, 20, 1e-6) == pytest.approx(1.0)


def test_centre_for_code_follows_the_input_current():
    values = parameters()
    # the search aims at 1 MHz, so 0.2% more current puts it at 0.2% less gain
    moved = dict(values, c0=centre_for_code(values, 20.0, 1.002e-6))
    assert closed_form_gain(moved, 20, 1.002e-6) * 1.002 == pytest.approx(1.0)
    assert closed_form_gain(dict(values, c0=centre_for_code(values, 20.0)), 20, 1e-6) == pytest.approx(1.0)


def test_rounded_code_keeps_the_nearer_neighbour():
    values = dict(parameters(), ratio=0.95)
    for ideal, expected in ((0.4, 0), (20.3, 20), (20.7, 21), (62.6, 63)):
        assert rounded_code(dict(values, c0=centre_for_code(values, ideal))) == expected
    moved = dict(values, c0=centre_for_code(values, 20.45, 0.998e-6))
    assert rounded_code(moved, 0.998e-6) == 20


def test_dead_time_report_splits_the_effective_dead_time():
    values = parameters()
    report = dead_time_report(blocks_for(values), model_parameters(blocks_for(values)))
    lead_centre = lead(values, 32)
    assert report["lead_code32_ns"] == pytest.approx(lead_centre * 1e9)
    assert report["residual_1ua_ns"] == pytest.approx((10e-9 - lead_centre) * 1e9)
    assert report["dead_time_1ua_ns"] == pytest.approx((10e-9 - lead_centre + 2e-15 / 1e-6) * 1e9)
    assert report["dead_time_10ua_ns"] == pytest.approx((2.5e-9 - lead_centre + 2e-15 / 10e-6) * 1e9)
    assert report["charge_beyond_0p1ua_fc"] == pytest.approx(2.0)


def test_read_lists_keep_names_codes_and_currents_in_order():
    lines = read_lists([("searched_3ua", 20, "3"), ("code63", 63, "1")])
    assert lines == [".control", "set reads = ( searched_3ua code63 )", "set codes = ( 20 63 )",
                     "set currents = ( 3 1 )", ".endc"]
    values = dict(parameters(), td_0p1=1e-9, td_1=1e-9, td_10=1e-9, qx=0.0, rz=0.0)
    lines = read_lists([("code0", 0, "1"), ("searched_10ua", 0, "10")], values)
    assert lines[4] == "set expected = ( 1.2469 1.2195 )"
