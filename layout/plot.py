"""Render the rectifier GDS to doc/rectifier_layout.png.

    python layout/plot.py build/layout/rectifier.gds doc/rectifier_layout.png

Uses the klayout module and the kit's layer colours; the implants, markers
and cut layers are hidden so that the devices and wiring stay readable.
"""

import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

SHOWN = {
    (1, 0),    # Activ
    (5, 0),    # GatPoly
    (31, 0),   # NWell
    (8, 0),    # Metal1
    (10, 0),   # Metal2
    (30, 0),   # Metal3
    (50, 0),   # Metal4
    (67, 0),   # Metal5
    (36, 0),   # MIM
    (126, 0),  # TopMetal1
}


def main(source, target, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(source, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    layout = view.cellview(0).layout()
    shown = set()
    for info in (layout.get_info(index) for index in layout.layer_indexes()):
        if (info.layer, info.datatype) in SHOWN:
            shown.add((info.layer, info.datatype))
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in shown
        iterator.next()
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width()) + 1
    view.save_image(target, width, height)
    label(target, f"made by layout/plot.py from {source}")
    print(f"plot: wrote {target} ({width} x {height})")


def label(target, text):
    """Put a tEXt chunk naming the generator right after the PNG header."""
    with open(target, "rb") as handle:
        data = handle.read()
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xffffffff)
    header_end = 8 + 25  # signature and IHDR
    with open(target, "wb") as handle:
        handle.write(data[:header_end] + chunk + data[header_end:])


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
