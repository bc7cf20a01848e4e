"""Layout picture"""

import os
import sys

import klayout.lay as lay

WIDTH = 800
HEIGHT = 600

# Device names, PCell texts and port texts, which only clutter a picture this small
HIDDEN = {(63, 0)} | {(number, 25) for number in (8, 10, 30, 50, 67, 126)}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()

    # Hide the text layers
    for layer in view.each_layer():
        source = layer.source
        if any(f"{number}/{datatype}@" in source or source.startswith(f"{number}/{datatype}")
               for number, datatype in HIDDEN):
            layer.visible = False

    # Draw at a fixed size so that the committed picture stays small
    view.save_image(png, WIDTH, HEIGHT)
    print(f"picture: wrote {png} from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
