#!/usr/bin/env python3
"""Picture of a drawn block from its GDS, with the kit's layer colours."""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"plot: no layout at {args.gds}")

    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not layers.is_file():
        sys.exit(f"plot: no layer properties at {layers}")

    view = lay.LayoutView()
    view.load_layout(str(args.gds))
    view.load_layer_props(str(layers))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    args.output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.output), args.width, height)
    print(f"plot: {args.output} ({box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main()
