#!/usr/bin/env python3
"""Layout picture of a GDS file."""

import argparse
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, name and colour, drawn bottom first
LAYERS = [
    ((64, 20), "nwell", "#c8c8ff"),
    ((65, 20), "diff", "#40c040"),
    ((65, 44), "tap", "#40c040"),
    ((66, 20), "poly", "#e04040"),
    ((67, 20), "li1", "#a040c0"),
    ((68, 20), "met1", "#4060ff"),
    ((69, 20), "met2", "#ff60c0"),
    ((70, 20), "met3", "#40b0b0"),
    ((89, 44), "capm", "#b08030"),
    ((71, 20), "met4", "#d0a040"),
]


def add_text_chunk(png, key, text):
    """Insert a tEXt chunk after the PNG's header chunk."""
    data = png.read_bytes()
    header_end = 8 + 8 + 13 + 4
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    png.write_bytes(data[:header_end] + chunk + data[header_end:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", help="top cell (default: the file's only top cell)")
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels")
    args = parser.parse_args()

    # read the layout
    print(f"reading {args.gds}")
    layout = db.Layout()
    layout.read(str(args.gds))
    top = layout.cell(args.cell) if args.cell else layout.top_cell()
    if top is None:
        sys.exit(f"no cell {args.cell} in {args.gds}")
    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))

    # draw the main layers of every level, half transparent
    view = lay.LayoutView()
    index = view.load_layout(str(args.gds), False)
    view.active_cellview().cell = view.cellview(index).layout().cell(top.name)
    view.clear_layers()
    for (layer, datatype), name, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 5
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))

    # write the picture and name its maker inside it
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.png), args.width, height, 0, 0, 0, box, False)
    add_text_chunk(args.png, "Comment", f"made by scripts/layout_png.py from {args.gds.name}, cell {top.name}")
    print(f"wrote {args.png} ({args.width} x {height}, {args.png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
