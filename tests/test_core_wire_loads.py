import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import core_wire_loads  # noqa: E402
from core_wire_loads import WireLoadError, estimate, merge, render  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"
NFET = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"

SCHEMATIC = f"""\
.subckt empico_core vdd vss iin q trim0
xsteer ramp1 q iin vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xrzn ramp1 vdd rzmid1 vss {NFET}
xrz rzmid1 bank1 vss sky130_fd_pr__res_high_po w=1.41 l=36
xtcap1_0_0 bank1 plate1_0_0 {MIM} w=1.44 l=1.44
xtsw1_0_0 plate1_0_0 trim0 vss vss {NFET}
xtcap1_1_0 bank1 plate1_1_0 {MIM} w=1.44 l=1.44
xtsw1_1_0 plate1_1_0 trim0 vss vss {NFET}
.ends empico_core
"""

CAPACITORS = [
    "Cw0 bank1 vss 10e-15",
    "Cw1 bank1 net_a 0.3e-15",
    "Cw2 bank1 net_b 0.5e-15",
    "Cw3 net_a net_b 0.2e-15",
    "Cw4 net_a vss 1.0e-15",
    "Cw5 net_b vss 1.2e-15",
    "Cw6 ramp1 rzmid1 6e-15",
    "Cw7 ramp1 vss 30e-15",
    "Cw8 rzmid1 vss 2e-15",
    "Cw9 q vss 15e-15",
    "Cw10 q ramp1 1e-15",
    "Cw11 trim0 vss 3e-15",
    "Cw12 iin vss 2.345e-15",
]


def extracted(capacitors=CAPACITORS):
    devices = [
        f"X0 bank1 net_a {MIM} l=1.44 w=1.44",
        f"X1 bank1 net_b {MIM} l=1.44 w=1.44",
        f"X2 bank1 bank1 {MIM} l=1.44 w=1.44",
        f"X3 vss vss {MIM} l=1.44 w=1.44",
        f"X4 vss trim0 net_a vss {NFET}",
    ]
    return "\n".join(["* test extraction", ".subckt empico_core vdd vss iin q trim0"] + devices
                     + list(capacitors) + [".ends"]) + "\n"


def by_name(capacitors):
    return {name: (first, second, value) for name, first, second, value in capacitors}


def test_known_answer():
    loads = by_name(estimate(extracted(), SCHEMATIC))
    # ramp1 keeps its coupling to rzmid1; q's coupling to ramp1 goes to vss
    assert loads["cwire_ramp1"] == ("ramp1", "vss", 31)
    assert loads["cwire_rzmid1"] == ("rzmid1", "vss", 2)
    assert loads["ccouple_ramp1_rzmid1"] == ("ramp1", "rzmid1", 6)
    assert loads["cwire_q"] == ("q", "vss", 16)
    # the bank loses its fringe to the plates, which each get the mean fringe and the mean of
    # the rest, less the coupling between plates
    assert loads["cwire_bank1"] == ("bank1", "vss", 10)
    assert loads["cfringe_plate1_0_0"] == ("bank1", "plate1_0_0", 0.4)
    assert loads["cfringe_plate1_1_0"] == ("bank1", "plate1_1_0", 0.4)
    assert loads["cwire_plate1_0_0"] == ("plate1_0_0", "vss", 1.1)
    assert loads["cwire_iin"] == ("iin", "vss", 2.3)
    assert loads["cwire_trim0"] == ("trim0", "vss", 3)
    assert not any(first in ("vdd", "vss") for first, _, _ in loads.values())


def test_doubled_extraction_doubles_every_load():
    single = by_name(estimate(extracted(), SCHEMATIC))
    doubled = []
    for line in CAPACITORS:
        name, first, second, value = line.split()
        doubled.append(f"{name} {first} {second} {2 * float(value)!r}")
    double = by_name(estimate(extracted(doubled), SCHEMATIC))
    for name, (_, _, value) in single.items():
        if name != "cwire_iin":
            assert double[name][2] == pytest.approx(2 * value), name
    assert double["cwire_iin"][2] == 4.7


def test_order_of_the_extraction_does_not_matter():
    forward = estimate(extracted(), SCHEMATIC)
    backward = estimate(extracted(list(reversed(CAPACITORS))), SCHEMATIC)
    assert forward == backward


def test_render_and_merge():
    wires = render(estimate(extracted(), SCHEMATIC))
    assert wires.startswith("* estimated wire loads")
    assert "cwire_bank1 bank1 vss 10f\n" in wires
    merged = merge(SCHEMATIC, wires).splitlines()
    assert merged[-1] == ".ends empico_core"
    assert merged[-2] == "cfringe_plate1_1_0 bank1 plate1_1_0 0.4f"
    assert merged[:8] == SCHEMATIC.splitlines()[:8]


def test_garbled_value_fails():
    with pytest.raises(WireLoadError):
        estimate(extracted(CAPACITORS + ["Cw13 q vss abc"]), SCHEMATIC)


def test_short_capacitor_line_fails():
    with pytest.raises(WireLoadError):
        estimate(extracted(CAPACITORS + ["Cw13 q 1e-15"]), SCHEMATIC)


def test_net_missing_from_the_extraction_fails():
    with pytest.raises(WireLoadError, match="iin"):
        estimate(extracted(CAPACITORS[:-1]), SCHEMATIC)


def test_unfinished_subcircuit_fails():
    with pytest.raises(WireLoadError):
        estimate(extracted().replace(".ends", ""), SCHEMATIC)
    with pytest.raises(WireLoadError):
        merge(SCHEMATIC.replace(".ends empico_core", ""), "cwire_q q vss 1f\n")


def test_extraction_without_plates_fails():
    without = extracted().replace("bank1 net_a", "vss net_a").replace("bank1 net_b", "vss net_b")
    with pytest.raises(WireLoadError, match="plates"):
        estimate(without, SCHEMATIC)


def test_check_fails_on_stale_loads(tmp_path):
    schematic = tmp_path / "core.spice"
    schematic.write_text(SCHEMATIC)
    extraction = tmp_path / "extracted.spice"
    extraction.write_text(extracted())
    wires = tmp_path / "wires.spice"
    arguments = ["--schematic", str(schematic), "--wires", str(wires), "--extracted", str(extraction)]
    core_wire_loads.main(arguments)
    core_wire_loads.main(arguments + ["--check", "--merge", str(tmp_path / "merged.spice")])
    assert "cwire_q q vss 16f" in (tmp_path / "merged.spice").read_text()

    wires.write_text(wires.read_text().replace("16f", "15f"))
    with pytest.raises(SystemExit):
        core_wire_loads.main(arguments + ["--check"])
    extraction.write_text("garbled")
    with pytest.raises(SystemExit):
        core_wire_loads.main(arguments)
