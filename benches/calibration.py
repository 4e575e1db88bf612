import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "calibration")
CENTRE = 32
LOWER_BITS = range(5)
CODES = (0, CENTRE) + tuple(1 << bit for bit in LOWER_BITS) + tuple(CENTRE + (1 << bit) for bit in LOWER_BITS)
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


def label_name(label):
    return label.replace(".", "p")


def model_parameters(blocks):
    """Model card from the block runs on the core and the mirror."""
    capacitance_at = {code: need(blocks, f"capacitance_code_{code}") for code in CODES}
    parameters = {"c0": capacitance_at[0], "vt": need(blocks, "trip_v"), "ratio": need(blocks, "mirror_ratio")}

    # the lower bits weigh less with bit 5 set, so each is taken from code 0 and about code 32
    parameters["cbit5"] = capacitance_at[CENTRE] - capacitance_at[0]
    for bit in LOWER_BITS:
        parameters[f"cbit{bit}"] = capacitance_at[1 << bit] - capacitance_at[0]
        parameters[f"cbit{bit}_upper"] = capacitance_at[CENTRE + (1 << bit)] - capacitance_at[CENTRE]
    for name in [key for key in parameters if key.startswith("cbit")]:
        if parameters[name] <= 0:
            raise CalibrationError(f"{name} adds no capacitance")

    # the bank lags the ramp node by rz times the capacitance behind rz
    lead_low = need(blocks, "lead_code_0")
    lead_centre = need(blocks, f"lead_code_{CENTRE}")
    parameters["rz"] = (lead_centre - lead_low) / (capacitance_at[CENTRE] - capacitance_at[0])
    if parameters["rz"] <= 0:
        raise CalibrationError("the lead does not grow with the bank")
    parameters["cramp"] = capacitance_at[CENTRE] - lead_centre / parameters["rz"]

    for label in CURRENTS:
        parameters["td_" + label_name(label)] = need(blocks, f"latch_delay_{label}ua")
    for name in ("td_1", "td_10"):
        if parameters[name] <= 0:
            raise CalibrationError(f"latch delay {name} is not positive: {parameters[name]}")

    # the one parameter taken from the core's period: the charge beyond c vt at the reference
    parameters["qx"] = charge_beyond(blocks, parameters, "1")
    return parameters


def charge_beyond(blocks, parameters, label):
    """Charge of a half period at the centre code that c vt, the delay and the lead leave out."""
    period = need(blocks, f"period_{label}ua")
    current = need(blocks, f"period_current_{label}ua")
    return current * (period / 2 - latch_delay(parameters, current) + lead(parameters, CENTRE)) \
        - capacitance(parameters, CENTRE) * parameters["vt"]


def dead_time_report(blocks, parameters):
    """Effective dead time at the centre code, with the latch delay, the lead and their residual."""
    lead_centre = lead(parameters, CENTRE)
    report = {"lead_code32_ns": lead_centre * 1e9, "cramp_pf": parameters["cramp"] * 1e12,
              "rz_kohm": parameters["rz"] * 1e-3, "qx_fc": parameters["qx"] * 1e15}
    for label in CURRENTS:
        name = label_name(label)
        period = need(blocks, f"period_{label}ua")
        current = need(blocks, f"period_current_{label}ua")
        effective = period / 2 - capacitance(parameters, CENTRE) * parameters["vt"] / current
        report[f"dead_time_{name}ua_ns"] = effective * 1e9
        report[f"latch_delay_{name}ua_ns"] = parameters["td_" + name] * 1e9
        report[f"residual_{name}ua_ns"] = (parameters["td_" + name] - lead_centre) * 1e9
        report[f"charge_beyond_{name}ua_fc"] = charge_beyond(blocks, parameters, label) * 1e15
    return report


def capacitance(parameters, code):
    if not 0 <= code <= 63:
        raise CalibrationError(f"code {code} is outside 0 to 63")
    if code & CENTRE:
        return parameters["c0"] + parameters["cbit5"] + \
            sum(parameters[f"cbit{bit}_upper"] for bit in LOWER_BITS if code >> bit & 1)
    return parameters["c0"] + sum(parameters[f"cbit{bit}"] for bit in LOWER_BITS if code >> bit & 1)


def latch_delay(parameters, current):
    """Latch delay, linear in log10(I) from 0.1 to 1 uA and a power of I from 1 to 10 uA, flat outside."""
    decades = min(max(math.log10(current / 1e-6), -1.0), 1.0)
    if decades < 0:
        return parameters["td_1"] + decades * (parameters["td_1"] - parameters["td_0p1"])
    return parameters["td_1"] * (parameters["td_10"] / parameters["td_1"]) ** decades


def lead(parameters, code):
    return parameters["rz"] * (capacitance(parameters, code) - parameters["cramp"])


def half_period(parameters, code, ramp):
    """(C Vt + Qx) / I + td(I) - Rz (C - Cramp), with I the ramp current."""
    return (capacitance(parameters, code) * parameters["vt"] + parameters["qx"]) / ramp \
        + latch_delay(parameters, ramp) - lead(parameters, code)


def closed_form_gain(parameters, code, current):
    """f/I in MHz/uA of f = 1 / (2 half_period), with the input current mirrored onto the ramp."""
    ramp = parameters["ratio"] * current
    return 1 / (2 * half_period(parameters, code, ramp)) / current * 1e-12


def centre_for_code(parameters, ideal_code, current=1e-6):
    """c0 that puts the search's target, 1 MHz at the applied current, at a fractional code
    between two neighbours."""
    ramp = parameters["ratio"] * current
    slope = parameters["vt"] / ramp - parameters["rz"]
    fixed = parameters["qx"] / ramp + latch_delay(parameters, ramp) + parameters["rz"] * parameters["cramp"]
    total = (0.5e-6 - fixed) / slope
    low = min(int(math.floor(ideal_code)), 62)
    share = ideal_code - low
    bits = (1 - share) * (capacitance(parameters, low) - parameters["c0"]) \
        + share * (capacitance(parameters, low + 1) - parameters["c0"])
    return total - bits


def rounded_code(parameters, current=1e-6):
    """Code whose period lies nearest 1 us at the applied current, as the rounding window keeps it."""
    return min(range(64), key=lambda code: abs(1 / (closed_form_gain(parameters, code, current) * current * 1e6) - 1))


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
    return code_from_levels([need(figures, f"trim{bit}_v") for bit in range(6)], vdd), need(figures, "search_current")


def read_lists(reads, parameters=None):
    """Control lines that hand a deck its reads: names, codes, currents in uA and, with a model
    card, the gain that the model expects there."""
    names, codes, currents = zip(*reads)
    lines = [".control",
             "set reads = ( " + " ".join(names) + " )",
             "set codes = ( " + " ".join(str(code) for code in codes) + " )",
             "set currents = ( " + " ".join(currents) + " )"]
    if parameters is not None:
        gains = (closed_form_gain(parameters, code, float(current) * 1e-6) for _, code, current in reads)
        lines.append("set expected = ( " + " ".join(f"{gain:.4f}" for gain in gains) + " )")
    return lines + [".endc"]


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
        code, applied = search_code(folder, "search", card, header, netlist, photodiode, vdd)

        # the same search with c0 moved so that the target sits just inside each end of the range,
        # at the current that the search applied, which the photodiode's junction moves when hot
        ends = {}
        for end, ideal in (("bottom", 0.4), ("top", 62.6)):
            moved = dict(parameters, c0=centre_for_code(parameters, ideal, applied))
            end_code, _ = search_code(folder, f"search_{end}", model_card(moved), header, netlist, photodiode, vdd)
            ends[end] = (end_code, rounded_code(moved, applied), closed_form_gain(moved, end_code, applied),
                         closed_form_gain(moved, CENTRE, applied))

        # the model alone and the transistors at the code that empico_cal picked, at the ends of the
        # trim range and at 3 uA, where no parameter is taken
        reads = [(f"searched_{label_name(label)}ua", code, label) for label in ("0.1", "1", "3", "10")]
        reads += [("code0", 0, "1"), ("code32", CENTRE, "1"), ("code63", 63, "1")]
        model = run_deck(folder, "model", f"{BENCH}/model.sp", header, netlist,
                         [photodiode, card] + read_lists(reads))
        circuit = run_deck(folder, "circuit", f"{BENCH}/circuit.sp", header, netlist,
                           [photodiode, top, f".include {ROOT}/benches/whole_circuit.spice"]
                           + read_lists(reads, parameters))
        report = dead_time_report(blocks, parameters)
        agreement = {name: agreement_pct(need(model, f"model_gain_{name}"), need(circuit, f"circuit_gain_{name}"))
                     for name, _, _ in reads}
        closed_form = max(abs(100 * (need(model, f"model_gain_{name}") /
                                     closed_form_gain(parameters, code, need(model, f"model_current_{name}")) - 1))
                          for name, code, _ in reads)
        gain = need(circuit, "circuit_gain_searched_1ua")
        untrimmed = need(circuit, "circuit_gain_code32")
    except CalibrationError as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"gain_mhz_per_ua = {gain:.6g}")
    print(f"untrimmed_gain_mhz_per_ua = {untrimmed:.6g}")
    print(f"agreement_pct = {abs(agreement['searched_1ua']):.4g}")
    print(f"agreement_code0_pct = {abs(agreement['code0']):.4g}")
    print(f"agreement_code63_pct = {abs(agreement['code63']):.4g}")
    print(f"agreement_3ua_pct = {abs(agreement['searched_3ua']):.4g}")
    print(f"agreement_signed_pct = {agreement['searched_1ua']:.4g}")
    print(f"agreement_code0_signed_pct = {agreement['code0']:.4g}")
    print(f"agreement_code32_signed_pct = {agreement['code32']:.4g}")
    print(f"agreement_code63_signed_pct = {agreement['code63']:.4g}")
    print(f"agreement_3ua_signed_pct = {agreement['searched_3ua']:.4g}")
    print(f"agreement_0p1ua_signed_pct = {agreement['searched_0p1ua']:.4g}")
    print(f"agreement_10ua_signed_pct = {agreement['searched_10ua']:.4g}")
    for name, value in report.items():
        print(f"{name} = {value:.4g}")
    print(f"closed_form_error_pct = {closed_form:.3g}")
    for end, (end_code, expected, end_gain, untrimmed_end) in ends.items():
        print(f"{end}_end_untrimmed_gain_mhz_per_ua = {untrimmed_end:.5g}")
        print(f"{end}_end_code = {end_code}")
        print(f"{end}_end_expected_code = {expected}")
        print(f"{end}_end_gain_mhz_per_ua = {end_gain:.5g}")
    print(f"search_current_ua = {applied * 1e6:.6g}")
    print(f"c0_pf = {parameters['c0'] * 1e12:.5g}")
    print(f"vt_v = {parameters['vt']:.5g}")
    print(f"mirror_ratio = {parameters['ratio']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
