import os
import pya

gds = globals().get("gds", "build/layout/guiska_core.gds")
png = globals().get("png", "doc/guiska_core_layout.png")
width = int(globals().get("width", "900"))
hide = {int(x) for x in globals().get("hide", "").split(",") if x}
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2")
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    lay = view.cellview(0).layout()
    if lp.source_layer in hide:
        lp.visible = False
    it.next()
bbox = view.cellview(0).cell.dbbox()
view.zoom_box(bbox.enlarged(1.0, 1.0))
# the longer side of the picture gets the given size, so a tall cell stays small too
aspect = (bbox.height() + 2.0) / (bbox.width() + 2.0)
if aspect > 1:
    width, height = int(width / aspect), width
else:
    height = int(width * aspect)
view.save_image(png, width, height)
print("wrote", png, width, "x", height)
