# ==============================================================================
# plot_layout.py  PNG picture of a drawn GDS cell
# ==============================================================================

import argparse
import os
import struct
import zlib

import klayout.db as db
import klayout.lay as lay


def label_png(path: str, text: str) -> None:
    """Adds a tEXt comment chunk after the header chunk of the PNG at path."""
    with open(path, "rb") as handle:
        data = handle.read()
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    header_end = 8 + 4 + 4 + 13 + 4
    with open(path, "wb") as handle:
        handle.write(data[:header_end] + chunk + data[header_end:])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--hide", default="", help="comma-separated layer/datatype pairs")
    parser.add_argument("--window", default="", help="x1,y1,x2,y2 in um")
    parser.add_argument("--no-text", action="store_true", help="leave the labels out")
    parser.add_argument("--comment", default="", help="text of a comment chunk in the PNG")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false" if args.no_text else "true")
    view.load_layout(args.gds, 0)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(properties):
        raise SystemExit(f"plot_layout.py: no layer properties at {properties}")
    view.load_layer_props(properties)
    view.max_hier()

    # implants and markers only hide the drawing
    hidden = {"64/20", "65/44", "93/44", "94/20", "95/20", "125/44", "81/4", "236/0"}
    hidden.update(item for item in args.hide.split(",") if item)
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current().dup()
        source = node.source.split("@")[0]
        if source in hidden:
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()

    if args.window:
        x1, y1, x2, y2 = (float(v) for v in args.window.split(","))
        box = db.DBox(x1, y1, x2, y2)
    else:
        layout = view.cellview(0).layout()
        box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(200, int(args.width * box.height() / box.width()))
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)
    if args.comment:
        label_png(args.png, args.comment)


if __name__ == "__main__":
    main()
