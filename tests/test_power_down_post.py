import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "power_down_post.py")
HIGH = 1.8


def level_at(time, start_high, edges):
    level = HIGH if start_high else 0.0
    for edge in edges:
        if edge <= time:
            level = HIGH - level
    return level


def write_wave(path, end, step, fout_high, fout_edges, en_high, en_edge):
    with open(path, "w") as handle:
        time = 0.0
        while time <= end:
            fout = level_at(time, fout_high, fout_edges)
            en = level_at(time, en_high, [en_edge])
            handle.write(f"{time:.6e} {fout:.4f} {time:.6e} {en:.4f}\n")
            time += step


def run(folder, mode):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, POST, mode], env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def steady(first, end, half):
    edges, time = [], first
    while time < end:
        edges.append(time)
        time += half
    return edges


def test_wake_known_answer(tmp_path):
    # en rises at 1 us; fout leaves high at 1.6 us and then toggles every 0.5 us
    write_wave(tmp_path / "wake_wave.txt", 13e-6, 2e-9, True, steady(1.6e-6, 13e-6, 0.5e-6), False, 1e-6)
    code, figures = run(tmp_path, "wake")
    assert code == 0
    assert figures["delay_us"] == pytest.approx(0.6, abs=0.005)
    assert figures["first_period_pct"] == pytest.approx(0.0, abs=0.5)


def test_wake_burst_reads_a_short_first_period(tmp_path):
    # four 10 ns half periods first: the first whole period is 20 ns against 1 us, -98%
    burst = [1.01e-6, 1.02e-6, 1.03e-6, 1.04e-6]
    write_wave(tmp_path / "wake_wave.txt", 13e-6, 1e-9, True, burst + steady(1.6e-6, 13e-6, 0.5e-6), False, 1e-6)
    code, figures = run(tmp_path, "wake")
    assert code == 0
    assert figures["delay_us"] == pytest.approx(0.6, abs=0.005)
    assert figures["first_period_error_pct"] == pytest.approx(-98.0, abs=0.5)
    assert figures["first_period_pct"] == pytest.approx(98.0, abs=0.5)


def sleep_case(path, pulse):
    # fout toggles every 400 ns from 100 ns; en falls at 1 us; fout, low then, is set high
    # 200 ns later, or, when pulse is set, high already and back high after a short low pulse
    if pulse:
        edges = [100e-9, 500e-9, 900e-9, 1.0e-6 + 5e-9, 1.0e-6 + 5e-9 + pulse]
    else:
        edges = [100e-9, 500e-9, 1.2e-6]
    write_wave(path, 2.5e-6, 0.2e-9, False, edges, True, 1e-6)


def test_sleep_counts_one_short_pulse_in_four(tmp_path):
    for index in range(4):
        sleep_case(tmp_path / f"sleep_wave_{index}.txt", 12e-9 if index == 2 else 0)
    code, figures = run(tmp_path, "sleep")
    assert code == 0
    assert figures["glitches"] == 1
    assert figures["glitches_early_low"] == 1
    assert figures["static_after_us"] == pytest.approx(0.2, abs=0.002)
    assert figures["final_fout_min_v"] == pytest.approx(HIGH)


def test_sleep_worst_settling_in_either_order(tmp_path):
    for order in ((0, 1), (1, 0)):
        folder = tmp_path / f"order{order[0]}"
        folder.mkdir()
        for index in range(4):
            # one phase settles 200 ns after en falls, the others at 5 ns
            sleep_case(folder / f"sleep_wave_{index}.txt", 0)
        sleep_case(folder / f"sleep_wave_{order[0]}.txt", 0)
        write_wave(folder / f"sleep_wave_{order[1]}.txt", 2.5e-6, 0.2e-9, False,
                   [100e-9, 500e-9, 900e-9, 1.005e-6], True, 1e-6)
        code, figures = run(folder, "sleep")
        assert code == 0
        assert figures["static_after_us"] == pytest.approx(0.2, abs=0.002)
        assert figures["glitches"] == 0


@pytest.mark.parametrize("mode", ["wake", "sleep"])
def test_missing_waveforms_fail(tmp_path, mode):
    code, _ = run(tmp_path, mode)
    assert code == 1


def test_garbled_and_short_inputs_fail(tmp_path):
    (tmp_path / "wake_wave.txt").write_text("1e-9 0.0 1e-9\n")
    assert run(tmp_path, "wake")[0] == 1
    for index in range(3):
        sleep_case(tmp_path / f"sleep_wave_{index}.txt", 0)
    assert run(tmp_path, "sleep")[0] == 1
    assert run(tmp_path, "neither")[0] == 2
