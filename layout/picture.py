# ------------------------------------------------------------------------------
# picture.py    PNG picture of the phase generator layout
# ------------------------------------------------------------------------------
# Generates doc/img/phase_generator_layout.png from the built GDS:
#   $PYTHON_EXE layout/picture.py build/layout/phase_generator.gds doc/img/phase_generator_layout.png

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour, fill pattern (index into KLayout's stipples)
LAYERS = [
    ((64, 20), 0x9ec5e8, 1),   # nwell
    ((65, 20), 0x4caf50, 0),   # diff
    ((65, 44), 0x4caf50, 0),   # tap
    ((66, 20), 0xe53935, 0),   # poly
    ((66, 13), 0xff9800, 2),   # poly resistor marker
    ((67, 20), 0x8e24aa, 1),   # li
    ((68, 20), 0x1e88e5, 1),   # met1
    ((69, 20), 0xd81b60, 1),   # met2
    ((70, 20), 0x00897b, 1),   # met3
    ((71, 20), 0x6d4c41, 1),   # met4
    ((89, 44), 0xfdd835, 2),   # MiM capacitor
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), colour, pattern in LAYERS:
        found = layout.find_layer(layer, datatype)
        if found is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 1400)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
