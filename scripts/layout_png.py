# renders the drawn core to a png:
# klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG -rd width=W -rd height=H -rd caption=TEXT
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "2.0")
index = view.load_layout(gds, 0)
layout = view.cellview(index).layout()
top = view.cellview(index).cell

# caption under the cell, on a layer of its own
box = top.bbox()
caption_layer = layout.layer(255, 0)
top.shapes(caption_layer).insert(pya.Text(caption, box.left, box.bottom - int(6.0 / layout.dbu)))
view.add_missing_layers()
view.max_hier()

# metals, mim and poly over the device layers; pins and labels as text
shown = {(66, 20): "#9aa0a6", (67, 20): "#1f77b4", (68, 20): "#2ca02c", (69, 20): "#d62728",
         (70, 20): "#9467bd", (71, 20): "#ff7f0e", (72, 20): "#8c564b", (89, 44): "#e377c2",
         (65, 20): "#bcbd22", (66, 44): "#17becf", (255, 0): "#000000"}
labels = {(68, 5), (69, 5), (70, 5), (71, 5), (72, 5)}
properties = view.begin_layers()
while not properties.at_end():
    node = properties.current()
    key = (node.source_layer, node.source_datatype)
    node.visible = key in shown or key in labels
    if key in shown:
        node.fill_color = int(shown[key][1:], 16)
        node.frame_color = int(shown[key][1:], 16)
        node.dither_pattern = 5
    properties.next()
view.zoom_fit()
view.save_image(png, int(width), int(height))
