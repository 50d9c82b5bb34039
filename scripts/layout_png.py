# Generates doc/healm_core_layout.png from the drawn core (make layout-png); run with KLayout's Python

import argparse

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype: fill colour, dither pattern (0 solid, 1 hollow, 5 sparse hatch)
LAYERS = {
    (64, 18): (0xb0e0b0, 1),   # deep n-well
    (64, 20): (0xd8ecff, 0),   # n-well
    (65, 20): (0x30b030, 0),   # diffusion
    (65, 44): (0x80d080, 0),   # tap
    (66, 20): (0xe03030, 0),   # poly
    (68, 20): (0x3050ff, 1),   # metal1
    (69, 20): (0xc040c0, 1),   # metal2
    (70, 20): (0x20b0b0, 1),   # metal3
    (89, 44): (0xf0a000, 5),   # MIM capacitor
    (71, 20): (0xc08000, 1),   # metal4
}


def main():
    parser = argparse.ArgumentParser(description="Picture of a GDS layout.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, 0)
    view.max_hier()

    # every layer off but the ones listed, in their order
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = False
        view.set_layer_properties(it, props)
        it.next()
    for (layer, datatype), (colour, dither) in LAYERS.items():
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)

    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(args.width * box.height() / box.width())
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
