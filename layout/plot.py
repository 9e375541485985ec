"""Render the drawn far-column core to doc/plots/column_far.png from the GDS that Magic writes."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, GDS layer numbers of the kit
SHOWN = {1: "Activ", 5: "GatPoly", 6: "Cont", 8: "Metal1", 19: "Via1", 10: "Metal2", 29: "Via2", 30: "Metal3", 31: "NWell",
         49: "Via3", 50: "Metal4"}

# The kit draws Metal4 in nearly the green of Activ, and the supply straps cover
# the whole column, so they get a violet of their own and a light hatch.
RECOLOURED = {49: (0x5a1e8c, 13), 50: (0x9b4dff, 5)}


def render(gds, png, width):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    height = max(1, int(round(width * box.height() / box.width())))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    for layer in view.each_layer():
        layer.visible = layer.source_layer in SHOWN and layer.source_datatype == 0
        if layer.visible and layer.source_layer in RECOLOURED:
            colour, pattern = RECOLOURED[layer.source_layer]
            layer.fill_color = colour
            layer.frame_color = colour
            layer.dither_pattern = pattern
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} px, {box.width():.2f} x {box.height():.2f} um, cell {top.name} of layout {index}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/column_far.gds")
    parser.add_argument("png", nargs="?", default="doc/plots/column_far.png")
    parser.add_argument("--width", type=int, default=600, help="image width in pixels")
    options = parser.parse_args(argv)
    if not os.path.isfile(options.gds):
        print(f"plot.py: no GDS at {options.gds}; run make layout first", file=sys.stderr)
        return 1
    render(options.gds, options.png, options.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
