import argparse
import os
import sys
from pathlib import Path

BLOCKS = ("rectifier", "limiter", "trimdiv", "bias")
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def layout_image(gds, png, size=640):
    """Writes a PNG of a whole GDS with the PDK's layer colours."""
    from klayout import lay

    if not gds.is_file():
        raise FileNotFoundError(f"{gds} does not exist; run make layout")
    if not LAYER_PROPERTIES.is_file():
        raise FileNotFoundError(f"{LAYER_PROPERTIES} does not exist; set PDK_ROOT")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.timer()
    box = view.active_cellview().cell.dbbox().enlarged(0.02 * view.active_cellview().cell.dbbox().width())
    height = min(2 * size, max(1, round(size * box.height() / box.width())))
    view.save_image_with_options(str(png), size, height, 0, 0, 0, box, False)

def main():
    parser = argparse.ArgumentParser(description="small PNG plots for the documents")
    parser.add_argument("--layouts", action="store_true", help="a picture of each drawn block")
    arguments = parser.parse_args()
    if not arguments.layouts:
        parser.error("name what to plot")
    for block in BLOCKS:
        png = Path("doc") / f"layout_{block}.png"
        layout_image(Path("build/gds") / f"{block}.gds", png)
        print(f"wrote {png}")


if __name__ == "__main__":
    sys.exit(main())
