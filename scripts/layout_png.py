#!/usr/bin/env python3
# Layout picture from the GDS
# Writes doc/comparator_layout.png from build/layout/comparator.gds with the PDK's KLayout layer colours.
import os
import struct
import sys
import zlib

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/comparator.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/comparator_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Load the cell with the kit's layer properties
print(f"layout_png: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Draw fills without the kit's stipple textures, which alias at this scale
for layer in view.each_layer():
    layer.dither_pattern = 0
    layer.frame_color = layer.fill_color

# Keep the picture tall and small
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(png, 520, 800)

# Name the script in the PNG's own text chunk, right after the header
note = b"Comment\0Made by scripts/layout_png.py from build/layout/comparator.gds"
chunk = struct.pack(">I", len(note)) + b"tEXt" + note + struct.pack(">I", zlib.crc32(b"tEXt" + note))
with open(png, "rb") as image:
    data = image.read()
header_end = 8 + 25
with open(png, "wb") as image:
    image.write(data[:header_end] + chunk + data[header_end:])
print(f"layout_png: wrote {png}, {os.path.getsize(png)} bytes")
