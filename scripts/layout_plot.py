"""Generates doc/layout_delay_line.png from build/gds/delay_line.gds (run with KLayout's Python, $PYTHON_EXE)."""

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

GDS = pathlib.Path("build/gds/delay_line.gds")
PNG = pathlib.Path("doc/layout_delay_line.png")

# Drawn layers in the picture, bottom first, with fill and frame colours
SHOWN = [
    ((64, 20), 0xd8e8d0, "nwell"),
    ((65, 20), 0x3a9a3a, "diff"),
    ((65, 44), 0x8a6a2a, "tap"),
    ((66, 20), 0xd02020, "poly"),
    ((67, 20), 0x9060c0, "li"),
    ((68, 20), 0x2060e0, "met1"),
    ((69, 20), 0xe07a10, "met2"),
    ((70, 20), 0x20a0a0, "met3"),
    ((89, 44), 0xa0a000, "capm"),
    ((71, 20), 0x606060, "met4"),
]


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(GDS), True)
    layout = view.cellview(index).layout()
    for (number, datatype), colour, name in SHOWN:
        if layout.find_layer(number, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = {"nwell": 1, "capm": 1, "met4": 9, "met3": 5, "met2": 3}.get(name, 0)
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(PNG), 900, 1000, 1, 1, 0, db.DBox(), False)
    size = os.path.getsize(PNG)
    print(f"wrote {PNG}, {size // 1024} kB")


if __name__ == "__main__":
    main()
