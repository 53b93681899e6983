# ============================================================================
# picture.py  PNG of a drawn cell for the documents
# ============================================================================
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT       = Path(__file__).resolve().parent.parent
PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# image size in pixels, wide for the long clock generator row and tall for
# the two stacked cores
SIZE = {
    "kemscfilter_clkgen": (2400, 400),
    "kemscfilter2":       (1100, 1200),
}
DEFAULT_SIZE = (1600, 900)


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python3 layout/picture.py CELL")
    cell = argv[0]
    layout = ROOT / "build" / "layout" / f"{cell}.gds"
    image = ROOT / "doc" / f"{cell}.png"
    if not layout.exists():
        sys.exit(f"{layout} is missing; run make {layout.relative_to(ROOT)}")
    width, height = SIZE.get(cell, DEFAULT_SIZE)

    view = lay.LayoutView()
    view.load_layout(str(layout), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PROPERTIES
    if properties.exists():
        view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(image), width, height, 0, 1, 0, db.DBox(), False)
    print(f"wrote {image.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
