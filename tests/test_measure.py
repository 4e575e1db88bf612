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
