#!/usr/bin/env python3
"""Render the drawn empico_core to a small PNG with the kit's layer colours (run with $PYTHON_EXE)."""
import argparse
import os
import sys

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/empico_core.gds")
    parser.add_argument("--out", default="doc/plots/empico_core_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds) or os.path.getsize(args.gds) == 0:
        sys.exit(f"{args.gds}: no layout; run make layout first")

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)


if __name__ == "__main__":
    main()
