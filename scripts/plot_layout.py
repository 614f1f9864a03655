#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py   Picture of the flow's final GDS
# ==============================================================================
"""Draws a GDS with the kit's layer colours into a PNG.

Run with the interpreter that holds the klayout module ($PYTHON_EXE):
    $PYTHON_EXE scripts/plot_layout.py build/flow/orfs/results/asap7/minocta_ctrl/base/6_final.gds doc/plots/layout.png
"""

import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# Fill and tap cells hide the logic, so only the wiring is drawn, in colours
# of its own over a dark ground
LAYER_COLOURS = {
    (19, 0): 0x3070ff,   # M1
    (20, 0): 0xff4040,   # M2
    (30, 0): 0x40d040,   # M3
    (40, 0): 0xffd020,   # M4
    (50, 0): 0xff60ff,   # M5
    (60, 0): 0x40e0e0,   # M6
    (70, 0): 0xff9030,   # M7
}
DITHER_PATTERN = 2


def plot(gds, png, width):
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is missing")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    layout = view.cellview(0).layout()
    view.clear_layers()
    drawn = 0
    for (layer, datatype), colour in LAYER_COLOURS.items():
        if layout.find_layer(layer, datatype) is None:
            continue
        drawn += 1
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = DITHER_PATTERN
        view.insert_layer(view.end_layers(), node)
    if drawn == 0:
        raise RuntimeError(f"{gds} has no routing layer")

    view.zoom_fit()
    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=800)
    arguments = parser.parse_args()
    plot(arguments.gds, arguments.png, arguments.width)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, RuntimeError) as error:
        print(f"layout plot failed: {error}", file=sys.stderr)
        sys.exit(1)
