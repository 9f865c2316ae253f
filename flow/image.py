# klayout -zz -r flow/image.py -rd gds=FINAL.gds -rd out=doc/flow.png [-rd size=PIXELS]
# klayout returns 0 after sys.exit with a message, so every failure raises instead
import os

import pya

gds = globals().get("gds")
out = globals().get("out")
size = int(globals().get("size", "700"))
if not gds or not out:
    raise RuntimeError("image: give -rd gds=FILE -rd out=FILE")
if not os.path.isfile(gds):
    raise RuntimeError(f"image: {gds}: no such file")
layers = os.path.join(os.environ["FLOW_HOME"], "platforms/asap7/KLayout/asap7.lyp")
if not os.path.isfile(layers):
    raise RuntimeError(f"image: {layers}: no such file")

if os.path.exists(out):
    os.remove(out)

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# routing metals M2 to M7 only: the cells' own layers would hide the wiring at this scale
routing = {(20, 0), (30, 0), (40, 0), (50, 0), (60, 0), (70, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in routing
    view.set_layer_properties(layer, node)
    layer.next()

view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
# the picture keeps the die's own proportions, its longer side at SIZE pixels
box = view.cellview(0).cell.dbbox()
if box.width() <= 0 or box.height() <= 0:
    raise RuntimeError(f"image: {gds} holds an empty layout")
if box.width() >= box.height():
    width, height = size, max(1, round(size * box.height() / box.width()))
else:
    width, height = max(1, round(size * box.width() / box.height())), size
view.save_image(out, width, height)
if not os.path.isfile(out) or os.path.getsize(out) == 0:
    raise RuntimeError(f"image: {out} was not written")
