# ============================================================================
# kemscfilter_png.py  picture of the drawn top cell
# ============================================================================
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT       = Path(__file__).resolve().parent.parent
LAYOUT     = ROOT / "build" / "layout" / "kemscfilter.gds"
IMAGE      = ROOT / "doc" / "kemscfilter.png"
PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH      = 1600
HEIGHT     = 900


def main():
    if not LAYOUT.exists():
        sys.exit(f"{LAYOUT} is missing; run make {LAYOUT.relative_to(ROOT)}")
    view = lay.LayoutView()
    view.load_layout(str(LAYOUT), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PROPERTIES
    if properties.exists():
        view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(IMAGE), WIDTH, HEIGHT, 0, 1, 0, db.DBox(), False)
    print(f"wrote {IMAGE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
