#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_png.py  small PNG picture of a drawn SKY130 cell
# ---------------------------------------------------------------------------
import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# ---------------------------------------------------------------- layers
# name, GDS layer/datatype, fill colour, stipple index (0 solid)
LAYERS = [
    ("nwell", 64, 20, 0xA5D6A7, 1),
    ("diff",  65, 20, 0x2E7D32, 0),
    ("tap",   65, 44, 0x7CB342, 0),
    ("poly",  66, 20, 0xD32F2F, 0),
    ("licon", 66, 44, 0x212121, 0),
    ("li1",   67, 20, 0x8E24AA, 5),
    ("mcon",  67, 44, 0x000000, 0),
    ("met1",  68, 20, 0x1E88E5, 9),
    ("via1",  68, 44, 0x0D47A1, 0),
    ("met2",  69, 20, 0xFB8C00, 13),
    ("via2",  69, 44, 0xE65100, 0),
    ("met3",  70, 20, 0x00ACC1, 5),
    ("via3",  70, 44, 0x006064, 0),
    ("met4",  71, 20, 0x6D4C41, 9),
]


def main():
    parser = argparse.ArgumentParser(description="draw a GDS cell into a PNG")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    index = view.load_layout(args.gds, False)
    layout = view.cellview(index).layout()
    if not layout.has_cell(args.cell):
        sys.exit(f"layout_png: {args.gds} has no cell {args.cell}")
    view.cellview(index).cell = layout.cell(args.cell)

    # ------------------------------------------------------------ styles
    view.clear_layers()
    for name, layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = False
        view.insert_layer(view.end_layers(), props)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    box = layout.cell(args.cell).dbbox()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-3)))
    view.save_image_with_options(args.png, args.width, height, 0, 2, 0, db.DBox(), False)
    print(f"layout_png: wrote {args.png} ({box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main()
