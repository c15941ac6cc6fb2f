"""Renders cell pictures for the user guide."""

import argparse
import os
import pathlib
import sys

import klayout.lay as lay


def render(gds, cell, png, width=900, height=600):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        raise FileNotFoundError(f"no layer properties at {properties}")
    view.load_layer_props(str(properties))
    view.select_cell(view.active_cellview().layout().cell(cell).cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(str(png), width, height)
    print(f"wrote {png}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds_folder", type=pathlib.Path)
    parser.add_argument("png_folder", type=pathlib.Path)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    args.png_folder.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        render(args.gds_folder / f"{cell}.gds", cell, args.png_folder / f"{cell}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
