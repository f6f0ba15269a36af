"""A small PNG of the drawn core's GDS (KLayout), for doc/hbc_core_layout.png.

    python layout/plot_layout.py build/layout/hbc_core.gds doc/hbc_core_layout.png
"""
import sys

import klayout.lay as lay

# IHP SG13G2 layers shown, back to front: NWell, Activ, GatPoly, Metal1..Metal5, MIM, TopMetal1
LAYERS = [
    ((31, 0), 0xC0C0C0, "NWell"),
    ((1, 0), 0x00A000, "Activ"),
    ((5, 0), 0xD00000, "GatPoly"),
    ((8, 0), 0x3050FF, "Metal1"),
    ((10, 0), 0xC000C0, "Metal2"),
    ((30, 0), 0x00B0B0, "Metal3"),
    ((50, 0), 0xE08000, "Metal4"),
    ((67, 0), 0x806040, "Metal5"),
    ((128, 0), 0x9060C0, "resistor bodies"),
    ((36, 0), 0x404040, "MIM"),
    ((126, 0), 0x808000, "TopMetal1"),
]


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), color, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = 1
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
