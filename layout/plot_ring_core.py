#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_ring_core.py  Picture of the ring core layout
# ----------------------------------------------------------------------

# Writes doc/plots/ring_core_layout.png from build/gds/ring_core.gds (run
# make layout first). The kit's layer properties set the colours.

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build/gds/ring_core.gds"
PICTURE = ROOT / "doc/plots/ring_core_layout.png"
WIDTH = 700


def main():
    if not LAYOUT.is_file():
        sys.exit(f"missing {LAYOUT}; run make layout first")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        sys.exit(f"missing {properties}")

    view = lay.LayoutView()
    view.load_layout(str(LAYOUT), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(WIDTH * box.height() / box.width())
    view.resize(WIDTH, height)
    view.zoom_box(box)

    PICTURE.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PICTURE), WIDTH, height)
    print(f"wrote {PICTURE.relative_to(ROOT)} ({PICTURE.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
