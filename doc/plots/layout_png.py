# Layout picture of a drawn cell

import glob
import os
import sys

import pya


def fail(message):
    print(f"layout_png: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


# Read the arguments given with -rd
arguments = globals()
for name in ("gds", "png"):
    if not arguments.get(name):
        fail(f"missing -rd {name}=...")
gds_path, png_path = arguments["gds"], arguments["png"]
width_px = int(arguments.get("width", 1400))
if not os.path.isfile(gds_path):
    fail(f"{gds_path} does not exist, run make layout")

# Load the cell with every level of hierarchy shown
view = pya.LayoutView()
view.load_layout(gds_path, True)
layout = view.active_cellview().layout()
top_cells = layout.top_cells()
if len(top_cells) != 1:
    fail(f"{gds_path} holds {len(top_cells)} top cells, expected one")
top = top_cells[0]
view.active_cellview().cell = top
view.max_hier()

# Take the kit's layer colours when the PDK has them
pdk_root = os.environ.get("PDK_ROOT", "")
found = sorted(glob.glob(os.path.join(pdk_root, "sky130A", "libs.tech", "klayout", "**", "*.lyp"),
                         recursive=True)) if pdk_root else []
if found:
    view.load_layer_props(found[0])
    print(f"layer properties: {found[0]}", flush=True)
else:
    print("note: no .lyp under $PDK_ROOT/sky130A/libs.tech/klayout, default layer colours",
          flush=True)

# Hide the boundary layer because it covers the whole cell
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if properties.source_layer == 235 and properties.source_datatype == 4:
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

# Render exactly the bounding box so that pixels map linearly to microns
box = top.dbbox()
if box.empty() or box.width() <= 0 or box.height() <= 0:
    fail(f"cell {top.name} is empty")
height_px = max(1, round(width_px * box.height() / box.width()))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_box(box)
view.save_image_with_options(png_path, width_px, height_px, 0, 0, 0, box, False)
if not os.path.isfile(png_path):
    fail(f"no image written to {png_path}")

print(f"cell = {top.name}", flush=True)
print(f"bbox_um = {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}", flush=True)
print(f"image_px = {width_px} {height_px}", flush=True)
