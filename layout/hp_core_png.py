"""Write doc/hp_core_layout.png, a picture of build/gds/hp_core.gds (run `make gds` first)."""

import os
import sys

import klayout.lay as lay

GDS = "build/gds/hp_core.gds"
PNG = "doc/hp_core_layout.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                          "sg13g2.lyp")

# the layers that tell the floorplan apart: wells, diffusion, poly, metals, MIM
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run make gds first")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    height = 1400
    width = max(200, int(height * box.width() / box.height()))
    view.save_image_with_options(PNG, width, height, 0, 0, 0, box, False)
    print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")


if __name__ == "__main__":
    main()
