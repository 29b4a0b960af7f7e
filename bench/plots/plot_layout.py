#!/usr/bin/env python3
"""Picture of the routed logic from a flow run: plot_layout.py RUN_FOLDER OUTPUT.png (klayout's Python module)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

DESIGN_FOLDER = Path("results") / "asap7" / "rx_logic" / "base"
LAYER_PROPERTIES = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
WIDTH, HEIGHT = 600, 600

# routing metals M2 to M7 and the boundary, drawing purpose only
SHOWN_LAYERS = {20, 30, 40, 50, 60, 70, 100}


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_layout.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    gds = Path(arguments[0]) / DESIGN_FOLDER / "6_final.gds"
    if not gds.is_file():
        print(f"plot_layout.py: no {gds}", file=sys.stderr)
        return 1
    if not LAYER_PROPERTIES.is_file():
        print(f"plot_layout.py: no {LAYER_PROPERTIES}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        properties.visible = properties.source_layer in SHOWN_LAYERS and properties.source_datatype == 0
        view.set_layer_properties(layers, properties)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments[1], WIDTH, HEIGHT)
    if not Path(arguments[1]).is_file() or Path(arguments[1]).stat().st_size == 0:
        print(f"plot_layout.py: no picture written to {arguments[1]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
