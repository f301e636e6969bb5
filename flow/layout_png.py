#!/usr/bin/env python3
# Routed layout picture
import os
import pathlib
import sys

import klayout.lay as lay

SIZE = 800
# GDS layers shown: cell outlines, M1 to M7 with V1 to V6, their pins, and the die outline. The
# devices' own layers (fins, gates, active, implants) would cover the wires at this scale.
METALS = (19, 20, 30, 40, 50, 60, 70)
VIAS = (21, 25, 35, 45, 55, 65)
BOUNDARY = 100
OUTLINE = 235
DRAWING = 0
PIN = 251
HOLLOW = 1


def shown(layer, datatype):
    """Whether a layer of the kit's layer table is drawn in the picture."""
    if layer in METALS:
        return datatype in (DRAWING, PIN)
    if layer in VIAS:
        return datatype == DRAWING
    return layer in (BOUNDARY, OUTLINE)


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py GDS PNG", file=sys.stderr)
        return 1
    gds = pathlib.Path(argv[1])
    png = pathlib.Path(argv[2])
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        print("layout_png.py: PDK_ROOT is not set", file=sys.stderr)
        return 1
    colours = pathlib.Path(kit) / "asap7" / "klayout" / "asap7.lyp"
    for needed in (gds, colours):
        if not needed.is_file():
            print("layout_png.py: %s not found" % needed, file=sys.stderr)
            return 1

    # Load the GDS with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(colours))
    view.max_hier()

    # Keep the outlines, metals, vias and pins, with cells and the die hollow
    drawn = 0
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = shown(node.source_layer, node.source_datatype)
        if node.source_layer in (BOUNDARY, OUTLINE):
            node.dither_pattern = HOLLOW
        drawn += node.visible
        view.set_layer_properties(layers, node)
        layers.next()
    if not drawn:
        print("layout_png.py: no layer of %s is in the picture's set" % colours, file=sys.stderr)
        return 1
    view.zoom_fit()

    # Draw it without grid or text, which only add noise at this size
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#000000")
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), SIZE, SIZE)
    print("layout_png.py: %s, %d bytes" % (png, png.stat().st_size))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
