#!/usr/bin/env python3
"""Render the ladder array GDS to a PNG figure of its drawn layers."""

import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# Drawn layers, bottom up: (layer, datatype, name, fill colour)
LAYERS = (
    (64, 20, "nwell", 0x9ec9e2),
    (65, 20, "diff", 0x3cb44b),
    (65, 44, "tap", 0x2e7d32),
    (66, 20, "poly", 0xd62728),
    (86, 20, "rpm", 0xf4a6a6),
    (67, 20, "li1", 0x9467bd),
    (68, 20, "met1", 0x1f77b4),
    (68, 13, "met1 resistor", 0xff7f0e),
    (69, 20, "met2", 0xbcbd22),
    (70, 20, "met3", 0x17becf),
    (71, 20, "met4", 0x8c564b),
    (72, 20, "met5", 0x7f7f7f),
)


def check_layout(path, cell):
    """Read the GDS and make sure that the cell is there with shapes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable GDS ({error})") from error
    if not layout.has_cell(cell):
        raise ValueError(f"{path}: no cell {cell}")
    top = layout.cell(cell)
    if top.bbox().empty():
        raise ValueError(f"{path}: cell {cell} has no shapes")
    return top.dbbox()


def render(path, cell, output, width):
    """Draw every level of the cell with the listed layers and save a PNG."""
    box = check_layout(path, cell)
    height = max(200, int(round(width * box.height() / box.width())))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(path), True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, name, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if layer in (69, 70, 71, 72) else 2
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.select_cell(view.active_cellview().layout().cell(cell).cell_index(), 0)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    output = pathlib.Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), width, height)
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout, for example build/layout/ladder_array.gds")
    parser.add_argument("png", help="figure to write")
    parser.add_argument("--cell", default="ladder_array")
    parser.add_argument("--width", type=int, default=1100, help="image width in pixels")
    args = parser.parse_args(argv)
    print(f"rendering {args.cell} from {args.gds}")
    try:
        output = render(args.gds, args.cell, args.png, args.width)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {output} ({output.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
