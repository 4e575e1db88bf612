#!/usr/bin/env python3
"""Type out the two 6-bit MIM trim arrays of empico_core.

Each bit k is a group of 2**k unit capacitors whose top plates sit on the ramp bank node.
Every unit has its own nfet switch from its bottom plate to vss, so a unit and its switch are
one cell that the layout repeats, and the bits stay binary whatever the routing of the gates.
The section between the markers in ip/empico_core.spice is replaced in place.
"""
import argparse
import pathlib
import re
import sys

BITS = 6
BEGIN = "* begin generated trim arrays (scripts/trim_array.py), do not edit by hand"
END = "* end generated trim arrays"
DIFFUSION = 0.29


def mos(name, drain, gate, source, body, model, width, length):
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def array(ramp, unit, switch_width, switch_length):
    lines = [f"* ramp {ramp} trim array"]
    for bit in range(BITS):
        for index in range(2 ** bit):
            plate = f"plate{ramp}_{bit}_{index}"
            lines.append(f"xtcap{ramp}_{bit}_{index} bank{ramp} {plate} sky130_fd_pr__cap_mim_m3_1 "
                         f"w={unit:g} l={unit:g}")
            lines.append(mos(f"xtsw{ramp}_{bit}_{index}", plate, f"trim{bit}", "vss", "vss",
                             "nfet_01v8", switch_width, switch_length))
    return lines


def section(unit, switch_width, switch_length):
    lines = [BEGIN]
    for ramp in (1, 2):
        lines += array(ramp, unit, switch_width, switch_length)
    lines.append(END)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default="ip/empico_core.spice")
    parser.add_argument("--unit", type=float, default=1.44, help="unit MIM side in um")
    parser.add_argument("--switch-width", type=float, default=0.42, help="switch width per unit in um")
    parser.add_argument("--switch-length", type=float, default=0.15)
    parser.add_argument("--check", action="store_true",
                        help="fail if the netlist differs from what the script types out")
    args = parser.parse_args(argv)

    path = pathlib.Path(args.netlist)
    text = path.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit(f"{path}: no generated section between the trim array markers")
    new = section(args.unit, args.switch_width, args.switch_length)
    updated = pattern.sub(lambda match: new, text)
    if args.check:
        if updated != text:
            sys.exit(f"{path}: trim arrays differ from scripts/trim_array.py, rerun it")
        return
    path.write_text(updated)


if __name__ == "__main__":
    main()
