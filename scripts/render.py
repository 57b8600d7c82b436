"""Render a GDS layout to a PNG in the kit's own layer colours, every hierarchy level shown."""

import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.lay as lay


def kit_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout", type=Path, help="GDS file")
    parser.add_argument("image", type=Path, help="PNG to write")
    parser.add_argument("--cell", help="cell to show (default: the layout's top cell)")
    parser.add_argument("--width", type=int, default=1000, help="image width in pixels")
    parser.add_argument("--height", type=int, help="image height in pixels (default: from the cell's aspect ratio)")
    parser.add_argument("--layers", type=Path, default=kit_layers(), help="layer properties file (default: the kit's sg13g2.lyp)")
    parser.add_argument("--background", default="#ffffff", help="background colour as #rrggbb")
    parser.add_argument("--no-text", action="store_true", help="hide labels")
    return parser.parse_args(argv)


def contrast(background):
    colour = background.lstrip("#")
    if len(colour) != 6:
        fail(f"background {background} is not a #rrggbb colour")
    red, green, blue = (int(colour[i:i + 2], 16) for i in (0, 2, 4))
    return "#000000" if 0.299 * red + 0.587 * green + 0.114 * blue > 128 else "#ffffff"


def write_png(pixels, path):
    # KLayout's own PNG is 8-bit RGB, about twice the size of a palette image of the same few
    # colours. We write the palette image ourselves whenever it fits in 256 colours.
    width, height = pixels.width(), pixels.height()
    data = memoryview(pixels.to_bytes())[8:].cast("I")
    colours = {}
    for value in sorted(set(data)):
        colours[value & 0xFFFFFF] = len(colours)
        if len(colours) > 256:
            pixels.write_png(str(path))
            return
    indices = bytes(colours[value & 0xFFFFFF] for value in data)
    rows = b"".join(b"\0" + indices[row * width:(row + 1) * width] for row in range(height))

    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))

    palette = b"".join(struct.pack(">I", colour)[1:] for colour in colours)
    path.write_bytes(b"\x89PNG\r\n\x1a\n"
                     + chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 8, 3, 0, 0, 0))
                     + chunk(b"PLTE", palette)
                     + chunk(b"IDAT", zlib.compress(rows, 9))
                     + chunk(b"IEND", b""))


def fail(message):
    print(f"render: {message}", file=sys.stderr)
    sys.exit(1)


def main(argv=None):
    options = parse(argv)
    if not options.layout.is_file():
        fail(f"no layout {options.layout}")
    if options.layers is None:
        fail("PDK_ROOT is not set and no --layers was given")
    if not options.layers.is_file():
        fail(f"no layer properties file {options.layers}")
    if options.width < 16:
        fail(f"width {options.width} is too small")

    view = lay.LayoutView()
    view.set_config("background-color", options.background)
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    view.set_config("text-visible", "false" if options.no_text else "true")
    view.set_config("text-color", contrast(options.background))

    index = view.load_layout(str(options.layout), True)
    cellview = view.cellview(index)
    layout = cellview.layout()

    # cell
    if options.cell:
        cell = layout.cell(options.cell)
        if cell is None:
            fail(f"no cell {options.cell} in {options.layout}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{options.layout} has {len(tops)} top cells, pick one with --cell")
        cell = tops[0]
    cellview.cell = cell
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"cell {cell.name} is empty")

    # layers, then anything the kit's file does not list
    view.load_layer_props(str(options.layers))
    view.add_missing_layers()

    # full depth, so the standard cells inside a block show their own shapes
    view.min_hier_levels = 0
    view.max_hier_levels = cell.hierarchy_levels() + 1

    margin = 0.03 * max(box.width(), box.height())
    target = box.enlarged(margin, margin)
    height = options.height or max(16, round(options.width * target.height() / target.width()))

    options.image.parent.mkdir(parents=True, exist_ok=True)
    write_png(view.get_pixels_with_options(options.width, height, 0, 1, 0, target), options.image)
    print(f"{options.image}: {cell.name}, {options.width} x {height} px")


if __name__ == "__main__":
    main()
