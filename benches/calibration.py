import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "calibration")
CODES = (0, 1, 2, 4, 8, 16, 32)
CURRENTS = ("0.1", "1", "10")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*) = (\S+)\s*$")


class CalibrationError(Exception):
    pass


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise CalibrationError(f"{name} is not a number: {value}")
        if not math.isfinite(figures[name]):
            raise CalibrationError(f"{name} is not finite: {value}")
    return figures


def need(figures, name):
    if name not in figures:
        raise CalibrationError(f"no figure {name}")
    return figures[name]


def model_parameters(blocks):
    """Model card from the block runs: capacitance per code, trip point, periods, mirror."""
    capacitance = {code: need(blocks, f"capacitance_code_{code}") for code in CODES}
    vt = need(blocks, "trip_v")
    parameters = {"c0": capacitance[0], "vt": vt, "ratio": need(blocks, "mirror_ratio")}
    for bit in range(6):
        parameters[f"cbit{bit}"] = capacitance[1 << bit] - capacitance[0]
        if parameters[f"cbit{bit}"] <= 0:
            raise CalibrationError(f"bit {bit} adds no capacitance")

    # the dead time is what the core's half period holds beyond the charge C(32) Vt
    for label in CURRENTS:
        period = need(blocks, f"period_{label}ua")
        current = need(blocks, f"period_current_{label}ua")
        name = "td_" + label.replace(".", "p")
        parameters[name] = period / 2 - capacitance[32] * vt / current
    return parameters


def capacitance(parameters, code):
    if not 0 <= code <= 63:
        raise CalibrationError(f"code {code} is outside 0 to 63")
    return parameters["c0"] + sum(parameters[f"cbit{bit}"] for bit in range(6) if code >> bit & 1)


def dead_time(parameters, current):
    """Dead time linear in log10(I) between 0.1, 1 and 10 uA, flat outside."""
    decades = min(max(math.log10(current / 1e-6), -1.0), 1.0)
    if decades < 0:
        return parameters["td_1"] + decades * (parameters["td_1"] - parameters["td_0p1"])
    return parameters["td_1"] + decades * (parameters["td_10"] - parameters["td_1"])


def closed_form_gain(parameters, code, current):
    """f/I in MHz/uA of f = I / (2 (C(code) Vt + I td(I))), with I the mirrored input."""
    ramp = parameters["ratio"] * current
    frequency = ramp / (2 * (capacitance(parameters, code) * parameters["vt"] + ramp * dead_time(parameters, ramp)))
    return frequency / current * 1e-12


def centre_for_code(parameters, ideal_code):
    """c0 that puts 1 MHz/uA at 1 uA at a fractional code between two neighbours."""
    charge = 0.5e-12 / parameters["ratio"] - 1e-6 * dead_time(parameters, parameters["ratio"] * 1e-6)
    low = min(int(math.floor(ideal_code)), 62)
    share = ideal_code - low
    bits = (1 - share) * (capacitance(parameters, low) - parameters["c0"]) \
        + share * (capacitance(parameters, low + 1) - parameters["c0"])
    return charge / parameters["vt"] - bits


def code_from_levels(levels, vdd):
    """Trim code from the six trim pin voltages, bit 0 first."""
    if len(levels) != 6:
        raise CalibrationError(f"expected 6 trim levels, got {len(levels)}")
    code = 0
    for bit, level in enumerate(levels):
        if abs(level - vdd / 2) < vdd / 4:
            raise CalibrationError(f"trim{bit} sits at {level} V, between the rails")
        code |= (level > vdd / 2) << bit
    return code


def agreement_pct(model_gain, circuit_gain):
    if circuit_gain <= 0 or model_gain <= 0:
        raise CalibrationError("a gain is not positive")
    return 100 * (model_gain / circuit_gain - 1)


def model_card(parameters):
    return ".model empico_model empico " + " ".join(f"{key}={value:.7g}" for key, value in sorted(parameters.items()))


def search_code(folder, name, card, header, netlist, photodiode, vdd):
    figures = run_deck(folder, name, f"{BENCH}/search.sp", header, netlist, [photodiode, card])
    if need(figures, "search_done") < 0.5 or need(figures, "search_stalled") > 0.5:
        raise CalibrationError(f"{name}: empico_cal did not end its search")
    return code_from_levels([need(figures, f"trim{bit}_v") for bit in range(6)], vdd)


def run_deck(folder, name, body, header, netlist, lines=()):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"empico calibration, {name}\n")
        handle.write(f".include {header}\n.include {netlist}\n")
        for line in lines:
            handle.write(line + "\n")
        handle.write(f".include {body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout or "error:" in result.stderr:
        raise CalibrationError(f"{name}: ngspice failed, see {name}.log")
    return parse_figures(result.stdout)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("calibration: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 1
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    photodiode = f".include {ROOT}/benches/photodiode.spice"
    top = f".include {ROOT}/ip/empico.spice"

    try:
        # model parameters from the core and the mirror
        blocks = run_deck(folder, "blocks", f"{BENCH}/blocks.sp", header, netlist,
                          [photodiode, f".include {ROOT}/benches/core_fixture.spice"])
        parameters = model_parameters(blocks)
        card = model_card(parameters)
        with open(os.path.join(folder, "empico_model.lib"), "w") as handle:
            handle.write(card + "\n")

        # empico_cal around the model, with 1 uA applied
        osdi = os.path.join(ROOT, "build", "model", "empico.osdi")
        if not os.path.exists(osdi):
            raise CalibrationError(f"{osdi} is not built")
        logic = os.path.join(folder, "empico_cal")
        compiled = subprocess.run(["iverilog", "-g2012", "-o", logic, f"{ROOT}/rtl/empico_cal.sv",
                                   f"{ROOT}/benches/logic/empico_cal_watch.sv"], capture_output=True, text=True)
        if compiled.returncode != 0:
            raise CalibrationError("iverilog: " + compiled.stderr.strip())
        shutil.copyfile(osdi, os.path.join(folder, "empico.osdi"))
        code = search_code(folder, "search", card, header, netlist, photodiode, vdd)

        # the same search with c0 moved so that the target sits just inside each end of the range
        ends = {}
        for end, ideal in (("bottom", 0.4), ("top", 62.6)):
            moved = dict(parameters, c0=centre_for_code(parameters, ideal))
            moved_card = model_card(moved)
            end_code = search_code(folder, f"search_{end}", moved_card, header, netlist, photodiode, vdd)
            ends[end] = (end_code, closed_form_gain(moved, end_code, 1e-6), closed_form_gain(moved, 32, 1e-6))

        # the model alone and the transistors at the code that empico_cal picked
        model = run_deck(folder, "model", f"{BENCH}/model.sp", header, netlist,
                         [photodiode, card, f".param code={code}"])
        circuit = run_deck(folder, "circuit", f"{BENCH}/circuit.sp", header, netlist,
                           [photodiode, top, f".include {ROOT}/benches/whole_circuit.spice",
                            ".control", f"set searched = {code}", ".endc"])
    except CalibrationError as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1

    gains = {label: need(circuit, f"circuit_gain_{label}") for label in CURRENTS}
    agreement = {label: agreement_pct(need(model, f"model_gain_{label}"), gains[label]) for label in CURRENTS}
    closed_form = max(abs(100 * (need(model, f"model_gain_{label}") /
                                 closed_form_gain(parameters, code, need(model, f"model_current_{label}")) - 1))
                      for label in CURRENTS)
    print(f"code = {code}")
    print(f"gain_mhz_per_ua = {gains['1']:.6g}")
    print(f"untrimmed_gain_mhz_per_ua = {need(circuit, 'circuit_gain_untrimmed'):.6g}")
    print(f"agreement_pct = {abs(agreement['1']):.4g}")
    print(f"agreement_signed_pct = {agreement['1']:.4g}")
    print(f"agreement_0p1ua_signed_pct = {agreement['0.1']:.4g}")
    print(f"agreement_10ua_signed_pct = {agreement['10']:.4g}")
    for label in CURRENTS:
        print(f"td_{label.replace('.', 'p')}ua_ns = {parameters['td_' + label.replace('.', 'p')] * 1e9:.4g}")
    print(f"closed_form_error_pct = {closed_form:.3g}")
    for end, (end_code, end_gain, untrimmed) in ends.items():
        print(f"{end}_end_untrimmed_gain_mhz_per_ua = {untrimmed:.5g}")
        print(f"{end}_end_code = {end_code}")
        print(f"{end}_end_gain_mhz_per_ua = {end_gain:.5g}")
    print(f"c0_pf = {parameters['c0'] * 1e12:.5g}")
    print(f"vt_v = {parameters['vt']:.5g}")
    print(f"mirror_ratio = {parameters['ratio']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
