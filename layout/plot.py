import argparse
import os
import sys

import klayout.lay as lay

# Layers shown: wells, diffusion, poly, local interconnect and the first two metals.
SHOWN = {"64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "66/44", "67/44", "68/44", "64/5", "67/5", "68/5", "69/5"}


def main():
    parser = argparse.ArgumentParser(description="A PNG of a GDS, with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--no-labels", action="store_true", help="hide the pin labels, as for a routed standard-cell block")
    options = parser.parse_args()
    if not os.path.isfile(options.gds):
        sys.exit(f"{options.gds} is missing")

    view = lay.LayoutView()
    view.load_layout(options.gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    if options.no_labels:
        view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, round(options.width * box.height() / box.width()))
    view.save_image(options.png, options.width, height)


if __name__ == "__main__":
    main()
