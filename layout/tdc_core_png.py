import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()

# drawn layers of SG13G2 (layer/datatype), bottom up
for source, colour, pattern in [
    ("31/0", 0xd8d8b0, 1),   # NWell
    ("1/0", 0x2e8b57, 0),    # Activ
    ("5/0", 0xd62728, 0),    # GatPoly
    ("8/0", 0x1f77b4, 5),    # Metal1
    ("10/0", 0x9467bd, 9),   # Metal2
    ("30/0", 0xff7f0e, 9),   # Metal3
    ("50/0", 0x17becf, 0),   # Metal4
]:
    node = pya.LayerPropertiesNode()
    node.source = source + "@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)

view.zoom_fit()
view.save_image_with_options(png, 2000, 330, 0, 0, 0, pya.DBox(), False)
