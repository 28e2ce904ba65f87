# generated doc/layout.png: the drawn core from build/layout/sopar_core.gds, in the kit's KLayout colours
import os
import struct
import sys
import zlib

import klayout.lay as lay

GDS = "build/layout/sopar_core.gds"
PNG = "doc/layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1600
HEIGHT = 560


def name_generator(path):
    # a tEXt chunk after the header names this script in the picture itself
    data = open(path, "rb").read()
    body = b"Software\0layout/plot.py"
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    header_end = 8 + 25
    open(path, "wb").write(data[:header_end] + chunk + data[header_end:])


def main():
    for path in (GDS, LAYERS):
        if not os.path.isfile(path):
            sys.exit(f"plot: {path} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, WIDTH, HEIGHT)
    name_generator(PNG)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
