# Picture of a drawn block in the kit's layer colours (make layout-plots), for example
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=build/gds/sampler.gds
#     -rd png=doc/plots/sampler_layout.png -r tools/layout_png.py

import os

import pya

gds = globals()["gds"]
png = globals()["png"]
width = int(globals().get("width", 1000))
hidden = globals().get("hide", "TEXT,HeatTrans,HeatRes,Substrate,PolyRes,SalBlock,EXTBlock")

view = pya.LayoutView()
view.load_layout(gds, "sg13g2", True)
lyp = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.2")
view.max_hier()

# hide marker layers that only clutter the picture
names = [name.strip() for name in hidden.split(",") if name.strip()]
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if any(node.source_name.startswith(name) or node.name.startswith(name) for name in names):
        node.visible = False
    iterator.next()

view.zoom_fit()
box = view.cellview(0).cell.dbbox()
height = int(width * box.height() / box.width())
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, width, height)
