#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
BUILD = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}
FLOW_SECONDS = 900
TIMING_FIGURES = [f"{check}_slack_{corner}_ns" for corner in CORNERS for check in ("setup", "hold")]
RULE_FIGURES = ["max_slew_violations", "max_capacitance_violations", "max_fanout_violations",
                "antenna_violations"]


class FlowError(Exception):
    pass


def flow_environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    env = dict(os.environ)

    # abc hangs under a long TMPDIR. KLayout and the flow's pictures write to HOME and
    # XDG_RUNTIME_DIR, so both are kept under the build folder.
    home = BUILD / "home"
    runtime = BUILD / "runtime"
    home.mkdir(parents=True, exist_ok=True)
    runtime.mkdir(mode=0o700, parents=True, exist_ok=True)
    env.update(HOME=str(home), XDG_RUNTIME_DIR=str(runtime), TMPDIR="/tmp", NUM_CORES="2")
    return env


def make_command(env, *targets):
    return ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={BUILD}", *targets]


def run_logged(command, env, log, timeout):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, cwd=BUILD, env=env, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} passed {timeout} s, see {log}")
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def flow_variables(env, names):
    command = make_command(env, *[f"print-{name}" for name in names])
    result = subprocess.run(command, cwd=BUILD, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make could not print the flow's variables: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"flow variables not set: {' '.join(missing)}")
    return values


def route_violations(reports, logs):
    report = Path(reports) / "5_route_drc.rpt"
    log = Path(logs) / "5_2_route.log"
    if not report.is_file() or not log.is_file():
        raise FlowError(f"detailed router report or log missing under {report.parent}")

    # the router leaves its report empty when it ends clean
    text = report.read_text(errors="replace")
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and count == 0:
        raise FlowError(f"{report} holds no violation the parser can read")

    totals = re.findall(r"Number of violations = (\d+)", log.read_text(errors="replace"))
    if not totals:
        raise FlowError(f"{log} gives no violation count")
    if int(totals[-1]) != count:
        raise FlowError(f"{report} lists {count} violations and {log} counts {totals[-1]}")
    return count


def check_derates(sdc):
    if not sdc.is_file():
        raise FlowError(f"{sdc} was not written")
    text = sdc.read_text()
    for edge, value in DERATES.items():
        found = re.findall(rf"^set_timing_derate -{edge} ([\d.]+)\s*$", text, re.MULTILINE)
        if [float(number) for number in found] != [value]:
            raise FlowError(f"{edge} derate of {value} is not in force in {sdc}")


def final_figures(env, variables):
    loaded_sdc = BUILD / "final_loaded.sdc"
    log = BUILD / "final_timing.log"
    timing_env = dict(env, RESULTS_DIR=variables["RESULTS_DIR"],
                      SLOW_LIB_FILES=variables["SLOW_LIB_FILES"],
                      FAST_LIB_FILES=variables["FAST_LIB_FILES"],
                      SDC_FILE=str(FLOW_DIR / "constraint.sdc"), LOADED_SDC=str(loaded_sdc),
                      CHECK_REPORT=str(BUILD / "final_checks.rpt"))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit",
               str(FLOW_DIR / "final_timing.tcl")]
    run_logged(command, timing_env, log, 300)
    check_derates(loaded_sdc)

    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"^figure (\w+) (\S+)$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    expected = TIMING_FIGURES + RULE_FIGURES + ["cells", "cell_area_um2"]
    missing = [name for name in expected if name not in figures]
    if missing:
        raise FlowError(f"{log} lacks {' '.join(missing)}")

    # a corner with no timed path reports an infinite slack
    for name in TIMING_FIGURES:
        if not math.isfinite(figures[name]) or abs(figures[name]) > 1e3:
            raise FlowError(f"{name} reads {figures[name]}, so no path was timed")
    return figures


def main():
    started = time.monotonic()
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    env = flow_environment()

    # flow
    run_logged(make_command(env), env, BUILD / "flow.log", FLOW_SECONDS)
    variables = flow_variables(env, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR",
                                     "SLOW_LIB_FILES", "FAST_LIB_FILES"])

    # read back
    figures = final_figures(env, variables)
    figures["drc_violations"] = route_violations(variables["REPORTS_DIR"], variables["LOG_DIR"])

    # figures
    setup = min(figures[f"setup_slack_{corner}_ns"] for corner in CORNERS)
    hold = min(figures[f"hold_slack_{corner}_ns"] for corner in CORNERS)
    violations = figures["drc_violations"] + sum(int(figures[name]) for name in RULE_FIGURES)
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {violations}")
    for name in TIMING_FIGURES:
        print(f"{name} = {figures[name]:.3f}")
    print(f"drc_violations = {figures['drc_violations']}")
    for name in RULE_FIGURES + ["cells"]:
        print(f"{name} = {int(figures[name])}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.1f}")
    print(f"flow: done in {time.monotonic() - started:.0f} s, logs in {BUILD}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
