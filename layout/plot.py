# klayout -zz -r layout/plot.py -rd gds=build/gds -rd png=doc/core_layout.png
import os

import pya

folder = globals().get("gds", "build/gds")
image = globals().get("png", "doc/core_layout.png")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# both cells side by side in one layout
layout = pya.Layout()
for name in ("ea", "divider"):
    path = os.path.join(folder, name + ".gds")
    if not os.path.exists(path):
        raise SystemExit(f"no {path}: run make gds first")
    layout.read(path)
ea = layout.cell("ea")
divider = layout.cell("divider")
core = layout.create_cell("core")
gap = 20.0
ea_box = ea.dbbox()
divider_box = divider.dbbox()
core.insert(pya.DCellInstArray(ea.cell_index(), pya.DTrans(-ea_box.left, -ea_box.bottom)))
core.insert(pya.DCellInstArray(divider.cell_index(),
                               pya.DTrans(ea_box.width() + gap - divider_box.left, -divider_box.bottom)))
combined = os.path.join(folder, "core_plot.gds")
layout.write(combined)

view = pya.LayoutView()
view.load_layout(combined, False)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
# hide the thick-oxide marker and the cell boundaries, which hatch over everything
hidden = {(75, 20), (235, 4)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False
view.max_hier()
view.zoom_fit()
view.save_image(image, 1200, 760)
print(f"wrote {image}")
