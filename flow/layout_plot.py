#!/usr/bin/env python3
"""Plot of the routed logic from the flow's GDS, drawn with the klayout module and the platform's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# Metals 3 to 7 and the die outline; metals 1 and 2 fill the rows at this scale
SHOWN = {(30, 0), (40, 0), (50, 0), (60, 0), (70, 0), (235, 5)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--out", type=Path, default=Path("doc/layout.png"))
    parser.add_argument("--pixels", type=int, default=480)
    arguments = parser.parse_args()
    layers = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for path in (arguments.gds, layers):
        if not path.is_file():
            sys.exit(f"layout_plot: {path} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        layer.next()
    view.zoom_fit()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.out), arguments.pixels, arguments.pixels)
    print(f"layout_plot: {arguments.out} from {arguments.gds}")


if __name__ == "__main__":
    main()
