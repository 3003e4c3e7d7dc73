#!/usr/bin/env python3
# Writes doc/plots/tidlo_core_layout.png, a generated picture of build/gds/tidlo_core.gds: run `make plot`.
import os
import sys

import klayout.lay as lay
from PIL import Image


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tidlo_core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/tidlo_core_layout.png"
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()

    # image shaped like the cell
    box = view.active_cellview().cell.dbbox()
    width = 900
    height = max(200, int(width * box.height() / box.width()) + 40)
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, width, height)

    # a palette image keeps the file small enough for the repository
    Image.open(png).convert("RGB").quantize(colors=64).save(png, optimize=True)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
