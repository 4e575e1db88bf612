import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import MeasureError, crossings, linearity, read_columns, startup_delay  # noqa: E402

POINTS_UA = [0.1, 0.2, 0.5, 1, 2, 3, 5, 10]


def compressed(a):
    return [(i, i / (1 + a * i)) for i in POINTS_UA]


# linearity fit

def test_compression_known_answer():
    # f = I/(1 + a I) with a = 0.003 per uA: the fit gives k = 0.975667 and +2.463% at 0.1 uA
    slope, worst, errors = linearity(compressed(0.003))
    assert slope == pytest.approx(0.975667, abs=1e-6)
    assert worst == pytest.approx(2.4633, abs=0.001)
    assert errors[0] == worst
    assert errors[-1] == pytest.approx(-0.4909, abs=0.001)


def test_compression_doubles():
    _, single, _ = linearity(compressed(0.003))
    _, double, _ = linearity(compressed(0.006))
    assert double / single == pytest.approx(1.994, abs=0.005)


def test_expansion_has_negative_worst():
    points = [(i, i * (1 + 0.003 * i)) for i in POINTS_UA]
    _, worst, _ = linearity(points)
    assert worst < -2.0


def test_order_does_not_matter():
    for points in (compressed(0.003), [(i, i * (1 + 0.003 * i)) for i in POINTS_UA]):
        forward = linearity(points)
        backward = linearity(list(reversed(points)))
        assert forward[0] == pytest.approx(backward[0])
        assert forward[1] == pytest.approx(backward[1])


def test_worst_is_picked_in_both_orders():
    points = [(i, i) for i in POINTS_UA]
    points[2] = (0.5, 0.5 * 1.03)
    points[6] = (5, 5 * 0.985)
    for ordered in (points, list(reversed(points))):
        slope, worst, _ = linearity(ordered)
        assert worst == pytest.approx(100 * (0.5 * 1.03 - slope * 0.5) / (slope * 0.5))
        assert worst > 2.5


def test_bad_points_fail():
    with pytest.raises(MeasureError):
        linearity([(1.0, 1.0)])
    with pytest.raises(MeasureError):
        linearity([(1.0, 1.0), (-2.0, 2.0)])
    with pytest.raises(MeasureError):
        linearity([(1.0, 1.0), (2.0, 0.0)])


# data files

def test_read_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1e-7 0.1\n2e-7 0.2\n")
    assert read_columns(good, 2) == [[1e-7, 0.1], [2e-7, 0.2]]


@pytest.mark.parametrize("text", ["", "1 2\n3\n", "1 x\n", "1 nan\n", "1 2 3\n"])
def test_garbled_files_fail(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_columns(path, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "absent.txt", 2)


# start-up delay

def square(edges, end, high=1.8, step=1e-9):
    """A square wave that starts low and toggles at each listed edge time."""
    times, values, level, index, time = [], [], 0.0, 0, 0.0
    while time <= end:
        while index < len(edges) and edges[index] <= time:
            level = high - level
            index += 1
        times.append(time)
        values.append(level)
        time += step
    return times, values


def steady_edges(first, count, high_time=0.5e-6, low_time=0.5e-6):
    edges, time = [], first
    for number in range(count):
        edges.append(time)
        time += high_time if number % 2 == 0 else low_time
    return edges


def test_crossings_sense():
    times, values = square([1e-7, 3e-7], 5e-7)
    edges = crossings(times, values, 0.9)
    assert [sense for _, sense in edges] == [1, -1]
    assert edges[0][0] == pytest.approx(1e-7, abs=1e-9)


def test_delay_known_answer():
    instant = 10e-6
    times, values = square(steady_edges(11.2e-6, 30), 30e-6)
    assert startup_delay(times, values, 0.9, instant) == pytest.approx(1.2e-6, abs=2e-9)


def test_delay_skips_unsettled_first_half_period():
    instant = 10e-6
    edges = [10.5e-6, 11.5e-6] + steady_edges(12.0e-6, 30)
    times, values = square(edges, 30e-6)
    # 10.5 us is followed by a 1 us half period, 11.5 us by one of 0.5 us then 0.5 us
    assert startup_delay(times, values, 0.9, instant) == pytest.approx(1.5e-6, abs=2e-9)


def test_delay_ignores_edges_before_the_instant():
    # the ramp ends exactly at 1.71 V: the instant is the source's, and earlier edges do not count
    instant = 10e-6 * 1.71 / 1.71
    times, values = square(steady_edges(8.25e-6, 40), 30e-6)
    assert startup_delay(times, values, 0.855, instant) == pytest.approx(0.25e-6, abs=2e-9)


def test_delay_uses_each_half_period_of_its_own_sense():
    # unequal high and low times; the start edge is a falling one after a short high time
    instant = 5e-6
    edges = [5.2e-6, 5.3e-6] + steady_edges(5.9e-6, 40, high_time=0.3e-6, low_time=0.7e-6)
    times, values = square(edges, 40e-6)
    assert startup_delay(times, values, 0.9, instant) == pytest.approx(0.9e-6, abs=2e-9)


def test_delay_fails_without_settling():
    times, values = square([1e-6, 2e-6], 10e-6)
    with pytest.raises(MeasureError):
        startup_delay(times, values, 0.9, 0.5e-6)


# post scripts

def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)],
                          env=environment, capture_output=True, text=True)


def test_linearity_post_prints_magnitudes(tmp_path):
    points = compressed(0.003) + [(15, 15 / 1.045), (20, 20 / 1.06)]
    (tmp_path / "linearity_points.txt").write_text("".join(f"{i} {f}\n" for i, f in points))
    result = run_post("linearity_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["error_pct"]) == pytest.approx(2.463, abs=0.001)
    assert float(figures["error_signed_pct"]) == pytest.approx(2.463, abs=0.001)
    assert float(figures["error_20ua_pct"]) > 0


def test_linearity_post_fails_on_short_or_garbled_data(tmp_path):
    assert run_post("linearity_post.py", tmp_path).returncode != 0
    (tmp_path / "linearity_points.txt").write_text("0.1 0.1\n1 oops\n")
    assert run_post("linearity_post.py", tmp_path).returncode != 0
    (tmp_path / "linearity_points.txt").write_text("0.1 0.1\n1 1\n")
    assert run_post("linearity_post.py", tmp_path).returncode != 0


def test_startup_post(tmp_path):
    times, values = square(steady_edges(11.2e-6, 30), 30e-6, step=5e-9)
    (tmp_path / "startup_wave.txt").write_text("".join(f"{t} {v}\n" for t, v in zip(times, values)))
    (tmp_path / "startup_instant.txt").write_text("1.8 10e-6\n")
    result = run_post("startup_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(1.2, abs=0.01)
    (tmp_path / "startup_instant.txt").write_text("1.8\n")
    assert run_post("startup_post.py", tmp_path).returncode != 0


# power-down: wake-up period error and sleep glitches

from measure import first_crossing, first_period_error, glitches  # noqa: E402


def test_first_period_error_known_answer():
    # after the instant the first whole period is 1.1 us against a steady 1 us: +10%
    edges = [2.0e-6, 2.6e-6, 3.1e-6] + steady_edges(3.6e-6, 30)
    times, values = square(edges, 25e-6)
    assert first_period_error(times, values, 0.9, 1.5e-6) == pytest.approx(10.0, abs=0.3)


def test_first_period_error_sign():
    # a first period of 0.8 us reads -20%, not +20%
    edges = [2.0e-6, 2.4e-6, 2.8e-6] + steady_edges(3.3e-6, 30)
    times, values = square(edges, 25e-6)
    assert first_period_error(times, values, 0.9, 1.5e-6) == pytest.approx(-20.0, abs=0.3)


def test_first_period_error_needs_a_period():
    times, values = square([2.0e-6, 2.5e-6], 4e-6)
    with pytest.raises(MeasureError):
        first_period_error(times, values, 0.9, 1.5e-6)


def test_first_crossing_sense():
    times, values = square([1e-7, 3e-7], 5e-7)
    assert first_crossing(times, values, 0.9, -1) == pytest.approx(3e-7, abs=1e-9)
    assert first_crossing(times, values, 0.9, 1) == pytest.approx(1e-7, abs=1e-9)
    with pytest.raises(MeasureError):
        first_crossing(times, [0.0] * len(times), 0.9, 1)


def shaped(points, end, step=0.1e-9):
    """A waveform through the listed (time, level) corners, sampled every step."""
    times, values, time = [], [], 0.0
    while time <= end:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                values.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0))
                break
        times.append(time)
        time += step
    return times, values


def test_glitch_counts_a_short_pulse_after_the_instant():
    # low from 100 ns, a 12 ns low pulse ending after the 105 ns instant, then high for good
    times, values = square([50e-9, 100e-9, 112e-9], 400e-9, step=0.1e-9)
    count, settle = glitches(times, values, 1.8, 105e-9, 20e-9)
    assert count == 1
    assert settle == pytest.approx(7e-9, abs=0.2e-9)


def test_glitch_leaves_a_long_pulse_and_earlier_pulses():
    # a 10 ns pulse that ends before the instant, then a 40 ns pulse across it
    times, values = square([50e-9, 60e-9, 100e-9, 140e-9], 400e-9, step=0.1e-9)
    count, settle = glitches(times, values, 1.8, 110e-9, 20e-9)
    assert count == 0
    assert settle == pytest.approx(30e-9, abs=0.2e-9)


def test_glitch_limit_is_not_doubled():
    # pulses of 15 and 30 ns against a 20 ns limit: one counts, in either order
    for edges in ([100e-9, 115e-9, 200e-9, 230e-9], [100e-9, 130e-9, 200e-9, 215e-9]):
        times, values = square(edges, 400e-9, step=0.1e-9)
        count, _ = glitches(times, values, 1.8, 90e-9, 20e-9)
        assert count == 1


def test_glitch_counts_a_runt():
    # high, a dip to 1.2 V that never reaches 0.9 V, high again
    times, values = shaped([(0, 1.8), (100e-9, 1.8), (102e-9, 1.2), (104e-9, 1.8), (300e-9, 1.8)], 300e-9)
    count, settle = glitches(times, values, 1.8, 50e-9, 20e-9)
    assert count == 1
    assert settle == pytest.approx(53.4e-9, abs=0.2e-9)


def test_glitch_static_output():
    times, values = shaped([(0, 0.0), (300e-9, 0.0)], 300e-9)
    assert glitches(times, values, 1.8, 50e-9, 20e-9) == (0, 0.0)


def test_glitch_bad_input_fails():
    with pytest.raises(MeasureError):
        glitches([0.0], [0.0], 1.8, 0.0, 20e-9)
    with pytest.raises(MeasureError):
        glitches([0.0, 1e-9], [0.0, 1.8], 0.0, 0.0, 20e-9)


def test_glitch_counts_a_runt_from_low_only_after_the_instant():
    # two bumps from 0 V to 0.6 V: one before the instant, one after it
    corners = [(0, 0.0), (20e-9, 0.0), (22e-9, 0.6), (24e-9, 0.0), (100e-9, 0.0), (102e-9, 0.6),
               (104e-9, 0.0), (300e-9, 0.0)]
    times, values = shaped(corners, 300e-9)
    count, _ = glitches(times, values, 1.8, 50e-9, 20e-9)
    assert count == 1
