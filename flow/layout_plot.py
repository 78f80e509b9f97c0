#!/usr/bin/env python3
"""Plot of the routed logic from the flow's GDS, drawn with the klayout module and the platform's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--out", type=Path, default=Path("doc/layout.png"))
    parser.add_argument("--pixels", type=int, default=640)
    arguments = parser.parse_args()
    layers = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for path in (arguments.gds, layers):
        if not path.is_file():
            sys.exit(f"layout_plot: {path} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.out), arguments.pixels, arguments.pixels)
    print(f"layout_plot: {arguments.out} from {arguments.gds}")


if __name__ == "__main__":
    main()
