"""Picture of the unit OTA's layout for the design note Unit OTA, rendered by KLayout with the
kit's layer colours.

    $PYTHON_EXE doc/ota_layout.py build/gds/ota.gds doc/ota_layout.png

The picture it writes is generated; make builds the GDS.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH, HEIGHT = 1200, 1000  # pixels, about the cell's aspect ratio


def render(gds_path, png_path):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    view = lay.LayoutView()
    view.load_layout(str(gds_path), True)
    view.load_layer_props(str(kit / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png_path), WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: ota_layout.py GDS PNG")
    render(sys.argv[1], sys.argv[2])
