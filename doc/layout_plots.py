#!/usr/bin/env python3
"""Small PNG views of the drawn cells, from build/layout/{cell}.gds, with the kit's layer colours."""

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ("power_stage", "linearizer", "bias", "gain_stage", "supply_bypass", "floorplan",
         "floorplan_diff")
SIDE_PX = 640


def render(gds, png, layer_properties):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.active_cellview().cell.dbbox()
    scale = SIDE_PX / max(box.width(), box.height())
    width, height = max(120, int(scale * box.width())), max(120, int(scale * box.height()))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    args = parser.parse_args(argv)

    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    layer_properties = pdk / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    missing = [path for path in [layer_properties] + [ROOT / "build" / "layout" / f"{cell}.gds" for cell in CELLS]
               if not path.is_file()]
    if missing:
        print(f"layout_plots: error: missing {', '.join(map(str, missing))} (run make layout)", file=sys.stderr)
        return 1

    for cell in CELLS:
        png = pathlib.Path(args.out) / f"layout_{cell}.png"
        render(ROOT / "build" / "layout" / f"{cell}.gds", png, layer_properties)
        print(f"layout_plots: {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
