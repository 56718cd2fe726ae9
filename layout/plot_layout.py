import os

import pya

WIDTH = 800

gds = globals().get("gds", "build/layout/pi.gds")
out = globals().get("out", "doc/plots/pi_layout.png")
top = globals().get("cell")  # the GDS top cell when not given

# Errors are raised, because sys.exit under klayout leaves the exit status at 0.
if not os.path.isfile(gds):
    raise RuntimeError(f"no layout: {gds}")

# LOAD
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
cellview = view.cellview(index)
layout = cellview.layout()
if top:
    if not layout.has_cell(top):
        raise RuntimeError(f"no cell {top} in {gds}")
    cellview.set_cell_name(top)
else:
    cellview.cell = layout.top_cell()

# LAYERS
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
properties = os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
else:
    colours = {
        (65, 20): 0x2ca02c,  # diff
        (66, 20): 0xd62728,  # poly
        (67, 20): 0x9467bd,  # li1
        (68, 20): 0x1f77b4,  # met1
        (69, 20): 0xff7f0e,  # met2
        (70, 20): 0x17becf,  # met3
        (71, 20): 0x8c564b,  # met4
        (89, 44): 0xe377c2,  # capm
    }
    view.clear_layers()
    for (layer, datatype), colour in colours.items():
        node = pya.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)

# RENDER
view.max_hier()
view.zoom_fit()
box = cellview.cell.dbbox()
height = max(200, min(2 * WIDTH, round(WIDTH * box.height() / max(box.width(), 1e-3))))
view.save_image_with_options(out, WIDTH, height, 0, 2, 0, box.enlarged(box.width() * 0.02, box.height() * 0.02), False)
print(f"{out}: {cellview.cell.name}, {box.width():.2f} x {box.height():.2f} um")
