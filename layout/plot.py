import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.lay as lay

GDS = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/int1.gds")
PNG = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/int1.png")
WIDTH = 800

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(GDS), True)
view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# The kit's stipples turn to noise at this scale. The plates and wells are drawn as outlines,
# the devices and the routing as sparse hatching.
OUTLINED = {14, 31, 32, 36, 40, 51, 63, 67, 126, 129}
layers = view.begin_layers()
while not layers.at_end():
    shown = layers.current().dup()
    shown.dither_pattern = 1 if shown.source_layer in OUTLINED else 5
    view.set_layer_properties(layers, shown)
    layers.next()

frame = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
view.zoom_box(frame)
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), WIDTH, round(WIDTH * frame.height() / frame.width()))

# a text chunk after the header says what made the picture
text = f"Comment\0Drawn layout of int1 from layout/int1.py, rendered by layout/plot.py from {GDS}".encode()
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
picture = PNG.read_bytes()
PNG.write_bytes(picture[:33] + chunk + picture[33:])
