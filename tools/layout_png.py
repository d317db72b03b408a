"""Render a GDS to a small PNG in KLayout batch mode.

klayout -zz -r tools/layout_png.py -rd gds=IN.gds -rd png=OUT.png [-rd width=1600]
"""
import pya

# GDS layer, datatype, colour
LAYERS = [
    (1, 0, "#80a080"),    # Activ
    (31, 0, "#c0c0ff"),   # NWell
    (5, 0, "#d04040"),    # GatPoly
    (8, 0, "#4060ff"),    # Metal1
    (10, 0, "#e0a000"),   # Metal2
    (30, 0, "#40c0c0"),   # Metal3
    (50, 0, "#c040c0"),   # Metal4
    (67, 0, "#a0a0a0"),   # Metal5
    (36, 0, "#ff6060"),   # MIM
    (126, 0, "#60c060"),  # TopMetal1
    (134, 0, "#806040"),  # TopMetal2
]

gds = globals().get("gds")
png = globals().get("png")
width = int(globals().get("width", "1600"))
if not gds or not png:
    raise SystemExit("layout_png.py: give -rd gds=... -rd png=...")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for layer, datatype, colour in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.fill_color = int(colour[1:], 16)
    node.frame_color = int(colour[1:], 16)
    node.dither_pattern = 5
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
box = view.cellview(index).layout().top_cell().dbbox()
height = int(width * box.height() / box.width()) + 1
view.zoom_box(box)
view.save_image(png, width, height)
