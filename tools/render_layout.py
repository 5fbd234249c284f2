"""Render a GDS cell to a PNG with the kit's layer colours."""
import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=420)
    parser.add_argument("--height", type=int, default=700)
    arguments = parser.parse_args()

    # Load the layout with the kit's layer properties
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(arguments.gds)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Write the picture
    view.save_image(arguments.png, arguments.width, arguments.height)
    print(f"render_layout: {arguments.gds} to {arguments.png}")


if __name__ == "__main__":
    main()
