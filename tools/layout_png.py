"""Draw a cell of a built GDS to a PNG in the kit's KLayout colours (make layout-png)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layers shown, bottom to top; implants, markers and text are left out
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44), (71, 20)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/gilbert_core.gds")
    parser.add_argument("png", nargs="?", default="doc/plots/gilbert_core_layout.png")
    parser.add_argument("--cell", default="gilbert_core")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    if not Path(args.gds).is_file():
        sys.exit(f"{args.gds} is missing; run make layout first")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        sys.exit(f"{properties} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(args.cell):
        sys.exit(f"{args.gds} has no cell {args.cell}")
    view.select_cell(layout.cell(args.cell).cell_index(), index)
    view.load_layer_props(str(properties))

    # only the drawing layers, so that the plates and the wiring stay readable
    wanted = set(SHOWN)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in wanted
    view.max_hier()
    view.zoom_fit()

    box = layout.cell(args.cell).dbbox()
    height = round(args.width * box.height() / box.width())
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({Path(args.png).stat().st_size // 1024} kB, {box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main()
