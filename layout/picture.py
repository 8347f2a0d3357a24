#------------------------------------------------------------------------------
# picture.py   PNG of the drawn core for the documents
#------------------------------------------------------------------------------
import pya

# layers shown, top to bottom: (GDS layer, datatype, colour)
SHOWN = [
    (71, 20, 0x4040ff),   # metal4
    (89, 44, 0xff80ff),   # MIM capacitor
    (70, 20, 0xa060ff),   # metal3
    (69, 20, 0x40c0c0),   # metal2
    (68, 20, 0x2080ff),   # metal1
    (66, 20, 0x80c040),   # poly
    (65, 20, 0xc08040),   # diffusion
    (64, 20, 0xc0c0c0),   # n-well
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
for layer, datatype, colour in SHOWN:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# about 800 pixels on the long side keeps the file under 200 kB
box = view.active_cellview().cell.dbbox()
scale = 800.0 / max(box.width(), box.height())
view.save_image(png, max(int(box.width() * scale), 100), max(int(box.height() * scale), 100))
