"""Datasheet plots from the run folders of the last 'signoff run signoff/empico.toml' and from
long records of the model at tt."""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from calibration import closed_form_gain, parse_figures  # noqa: E402
from measure import linearity, read_columns  # noqa: E402


def card_parameters(path):
    with open(path) as handle:
        words = handle.read().split()
    parameters = {}
    for word in words[3:]:
        key, value = word.split("=")
        parameters[key] = float(value)
    return parameters


def figures_of(path):
    with open(path) as handle:
        return parse_figures(handle.read())


def model_record(card, code, currents, folder):
    """Gain of the model at each current, simulated over whole periods of fout."""
    osdi = os.path.join(ROOT, "build", "model", "empico.osdi")
    lines = ["empico model long record", card, ".param iph=1u"]
    lines += ["vsupply vdd 0 1.8", "iphoto ipd 0 {iph}",
              "nconverter vdd 0 ipd trim0 trim1 trim2 trim3 trim4 trim5 fout empico_model"]
    lines += [f"vtrim{bit} trim{bit} 0 {1.8 if code >> bit & 1 else 0}" for bit in range(6)]
    lines += [".control", f"pre_osdi {osdi}"]
    for index, current in enumerate(currents):
        nominal = 1e-6 / (current * 1e6)
        lines += [f"alterparam iph = {current:.6g}", "reset", "save fout",
                  f"tran {nominal / 200:.4g} {5 * nominal:.4g} 0 {nominal / 200:.4g}",
                  "meas tran first when v(fout)=0.9 rise=2", "meas tran last when v(fout)=0.9 rise=4",
                  f"let gain = 2 / (last - first) / {current:.6g} * 1e-12",
                  f'echo "record_{index} = $&gain"']
    lines += [".endc", ".end"]
    deck = os.path.join(folder, "record.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, check=True)
    figures = parse_figures(result.stdout)
    return [figures[f"record_{index}"] for index in range(len(currents))]


def plot_linearity(spec, card, code, out):
    points = [tuple(row) for row in read_columns(os.path.join(spec, "linearity", "tt", "linearity_points.txt"), 2)]
    slope, _, _ = linearity([point for point in points if point[0] <= 10.001])
    currents = [10 ** (exponent / 10) * 1e-6 for exponent in range(-10, 14)]
    with tempfile.TemporaryDirectory() as folder:
        record = model_record(card, code, currents, folder)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    upper.loglog([c * 1e6 for c in currents], [g * c * 1e6 for g, c in zip(record, currents)], "-",
                 label=f"model, code {code}")
    upper.loglog([p[0] for p in points], [p[1] for p in points], "o", label="transistors, extracted core")
    upper.set_ylabel("fout (MHz)")
    upper.legend()
    upper.grid(True, which="both", alpha=0.3)
    lower.semilogx([c * 1e6 for c in currents], [100 * (g / slope - 1) for g in record], "-", label="model")
    lower.semilogx([p[0] for p in points], [100 * (p[1] / p[0] / slope - 1) for p in points], "o",
                   label="transistors")
    lower.axvline(10, color="grey", linewidth=0.8)
    lower.set_xlabel("input current (uA)")
    lower.set_ylabel("error against f = k I (%)")
    lower.grid(True, which="both", alpha=0.3)
    figure.suptitle(f"tt, 27 C, 1.8 V; k = {slope:.4f} MHz/uA fitted to the transistors to 10 uA", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "linearity.png"), dpi=90)


def plot_gain_code(spec, parameters, out):
    codes, gains = [], []
    with open(os.path.join(spec, "trim_step", "tt", "run.log")) as handle:
        for line in handle:
            match = re.match(r"gain: code (\d+) (\S+) MHz/uA \(simulated\)", line)
            if match:
                codes.append(int(match.group(1)))
                gains.append(float(match.group(2)))
    if not codes:
        raise SystemExit("datasheet_plots: trim_step run holds no simulated codes")
    figure, axes = plt.subplots(figsize=(6, 3.8))
    axes.plot(range(64), [closed_form_gain(parameters, code, 1e-6) for code in range(64)], "-", label="model")
    axes.plot(codes, gains, "o", label="transistors (core at 1 uA)")
    axes.axhline(1.0, color="grey", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("gain (MHz/uA)")
    axes.set_title("gain against code, tt, 27 C, 1.8 V, 1 uA")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(out, "gain_code.png"), dpi=90)


def plot_drift(spec, out):
    figure, axes = plt.subplots(figsize=(6, 3.8))
    for vdd in ("1.71", "1.89"):
        temperatures, drifts = [], []
        for temperature in ("-40", "27", "85"):
            figures = figures_of(os.path.join(spec, "drift", f"tt_temp_{temperature}_vdd_{vdd}", "run.log"))
            temperatures.append(int(temperature))
            drifts.append(figures["drift_signed_pct"])
        axes.plot(temperatures, drifts, "o-", label=f"{vdd} V")
    axes.plot([27], [0.0], "s", label="1.8 V (reference)")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("gain change (%)")
    axes.set_title("drift with the 27 C, 1.8 V code held, tt, 1 uA")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(out, "drift.png"), dpi=90)


def plot_startup(spec, out):
    folder = os.path.join(spec, "startup", "tt")
    wave = read_columns(os.path.join(folder, "startup_wave.txt"), 2)
    with open(os.path.join(folder, "startup_instant.txt")) as handle:
        supply, instant = (float(word) for word in handle.read().split())
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot([row[0] * 1e6 for row in wave], [row[1] for row in wave], linewidth=0.8, label="fout")
    axes.plot([0, 10, 22], [0, supply, supply], "--", linewidth=0.8, label="supply source")
    axes.axvline(instant * 1e6, color="grey", linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title("start-up on a 10 us supply ramp, tt, 1 uA (line: supply at 1.71 V)")
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "startup.png"), dpi=90)


def plot_power_down(spec, out):
    """fout and en at wake-up and when en falls early in the low half period, tt, 1 uA."""
    figure, (wake_axes, sleep_axes) = plt.subplots(1, 2, figsize=(8, 3.2))
    wake = read_columns(os.path.join(spec, "wake_up", "tt", "wake_wave.txt"), 4)
    sleep = read_columns(os.path.join(spec, "sleep_glitches", "tt", "sleep_wave_2.txt"), 4)
    for axes, rows, title in ((wake_axes, wake, "en rising, tt, 1 uA"),
                              (sleep_axes, sleep, "en falling 2% into a low half, tt, 1 uA")):
        axes.plot([row[0] * 1e6 for row in rows], [row[1] for row in rows], linewidth=0.8, label="fout")
        axes.plot([row[0] * 1e6 for row in rows], [row[3] for row in rows], "--", linewidth=0.8, label="en")
        axes.set_xlabel("time (us)")
        axes.set_ylabel("V")
        axes.set_title(title)
    wake_axes.set_xlim(0.5, 5.0)
    fall = next(row[0] for row in sleep if row[3] < 0.5 * sleep[0][3])
    sleep_axes.set_xlim(fall * 1e6 - 0.15, fall * 1e6 + 0.45)
    wake_axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "power_down.png"), dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default=os.path.join(ROOT, "build", "signoff", "empico", "spec"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    arguments = parser.parse_args()
    calibration = os.path.join(arguments.spec, "calibration", "tt")
    with open(os.path.join(calibration, "empico_model.lib")) as handle:
        card = handle.read().strip()
    parameters = card_parameters(os.path.join(calibration, "empico_model.lib"))
    code = int(figures_of(os.path.join(calibration, "command.log"))["code"])
    plot_linearity(arguments.spec, card, code, arguments.out)
    plot_gain_code(arguments.spec, parameters, arguments.out)
    plot_drift(arguments.spec, arguments.out)
    plot_startup(arguments.spec, arguments.out)
    plot_power_down(arguments.spec, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
