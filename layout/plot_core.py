"""Render build/layout/lapsel_core.gds to doc/lapsel_core_layout.png."""
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/lapsel_core.gds"
PNG = "doc/lapsel_core_layout.png"

# sky130 drawing layers: (layer, datatype), fill colour
LAYERS = [
    ((64, 20), 0x9ad1a8),   # nwell
    ((65, 20), 0x2e8b57),   # diff
    ((66, 20), 0xd04040),   # poly
    ((67, 20), 0x8a5ac8),   # li1
    ((68, 20), 0x3b6fd1),   # met1
    ((69, 20), 0xd1a13b),   # met2
    ((70, 20), 0x3bc1d1),   # met3
]


def main():
    layout = db.Layout()
    layout.read(GDS)
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        sys.exit(f"{GDS}: no top cell")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(GDS, True)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if layer in (64,) else 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1000, 460)


if __name__ == "__main__":
    main()
