"""Generates doc/salvo_core_layout.png from build/gds/salvo_core.gds (make layout-png).

Run with $PYTHON_EXE (klayout). A plain render of the drawn core: wells, diffusion, poly,
metal 1 to 4 and the MIM plates, with the port labels of the top cell.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "salvo_core.gds")
PNG = os.path.join(ROOT, "doc", "salvo_core_layout.png")
# (layer, datatype, fill colour, name), drawn bottom first
STYLE = [(64, 18, 0xc8b400, "dnwell"), (64, 20, 0x8f8f8f, "nwell"), (65, 20, 0x00a000, "diff"),
         (65, 44, 0x006000, "tap"), (66, 20, 0xd00000, "poly"), (68, 20, 0x4060ff, "met1"),
         (69, 20, 0xe060e0, "met2"), (70, 20, 0x00c0c0, "met3"), (89, 44, 0xff8000, "capm"),
         (71, 20, 0xa0a000, "met4"), (71, 5, 0x000000, "met4 label")]


def main(width=1000):
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: make layout first")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.max_hier()
    view.clear_layers()
    for layer, dtype, colour, name in STYLE:
        p = lay.LayerPropertiesNode()
        p.source = f"{layer}/{dtype}@1"
        p.name = name
        p.fill_color = colour
        p.frame_color = colour
        p.dither_pattern = 1
        p.transparent = True
        view.insert_layer(view.end_layers(), p)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
    height = int(width * box.height() / box.width()) + 1
    view.zoom_box(box)
    view.save_image_with_options(PNG, width, height, 0, 0, 0, box, False)
    print(f"wrote {PNG}: {width} x {height} px, {os.path.getsize(PNG) // 1024} kB")


if __name__ == "__main__":
    main()
