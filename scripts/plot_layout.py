# ---------------------------------------------------------------------------
# plot_layout.py  -  PNG picture of a drawn cell
# ---------------------------------------------------------------------------
import os

import pya

# inputs, overridable with -rd
source = globals().get("gds", "build/layout/sopra_ref.gds")
picture = globals().get("png", "doc/sopra_ref_layout.png")
width = int(globals().get("pixels", "700"))

colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(colours)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# fill and metal layers only; implants and markers hide the devices
hidden = {"pSD", "nSD", "nBuLay", "PWell", "ThickGateOx", "EdgeSeal", "Substrate", "TEXT", "HeatTrans",
          "Recog", "DigiBnd", "MIM", "Vmim", "Passiv"}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    name = properties.name.split(".")[0].split(" ")[0]
    if name in hidden:
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

frame = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = int(width * frame.height() / frame.width())
view.resize(width, height)
view.zoom_box(frame)
view.save_image(picture, width, height)
print(f"plot_layout: {picture}, {width} x {height} px")
