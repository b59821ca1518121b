#!/usr/bin/env python3
# ============================================================================
# layout_png.py    PNG picture of the drawn column
# ============================================================================

import argparse
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
MARGIN = 0.03


def fail(message):
    print(f"layout_png: {message}", file=sys.stderr)
    sys.exit(1)


def png_with_comment(data, comment):
    # KLayout writes no PNG text, so a tEXt chunk is put in after IHDR,
    # whose 25 bytes follow the 8-byte signature.
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        fail("KLayout gave no PNG data")
    body = b"Comment\x00" + comment.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    split = 8 + 25
    return data[:split] + chunk + data[split:]


def main():
    parser = argparse.ArgumentParser(description="PNG picture of a GDS top cell")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        fail(f"no layout {args.gds}")

    # ------------------------------------------------------------------------
    # Layout and layers
    # ------------------------------------------------------------------------

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    layout = view.active_cellview().layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{args.gds} has {len(tops)} top cells, not one")
    top = tops[0]
    bounds = top.dbbox()
    if bounds.empty() or bounds.width() <= 0 or bounds.height() <= 0:
        fail(f"top cell {top.name} is empty")

    properties = os.path.join(os.environ.get("PDK_ROOT", ""), LAYER_PROPERTIES)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
        view.add_missing_layers()
    else:
        print(f"layout_png: no {properties}, default layer colours", file=sys.stderr)
    view.max_hier()

    # ------------------------------------------------------------------------
    # Picture
    # ------------------------------------------------------------------------
    # A column is far taller than wide, so it is turned a quarter turn and
    # the picture keeps a page's width.

    turned = bounds.height() > bounds.width()
    if turned:
        top.transform(db.DTrans.R90)
    shown = top.dbbox()
    margin = MARGIN * max(shown.width(), shown.height())
    shown = shown.enlarged(margin, margin)
    width = args.width
    height = max(1, round(width * shown.height() / shown.width()))
    pixels = view.get_pixels_with_options(width, height, 1, 2, 0.0, shown)
    comment = (f"Made by layout/layout_png.py from {args.gds}, "
               f"top cell {top.name}, {bounds.width():.2f} x "
               f"{bounds.height():.2f} um"
               + (", turned a quarter turn" if turned else ""))
    data = png_with_comment(bytes(pixels.to_png_data()), comment)

    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    with open(args.png, "wb") as output:
        output.write(data)
    print(f"{args.png}: {width} x {height} px, {len(data)} bytes, {comment}")


if __name__ == "__main__":
    main()
