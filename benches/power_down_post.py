"""Figures of the power-down benches from the waveforms that they write.

wake: the wake-up delay from en rising through vdd/2 to the first fout edge whose next two half
periods are within 10% of steady state, and the first whole period's error against the steady one.
sleep: for each of the four phases at which en falls, the fout pulses shorter than 20 ns and the
runts after en falls through vdd/2, and the time fout takes to become static."""
import glob
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, first_crossing, first_period_error, glitches, read_columns, startup_delay

SHORTEST = 20e-9
PHASES = ("early_high", "late_high", "early_low", "late_low")


def columns(path):
    rows = read_columns(path, 4)
    times = [row[0] for row in rows]
    return times, [row[1] for row in rows], [row[3] for row in rows]


def supply(en):
    """The high level of en, which its driver takes from the supply."""
    high = max(en)
    if not high > 1.0:
        raise MeasureError(f"en never rises above 1 V (largest {high:.3g} V)")
    return high


def wake(folder):
    times, fout, en = columns(os.path.join(folder, "wake_wave.txt"))
    high = supply(en)
    instant = first_crossing(times, en, high / 2, 1)
    delay = startup_delay(times, fout, high / 2, instant)
    error = first_period_error(times, fout, high / 2, instant)
    return [("delay_us", delay * 1e6), ("first_period_pct", abs(error)), ("first_period_error_pct", error)]


def sleep(folder):
    paths = sorted(glob.glob(os.path.join(folder, "sleep_wave_*.txt")))
    if len(paths) != len(PHASES):
        raise MeasureError(f"expected {len(PHASES)} sleep waveforms, found {len(paths)}")
    figures, total, slowest, lowest = [], 0, 0.0, None
    for phase, path in zip(PHASES, paths):
        times, fout, en = columns(path)
        high = supply(en)
        instant = first_crossing(times, en, high / 2, -1)
        count, settle = glitches(times, fout, high, instant, SHORTEST)
        total += count
        slowest = max(slowest, settle)
        final = fout[-1]
        lowest = final if lowest is None else min(lowest, final)
        figures += [(f"glitches_{phase}", count), (f"static_after_{phase}_us", settle * 1e6)]
    return [("glitches", total), ("static_after_us", slowest * 1e6), ("final_fout_min_v", lowest)] + figures


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("wake", "sleep"):
        print("usage: power_down_post.py wake|sleep", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = wake(folder) if sys.argv[1] == "wake" else sleep(folder)
    except MeasureError as error:
        print(f"power_down_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
