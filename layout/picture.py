"""Picture of the drawn first integrator for the documents, from build/layout/integrator1.gds."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "integrator1.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "integrator1.png"))
    parser.add_argument("--width", type=int, default=500)
    options = parser.parse_args()
    view = lay.LayoutView()
    view.load_layout(options.gds, 0)
    # the kit's layer colours, where the kit is installed
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = round(options.width * box.height() / box.width())
    view.save_image(options.out, options.width, height)
    print(f"{options.out}: {options.width} x {height} px of {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
