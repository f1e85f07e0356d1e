"""A cell's GDS drawn to a PNG with the kit's layer properties, under any Python with klayout."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

GDS_HEADER = b"\x00\x06\x00\x02"
LAYER_PROPERTIES = Path("sky130A") / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
SIZE = 2400


class RenderError(ValueError):
    pass


def kit_layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RenderError("PDK_ROOT is not set, so the kit's layer properties can't be found")
    return Path(root) / LAYER_PROPERTIES


def render(gds, png, cell=None, layers=None, size=SIZE):
    """Draws cell (by default the file's stem) with every level of its hierarchy into png,
    size pixels along the longer side of the cell."""
    gds = Path(gds)
    png = Path(png)
    cell = cell or gds.stem
    layers = Path(layers) if layers else kit_layer_properties()
    if size < 1:
        raise RenderError(f"a picture of {size} pixels")

    # inputs
    if not gds.is_file():
        raise RenderError(f"{gds}: no such GDS file")
    try:
        with open(gds, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise RenderError(f"{gds}: unreadable ({error.strerror})") from None
    if header != GDS_HEADER:
        raise RenderError(f"{gds}: not a GDS file")
    if not layers.is_file():
        raise RenderError(f"{layers}: no such layer properties file")

    view = lay.LayoutView()
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise RenderError(f"{gds}: unreadable GDS ({error})") from None
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None or top.is_ghost_cell():
        raise RenderError(f"{gds}: no cell {cell}")
    view.select_cell(top.cell_index(), index)
    try:
        view.load_layer_props(str(layers))
    except RuntimeError as error:
        raise RenderError(f"{layers}: unreadable layer properties ({error})") from None

    # a layer missing from the properties file is not drawn at all
    drawn = set()
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        if properties.visible and properties.layer_index() >= 0:
            if not top.bbox(properties.layer_index()).empty():
                drawn.add(properties.layer_index())
        node.next()
    if not drawn:
        raise RenderError(f"{gds}: {cell} has no shape on a layer of {layers.name}")

    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    scale = size / max(box.width(), box.height())
    width, height = max(1, round(box.width() * scale)), max(1, round(box.height() * scale))
    png.parent.mkdir(parents=True, exist_ok=True)
    try:
        view.save_image(str(png), width, height)
    except RuntimeError as error:
        raise RenderError(f"{png}: not written ({error})") from None
    return (f"render: {cell}, {box.width():.1f} um by {box.height():.1f} um on {len(drawn)} "
            f"layers, drawn to {png} ({width} by {height} pixels)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arrhythmic_sizer.render")
    parser.add_argument("gds", help="GDS file of the layout")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--cell", help="cell to draw, by default the GDS file's name")
    parser.add_argument("--layers", help=f"layer properties, by default $PDK_ROOT/{LAYER_PROPERTIES}")
    parser.add_argument("--size", type=int, default=SIZE,
                        help=f"pixels along the longer side, default {SIZE}")
    args = parser.parse_args(argv)

    try:
        print(render(args.gds, args.png, args.cell, args.layers, args.size))
    except RenderError as error:
        sys.exit(f"render: {error}")


if __name__ == "__main__":
    main()
