# klayout -zz -rd gds=GDS -rd png=PNG -r scripts/layout_png.py
import pya

LONGER_SIDE = 900

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# metals and the MIM only, filled, so the floorplan reads at a glance
colours = {
    (8, 0): 0x3050c0,     # Metal1
    (10, 0): 0x30a030,    # Metal2
    (30, 0): 0xc08020,    # Metal3
    (50, 0): 0x9040b0,    # Metal4
    (67, 0): 0x20a0a0,    # Metal5
    (36, 0): 0xd03030,    # MIM
    (126, 0): 0x808080,   # TopMetal1
    (134, 0): 0xe0a000,   # TopMetal2
}
view.clear_layers()
for (layer, datatype), colour in colours.items():
    props = pya.LayerPropertiesNode()
    props.source = "%d/%d@1" % (layer, datatype)
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if layer in (134, 36) else 5
    view.insert_layer(view.end_layers(), props)
# the picture takes the layout's proportions
box = view.active_cellview().layout().top_cell().dbbox()
scale = LONGER_SIDE / max(box.width(), box.height())
view.zoom_fit()
view.save_image(png, round(box.width() * scale) + 20, round(box.height() * scale) + 20)
