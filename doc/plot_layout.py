# Writes doc/CELL_layout.png for each drawn cell from the GDS that `make layout` builds.
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

CELLS = sys.argv[1:] or ["lna_in", "lna_gm2", "lna_buf", "rf_dcblock", "lna_bias", "fbb_dac", "fbb_amp", "eisvogel_core"]
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 900


def mark(png, text):
    """Adds a tEXt chunk after IHDR, so that the picture names its generator."""
    data = open(png, "rb").read()
    body = b"Comment\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end_of_header = 8 + 25
    open(png, "wb").write(data[:end_of_header] + chunk + data[end_of_header:])


for cell in CELLS:
    gds = f"build/layout/{cell}.gds"
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing; run make layout first")
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    height = max(300, min(900, round(WIDTH * box.height() / box.width())))

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(box.enlarged(2, 2))
    png = f"doc/{cell}_layout.png"
    view.save_image(png, WIDTH, height)
    mark(png, f"made by doc/plot_layout.py from build/layout/{cell}.gds")
    print(png)
