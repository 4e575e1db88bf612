import itertools
import math
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from logic import (SEARCHES, TARGET_COUNT, TIES, LogicError, count_error, first_done, model_card,
                   model_parameters, nearer_code, parse_timeline, parse_windows, searched_code, state_at,
                   window_count, wrapped)


def linear(base, step):
    return {code: base + step * code for code in range(64)}


@pytest.mark.parametrize("base, step, code", [
    (1600, 0, 0),
    (1363, 12, 20),
    (1592, 12, 1),
    (860, 12, 62),
    (1700, 12, 0),
    (500, 12, 63),
    (1360, 12, 20),
    (1374, 11, 21),
])
def test_searched_code_follows_the_counting_rule(base, step, code):
    assert searched_code(linear(base, step)) == code


def test_tie_keeps_the_lower_code_on_either_path():
    assert searched_code(linear(1342, 12)) == 21
    assert searched_code(linear(1354, 12)) == 20
    assert nearer_code(4, 5, 1594, 1606) == 4
    assert nearer_code(4, 5, 1594, 1605) == 5


def test_no_rounding_at_the_top_code():
    counts = linear(900, 11)
    counts[63] = TARGET_COUNT - 1
    assert searched_code(counts) == 63


def test_window_count_of_the_synthetic_card():
    parameters = model_parameters(31.3)
    assert window_count(parameters, 31) == pytest.approx(1596.4, abs=1e-6)
    assert window_count(parameters, 32) == pytest.approx(1608.4, abs=1e-6)
    assert window_count(parameters, 0) == pytest.approx(64 * (parameters["c0"] * 0.8 / 1e-6 + 10e-9) / 20e-9,
                                                        abs=1e-6)


def test_card_keeps_the_counts():
    parameters = model_parameters(21.5)
    card = dict(item.split("=") for item in model_card(parameters).split()[3:])
    read = {key: float(value) for key, value in card.items()}
    for code in (21, 22):
        assert window_count(read, code) == pytest.approx(window_count(parameters, code), abs=1e-6)


def test_ties_sit_exactly_either_side_of_the_target():
    for name in TIES:
        parameters = model_parameters(SEARCHES[name])
        low = int(SEARCHES[name])
        assert window_count(parameters, low) + window_count(parameters, low + 1) == 2 * TARGET_COUNT


@pytest.mark.parametrize("name", [name for name in SEARCHES if name not in TIES])
def test_expected_codes_hold_when_a_count_reads_either_whole_number(name):
    parameters = model_parameters(SEARCHES[name])
    counts = {code: window_count(parameters, code) for code in range(64)}
    expected = searched_code(counts)
    near = [code for code in range(64) if abs(counts[code] - TARGET_COUNT) <= 13]
    for readings in itertools.product((math.floor, math.ceil), repeat=len(near)):
        read = dict(counts)
        for code, reading in zip(near, readings):
            read[code] = reading(counts[code])
        assert searched_code(read) == expected, (name, readings)


def test_expected_codes_of_the_cases():
    codes = {name: searched_code({code: window_count(model_parameters(ideal), code) for code in range(64)})
             for name, ideal in SEARCHES.items()}
    assert codes == {"middle": 31, "bottom_inside": 0, "top_inside": 63, "bottom_beyond": 0,
                     "top_beyond": 63, "tie_kept_bit": 21, "tie_cleared_bit": 20}


LOG = """outputs 0.0 code 32 busy 0 done 0 stalled 0
outputs 1011.3 code 32 busy 1 done 0 stalled 0
 Reference value :  3.33006e-05window 34231.3 code 32 count 1608
outputs 34231.3 code 16 busy 1 done 0 stalled 0
outputs 34231.3 code 16 busy 1 done 0 stalled 0
window 64091.3 code 16 count 1404
outputs 64091.3 code 24 busy 1 done 0 stalled 0
outputs 70000.0 code 0 busy 1 done 0 stalled 0
outputs 230951.3 code 63 busy 0 done 1 stalled 0
"""


def test_parse_windows_reads_lines_run_into_progress_text():
    assert parse_windows(LOG) == [(34231.3, "32", "1608"), (64091.3, "16", "1404")]


def test_timeline_lookups():
    timeline = parse_timeline(LOG)
    assert len(timeline) == 6
    assert state_at(timeline, 50000)["code"] == "16"
    assert state_at(timeline, 1011.3)["busy"] == "1"
    assert first_done(timeline, 1000) == 230951.3
    assert first_done(timeline, 240000) is None
    assert wrapped(timeline)
    with pytest.raises(LogicError):
        state_at(timeline, -1)


def test_timeline_keeps_unknown_outputs():
    timeline = parse_timeline("outputs 0.0 code x busy x done 0 stalled z\n")
    assert timeline[0][1] == {"code": "x", "busy": "x", "done": "0", "stalled": "z"}


def test_count_error_against_closed_form():
    parameters = model_parameters(31.3)
    run = {"windows": [(0.0, "32", "1608"), (1.0, "31", "1597"), (2.0, "30", "x")]}
    assert count_error(run, parameters) == pytest.approx(0.6)
    run["windows"].append((3.0, "16", "1400"))
    assert count_error(run, parameters) > 1


def test_bench_prints_figures_only_on_its_last_lines():
    source = open(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches",
                               "logic.py")).read()
    assert re.findall(r'print\(f"(\w+) = ', source) == ["failures", "cases", "unknown_outputs"]
