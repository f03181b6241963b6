#!/usr/bin/env python3
"""Draw the laid-out blocks' GDS from build/layout/ into small PNGs in doc/, with the kit's layer colours.

    $PYTHON_EXE scripts/layout_png.py      (a Python with the klayout module)
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["sprowl_ref", "sprowl_mvc", "sprowl_sel"]
PIXELS = 640


def main():
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        print("layout_png: this Python has no klayout module; use $PYTHON_EXE", file=sys.stderr)
        return 1
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        print("layout_png: PDK_ROOT is not set", file=sys.stderr)
        return 1
    layers = Path(kit) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    for cell in CELLS:
        gds = ROOT / "build" / "layout" / f"{cell}.gds"
        if not gds.exists():
            print(f"layout_png: no {gds.relative_to(ROOT)}; run make layout", file=sys.stderr)
            return 1
        view = lay.LayoutView()
        view.load_layout(str(gds), 0)
        view.load_layer_props(str(layers))
        view.max_hier()
        view.zoom_fit()
        target = ROOT / "doc" / f"layout_{cell}.png"
        view.save_image_with_options(str(target), PIXELS, PIXELS, 0, 0, 0, db.DBox(), False)
        print(target.relative_to(ROOT))
    return 0


if __name__ == "__main__":
    sys.exit(main())
