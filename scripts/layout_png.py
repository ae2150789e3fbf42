# renders the drawn core to a png: klayout -zz -r scripts/layout_png.py -rd gds=... -rd png=...
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, 0)
view.max_hier()

# metals and the mim on top of the device layers, the rest hidden
shown = {(66, 20): "#9aa0a6", (67, 20): "#1f77b4", (68, 20): "#2ca02c", (69, 20): "#d62728",
         (70, 20): "#9467bd", (71, 20): "#ff7f0e", (72, 20): "#8c564b", (89, 44): "#e377c2",
         (65, 20): "#bcbd22", (66, 44): "#17becf"}
properties = view.begin_layers()
while not properties.at_end():
    node = properties.current()
    key = (node.source_layer, node.source_datatype)
    node.visible = key in shown
    if key in shown:
        node.fill_color = int(shown[key][1:], 16)
        node.frame_color = int(shown[key][1:], 16)
        node.dither_pattern = 5
    properties.next()
view.zoom_fit()
view.save_image(png, int(width), int(height))
