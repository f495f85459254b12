# ---------------------------------------------------------------------------
# layout_png.py  small PNG view of a drawn cell
# ---------------------------------------------------------------------------
import argparse

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour, frame colour, dither pattern
LAYERS = [
    (64, 20, 0xd0f0d0, 0x40a040, 1),   # nwell
    (65, 20, 0x40c040, 0x208020, 0),   # diffusion
    (66, 20, 0xe04040, 0xa02020, 0),   # poly
    (67, 20, 0x8080ff, 0x4040c0, 2),   # li1
    (68, 20, 0x4060ff, 0x2030a0, 5),   # met1
    (69, 20, 0xc040c0, 0x802080, 9),   # met2
    (70, 20, 0x20c0c0, 0x108080, 13),  # met3
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=600)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    view.select_cell(layout.cell(args.cell).cell_index(), index)

    view.clear_layers()
    for layer, datatype, fill, frame, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_fit()
    bbox = layout.cell(args.cell).dbbox()
    height = int(args.width * bbox.height() / bbox.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
