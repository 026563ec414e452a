# Layout snapshot
#
# Run in KLayout's batch mode:
#   klayout -zz -r layout/snapshot.py -rd gds=build/layout/lescad_quad.gds -rd png=doc/lescad_quad_layout.png

import pya

COLOURS = {
    (64, 20): (0x9a9a6a, 3),    # nwell
    (65, 20): (0x2e8b57, 1),    # diffusion
    (65, 44): (0x6b8e23, 1),    # tap
    (66, 20): (0xd03030, 1),    # poly
    (67, 20): (0x8a5ac8, 2),    # li
    (68, 20): (0x2060d0, 1),    # met1
    (69, 20): (0xd08020, 1),    # met2
    (70, 20): (0x20a0a0, 1),    # met3
    (71, 20): (0xb040b0, 2),    # met4
    (89, 44): (0x606060, 3),    # capm
}

width = int(globals().get("width", "1400"))
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
for (layer, datatype), (colour, pattern) in COLOURS.items():
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
box = view.cellview(0).cell.dbbox().enlarged(2, 2)
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
print(f"snapshot: wrote {png} ({width} x {height})")
