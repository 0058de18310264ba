# ======================================================================
# snapshot.py    PNG of a drawn cell through KLayout
# ======================================================================
# klayout -zz -r layout/snapshot.py -rd gds=build/layout/pstage.gds -rd png=doc/pstage_layout.png
import pya

WIDTH = 1000
HEIGHT = 600

# Layer, datatype, fill colour, dither pattern
LAYERS = [
    (64, 18, 0x8080ff, 5),    # deep n-well
    (64, 20, 0x40a040, 5),    # n-well
    (65, 20, 0x20c020, 1),    # diffusion
    (66, 20, 0xd02020, 1),    # poly
    (68, 20, 0x2040ff, 2),    # met1
    (69, 20, 0xc040c0, 3),    # met2
    (70, 20, 0x00a0a0, 4),    # met3
    (89, 44, 0xffa000, 5),    # MIM
    (71, 20, 0x806000, 7),    # met4
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for layer, datatype, colour, pattern in LAYERS:
    node = pya.LayerProperties()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
