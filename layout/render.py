# Layout picture

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds/lna_core.gds"
PNG = ROOT / "doc/layout.png"
COLOURS = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SIZE = (900, 860)


def main():
    if not GDS.is_file():
        sys.exit(f"render: {GDS.relative_to(ROOT)} is missing; run make layout")

    # load the core with the kit's colours, every level shown
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), True)
    view.load_layer_props(COLOURS)
    view.max_hier()
    view.zoom_fit()

    # write the picture
    view.save_image(str(PNG), *SIZE)
    print(f"render: wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
