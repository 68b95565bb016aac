# writes doc/biquad_core_layout.png (or the file given as png) from build/layout/biquad_core.gds
import pya

gds = globals().get("gds", "build/layout/biquad_core.gds")
png = globals().get("png", "doc/biquad_core_layout.png")

# layer: colour, fill pattern (KLayout's dither index: 0 solid, 1 none), label
LAYERS = [
    ((31, 0), 0xe8e070, 0, "NWell"),
    ((1, 0), 0x3cb043, 5, "Activ"),
    ((14, 0), 0xf2b25c, 1, "pSD"),
    ((5, 0), 0xd03030, 9, "GatPoly"),
    ((8, 0), 0x3060e0, 0, "Metal1"),
    ((10, 0), 0xb040c0, 0, "Metal2"),
    ((67, 0), 0x707090, 1, "Metal5"),
    ((36, 0), 0x20a0a0, 1, "MIM"),
    ((126, 0), 0x909090, 1, "TopMetal1"),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
layout = view.cellview(0).layout()
view.clear_layers()
for (layer, datatype), colour, pattern, name in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = props.frame_color = colour
    props.dither_pattern = pattern
    props.transparent = pattern == 0
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 830)
