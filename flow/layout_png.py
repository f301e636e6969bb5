#!/usr/bin/env python3
# Routed layout picture
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

SIZE = 800
# GDS layers of M2 to M7 and V2 to V6, and of the die outline
ROUTING = {(layer, 0) for layer in (20, 25, 30, 35, 40, 45, 50, 55, 60, 65, 70)}
OUTLINE = 235
HOLLOW = 1


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py GDS PNG", file=sys.stderr)
        return 1
    gds = pathlib.Path(argv[1])
    png = pathlib.Path(argv[2])
    home = os.environ.get("FLOW_HOME")
    if not home:
        print("layout_png.py: FLOW_HOME is not set", file=sys.stderr)
        return 1
    kit = pathlib.Path(home) / "platforms" / "asap7" / "KLayout"
    for needed in (gds, kit / "asap7.lyt", kit / "asap7.lyp"):
        if not needed.is_file():
            print("layout_png.py: %s not found" % needed, file=sys.stderr)
            return 1

    # Load the GDS under the platform's technology and colours
    technology = db.Technology()
    technology.load(str(kit / "asap7.lyt"))
    technology.layer_properties_file = str(kit / "asap7.lyp")
    db.Technology.register_technology(technology)
    view = lay.LayoutView()
    view.load_layout(str(gds), technology.name, True)
    view.load_layer_props(str(kit / "asap7.lyp"))
    view.max_hier()

    # Show only the routing and the die outline, because the cells' own layers hide the wires at this
    # scale
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in ROUTING or node.source_layer == OUTLINE
        if node.source_layer == OUTLINE:
            node.dither_pattern = HOLLOW
        view.set_layer_properties(layers, node)
        layers.next()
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
