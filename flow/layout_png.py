# KLayout script: PNG picture of a GDS cell with the kit's layer colours.
# Run: klayout -zz -r layout_png.py -rd gds=ABS.gds -rd png=ABS.png [-rd lyp=ABS.lyp] [-rd width=1200]
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
try:
    view.load_layer_props(lyp)
except NameError:
    view.add_missing_layers()
# the boundary layer (235/4) would hatch over everything: hide it, keep its outline invisible too
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    if lp.source_layer == 235 and lp.source_datatype == 4:
        lp.visible = False
        view.set_layer_properties(it, lp)
    it.next()
view.max_hier()
view.zoom_fit()
w = int(globals().get("width", "1200"))
view.save_image(png, w, int(w * view.box().height() / max(view.box().width(), 1e-9)))
