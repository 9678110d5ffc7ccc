import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds IMAGE.png")
    source, image = sys.argv[1], sys.argv[2]
    if not os.path.isfile(source):
        sys.exit(f"no layout: {source}")

    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"no layer properties: {layers}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(source, True)
    view.load_layer_props(layers)
    view.max_hier()

    # the implants, the marker layers and the text layers hide the drawing
    shown = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0),
             (31, 0), (14, 0)}
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        view.set_layer_properties(node, props)
        node.next()

    view.zoom_fit()
    cell = view.active_cellview().cell
    box = cell.dbbox()
    width = 800
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(image, width, height)
    if not os.path.isfile(image) or os.path.getsize(image) == 0:
        sys.exit(f"no image written: {image}")


main()
