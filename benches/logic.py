import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "logic")
sys.path.insert(0, os.path.join(ROOT, "benches"))
from calibration import CalibrationError, code_from_levels, half_period, parse_figures  # noqa: E402

VDD = 1.8
CURRENT = 1e-6
CLOCK_PERIOD = 20e-9
WINDOW_PERIODS = 32
TARGET_COUNT = 1600
STALL_CLOCKS = 4096
CENTRE_CODE = 32
TOP_CODE = 63
COUNTS_PER_CODE = 12
WORKERS = 3

# where the count of a fractional code meets the target
SEARCHES = {
    "middle": 31.3,
    "bottom_inside": 0.4,
    "top_inside": 62.6,
    "bottom_beyond": -100 / COUNTS_PER_CODE,
    "top_beyond": TOP_CODE + 100 / COUNTS_PER_CODE,
    "tie_kept_bit": 21.5,
    "tie_cleared_bit": 20.5,
}
TIES = ("tie_kept_bit", "tie_cleared_bit")

# event times (us)
START = (1.0, 2.0)
SECOND_START = (50.0, 51.0)
RESET = (100.0, 100.2)
RESTART = (110.0, 111.0)
CURRENT_STEP = 100.0

# A search restarted by the second start would end at least a period of fout later.
SAME_TIME_US = 0.1

# start crossing vdd/2 0.1 ns ahead of the 50th clock edge (the clock of converter.sp crosses
# 10.25 ns into each period, a start pulse 0.5 ns into its rise)
EDGE_START_NS = 10.25 + 50 * CLOCK_PERIOD * 1e9 - 0.1
START_RAMP_US = 0.0005

# Either the clock edge just after start or the next one takes it, and busy follows two
# clocks after that, through the synchroniser.
START_CLOCKS = (2, 3)

WINDOW = re.compile(r"window (\S+) code (\S+) count (\S+)")
OUTPUTS = re.compile(r"outputs (\S+) code (\S+) busy (\S) done (\S) stalled (\S)")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)\s*$", re.MULTILINE)


class LogicError(Exception):
    pass


def model_parameters(ideal_code):
    """Synthetic card, latch delay 10 ns, no lead and ratio 1, whose count at ideal_code is the target."""
    parameters = {"vt": 0.8, "ratio": 1.0, "td_0p1": 10e-9, "td_1": 10e-9, "td_10": 10e-9, "qx": 0.0,
                  "rz": 0.0, "cramp": 0.0}
    ramp = parameters["ratio"] * CURRENT
    per_count = ramp * CLOCK_PERIOD / (2 * WINDOW_PERIODS * parameters["vt"])
    parameters["c0"] = (TARGET_COUNT - COUNTS_PER_CODE * ideal_code) * per_count \
        - parameters["td_1"] * ramp / parameters["vt"]
    for bit in range(6):
        parameters[f"cbit{bit}"] = COUNTS_PER_CODE * (1 << bit) * per_count
    for bit in range(5):
        parameters[f"cbit{bit}_upper"] = parameters[f"cbit{bit}"]
    return parameters


def window_count(parameters, code, current=CURRENT):
    """Clocks over the window from the model's closed form, rounded off float residue."""
    period = 2 * half_period(parameters, code, parameters["ratio"] * current)
    return round(WINDOW_PERIODS * period / CLOCK_PERIOD, 6)


def nearer_code(low, high, count_low, count_high):
    """Rounding window: the upper code only when strictly nearer the target."""
    if abs(count_high - TARGET_COUNT) < abs(count_low - TARGET_COUNT):
        return high
    return low


def searched_code(counts):
    """Code that the counting rule picks, from a count for each code."""
    code = 0
    for bit in range(5, -1, -1):
        trial = code | 1 << bit
        if counts[trial] < TARGET_COUNT:
            code = trial
    if code == TOP_CODE:
        return code
    return nearer_code(code, code + 1, counts[code], counts[code + 1])


def parse_windows(text):
    return [(float(time), code, count) for time, code, count in WINDOW.findall(text)]


def parse_timeline(text):
    """Logic outputs after each change, the last line of a time step winning."""
    states = {}
    for time, code, busy, done, stalled in OUTPUTS.findall(text):
        states[float(time)] = {"code": code, "busy": busy, "done": done, "stalled": stalled}
    return sorted(states.items())


def state_at(timeline, time_ns):
    current = None
    for time, state in timeline:
        if time > time_ns:
            break
        current = state
    if current is None:
        raise LogicError(f"no logic outputs before {time_ns} ns")
    return current


def first_done(timeline, after_ns):
    for time, state in timeline:
        if time > after_ns and state["done"] == "1":
            return time
    return None


def wrapped(timeline):
    codes = [state["code"] for _, state in timeline]
    return any({before, after} == {"0", "63"} for before, after in zip(codes, codes[1:]))


def flags(state):
    raised = [name for name in ("busy", "done", "stalled") if state[name] != "0"]
    if not raised:
        return "idle"
    return " ".join(name if state[name] == "1" else f"{name}={state[name]}" for name in raised)


def count_error(run, parameters):
    """Largest distance of a window's count from its closed form."""
    return max((abs(int(count) - window_count(parameters, int(code))) for _, code, count in run["windows"]
                if code.isdigit() and count.isdigit()), default=0)


def ended(state):
    return state["done"] == "1" and state["busy"] == "0"


def pwl(*points):
    return "pwl(" + " ".join(f"{time}u {level}" for time, level in points) + ")"


def pulses(*edges):
    points = [(0, 0)]
    for rise, fall in edges:
        points += [(rise, 0), (rise + 0.001, VDD), (fall, VDD), (fall + 0.001, 0)]
    return pwl(*points)


def model_card(parameters):
    return ".model empico_model empico " + " ".join(f"{key}={value:.12g}" for key, value in sorted(parameters.items()))


def run_case(folder, name, parameters, start, reset, photocurrent, stop_us):
    run = os.path.join(folder, name)
    os.makedirs(run, exist_ok=True)
    with open(os.path.join(run, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    for shared in ("empico_cal", "empico.osdi"):
        shutil.copyfile(os.path.join(folder, shared), os.path.join(run, shared))
    deck = os.path.join(run, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"empico logic bench, {name}\n")
        handle.write(f".param vdd={VDD}\n.csparam stop_time={stop_us}e-6\n")
        handle.write(model_card(parameters) + "\n")
        handle.write(f"iphoto ipd 0 {photocurrent}\n")
        handle.write(f"vreset reset_n 0 {reset}\nvstart start 0 {start}\n")
        handle.write(f".include {BENCH}/converter.sp\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=run, capture_output=True, text=True)
    with open(os.path.join(run, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout or "error:" in result.stderr.lower():
        raise LogicError(f"{name}: ngspice failed, see {name}/{name}.log")

    figures = parse_figures(result.stdout)
    for figure in ["run_us"] + [f"trim{bit}_v" for bit in range(6)]:
        if figure not in figures:
            raise LogicError(f"{name}: no figure {figure}")
    timeline = parse_timeline(result.stdout)
    if not timeline:
        raise LogicError(f"{name}: the logic printed no outputs")

    # a pin between the rails is an unknown output of the logic, and fails its case
    try:
        code = str(code_from_levels([figures[f"trim{bit}_v"] for bit in range(6)], VDD))
    except CalibrationError:
        code = "x"
    return {"code": code, "timeline": timeline, "windows": parse_windows(result.stdout),
            "end": timeline[-1][1], "run_us": figures["run_us"]}


def release():
    return pwl((0, 0), (0.1, 0), (0.101, VDD))


def simulate(folder):
    runs = {}
    steady = f"dc {CURRENT}"
    jobs = {name: (model_parameters(ideal), pulses(START), release(), steady, 400)
            for name, ideal in SEARCHES.items()}
    middle = model_parameters(SEARCHES["middle"])
    reset = pwl((0, 0), (0.1, 0), (0.101, VDD), (RESET[0], VDD), (RESET[0] + 0.001, 0), (RESET[1], 0),
                (RESET[1] + 0.001, VDD))
    jobs["reset_during_search"] = (middle, pulses(START, RESTART), reset, steady, 500)
    jobs["start_while_busy"] = (middle, pulses(START, SECOND_START), release(), steady, 400)
    edge_start = (round(EDGE_START_NS / 1e3 - START_RAMP_US, 9), START[1])
    jobs["start_at_clock_edge"] = (middle, pulses(edge_start), release(), steady, 400)
    stopped = pwl((0, CURRENT), (CURRENT_STEP, CURRENT), (CURRENT_STEP + 0.001, 0))
    jobs["fout_stops"] = (middle, pulses(START), release(), stopped, 300)

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run_case, folder, name, *job) for name, job in jobs.items()}
        for name, future in futures.items():
            runs[name] = future.result()
    return runs


def search_time(run, start_us):
    done = first_done(run["timeline"], start_us * 1e3)
    return None if done is None else done / 1e3 - start_us


def time_text(value):
    return "no done" if value is None else f"{value:.2f} us"


def judge_search(name, run):
    parameters = model_parameters(SEARCHES[name])
    counts = {code: window_count(parameters, code) for code in range(64)}
    expected = searched_code(counts)
    note = ""

    # The edges of fout reach the logic on the time points of the transient, so a count can
    # read one off its closed form. A tie is then judged on the two counts that were read.
    if name in TIES and len(run["windows"]) >= 2:
        low = int(SEARCHES[name])
        measured = {int(code): int(count) for _, code, count in run["windows"][-2:]
                    if code.isdigit() and count.isdigit()}
        if set(measured) == {low, low + 1} and all(abs(measured[code] - counts[code]) <= 1 for code in measured):
            note = f"counts {measured[low]} and {measured[low + 1]}"
            if measured[low] + measured[low + 1] != 2 * TARGET_COUNT:
                expected = nearer_code(low, low + 1, measured[low], measured[low + 1])
                note += ", judged on these"

    elapsed = search_time(run, START[0])
    end = run["end"]
    error = count_error(run, parameters)
    ok = (run["code"] == str(expected) and ended(end) and end["stalled"] == "0"
          and not wrapped(run["timeline"]) and error <= 1)
    got = run["code"]
    if not (ended(end) and end["stalled"] == "0"):
        got += f" {flags(end)}"
    if wrapped(run["timeline"]):
        got += " wrapped"
    if error > 1:
        got += f", a count {error:g} off"
    return ok, str(expected), got, time_text(elapsed), note


def judge_reset(run, parameters, expected_code):
    timeline = run["timeline"]
    before = state_at(timeline, (RESET[0] - 0.1) * 1e3)
    during = state_at(timeline, (RESET[0] + 0.1) * 1e3)
    idle = state_at(timeline, (RESTART[0] - 0.1) * 1e3)
    elapsed = search_time(run, RESTART[0])
    end = run["end"]
    at_rest = {"code": str(CENTRE_CODE), "busy": "0", "done": "0", "stalled": "0"}
    error = count_error(run, parameters)
    ok = (before["busy"] == "1" and during == at_rest and idle == at_rest and elapsed is not None
          and run["code"] == str(expected_code) and ended(end) and end["stalled"] == "0" and error <= 1)
    got = f"{during['code']} {flags(during)}, then {run['code']}"
    if before["busy"] != "1":
        got += ", not busy before reset"
    if idle != at_rest:
        got += f", {idle['code']} {flags(idle)} before restart"
    if error > 1:
        got += f", a count {error:g} off"
    return ok, f"{CENTRE_CODE} idle, then {expected_code}", got, time_text(elapsed), ""


def judge_second_start(run, parameters, expected_code, expected_time):
    elapsed = search_time(run, START[0])
    end = run["end"]
    ok = (run["code"] == str(expected_code) and ended(end) and end["stalled"] == "0"
          and elapsed is not None and expected_time is not None
          and abs(elapsed - expected_time) <= SAME_TIME_US and count_error(run, parameters) <= 1)
    return ok, f"{expected_code} in {time_text(expected_time)}", f"{run['code']} in {time_text(elapsed)}", \
        time_text(elapsed), ""


def rises(timeline, name):
    levels = [state[name] for _, state in timeline]
    return sum(before != "1" and after == "1" for before, after in zip(levels, levels[1:]))


def judge_edge_start(run, parameters, expected_code, expected_codes):
    timeline = run["timeline"]
    busy = next((time for time, state in timeline if state["busy"] == "1"), None)
    clocks = None if busy is None else (busy - EDGE_START_NS) / (CLOCK_PERIOD * 1e9)
    searches = rises(timeline, "busy")
    codes = [code for _, code, _ in run["windows"]]
    end = run["end"]
    ok = (searches == 1 and rises(timeline, "done") == 1 and clocks is not None
          and math.floor(clocks) in START_CLOCKS and codes == expected_codes
          and run["code"] == str(expected_code) and ended(end) and end["stalled"] == "0"
          and count_error(run, parameters) <= 1)
    got = f"{run['code']}, {searches} search" + ("" if searches == 1 else "es")
    if clocks is not None:
        got += f", busy {clocks:.2f} clocks on"
    if codes != expected_codes:
        got += ", other trials"
    return ok, f"{expected_code}, 1 search, busy {START_CLOCKS[0]} or {START_CLOCKS[1]} clocks on", got, \
        time_text(search_time(run, EDGE_START_NS / 1e3)), ""


def judge_stall(run, parameters):
    # the last edge of fout comes up to a period before the step, and the stall 4096 clocks
    # after the last edge that the synchroniser saw
    earliest = (STALL_CLOCKS - 64) * CLOCK_PERIOD * 1e6
    latest = (STALL_CLOCKS + 8) * CLOCK_PERIOD * 1e6
    busy = state_at(run["timeline"], CURRENT_STEP * 1e3)["busy"] == "1"
    done = first_done(run["timeline"], CURRENT_STEP * 1e3)
    delay = None if done is None else done / 1e3 - CURRENT_STEP
    end = run["end"]
    ok = (busy and delay is not None and earliest <= delay <= latest and run["code"] == str(CENTRE_CODE)
          and ended(end) and end["stalled"] == "1" and count_error(run, parameters) <= 1)
    got = f"{run['code']} {flags(end)}"
    if not busy:
        got += ", idle at the step"
    return ok, f"{CENTRE_CODE} done stalled, {earliest:.1f} to {latest:.1f} us", got, \
        time_text(delay) + " after step", ""


def reset_test(folder):
    compiled = os.path.join(folder, "empico_cal_reset_tb.vvp")
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", compiled, f"{ROOT}/rtl/empico_cal.sv",
                            f"{ROOT}/tests/logic/empico_cal_reset_tb.sv"], capture_output=True, text=True)
    if built.returncode != 0:
        raise LogicError("iverilog: " + built.stderr.strip())
    result = subprocess.run(["vvp", "-n", compiled], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "empico_cal_reset_tb.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    found = UNKNOWN.findall(result.stdout)
    if result.returncode != 0 or len(found) != 1:
        raise LogicError("reset test did not finish, see empico_cal_reset_tb.log")
    return int(found[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")

    try:
        osdi = os.path.join(ROOT, "build", "model", "empico.osdi")
        if not os.path.exists(osdi):
            raise LogicError(f"{osdi} is not built")
        shutil.copyfile(osdi, os.path.join(folder, "empico.osdi"))
        compiled = subprocess.run(["iverilog", "-g2012", "-o", os.path.join(folder, "empico_cal"),
                                   f"{ROOT}/rtl/empico_cal.sv", f"{BENCH}/empico_cal_watch.sv"],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise LogicError("iverilog: " + compiled.stderr.strip())

        unknown = reset_test(folder)
        runs = simulate(folder)

        results = {name: judge_search(name, runs[name]) for name in SEARCHES}
        middle = model_parameters(SEARCHES["middle"])
        middle_code = int(results["middle"][1])
        results["reset_during_search"] = judge_reset(runs["reset_during_search"], middle, middle_code)
        results["start_while_busy"] = judge_second_start(runs["start_while_busy"], middle, middle_code,
                                                         search_time(runs["middle"], START[0]))
        results["start_at_clock_edge"] = judge_edge_start(runs["start_at_clock_edge"], middle, middle_code,
                                                          [code for _, code, _ in runs["middle"]["windows"]])
        results["fout_stops"] = judge_stall(runs["fout_stops"], middle)
    except (LogicError, CalibrationError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    failures = 0
    for name, (ok, expected, got, elapsed, note) in results.items():
        failures += not ok
        line = f"{name:<20} expected {expected:<34} got {got:<34} {elapsed:<24} {'pass' if ok else 'FAIL'}"
        print(line + (f"  {note}" if note else ""))
    print(f"failures = {failures}")
    print(f"cases = {len(results)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
