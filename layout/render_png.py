# ==============================================================================
# render_png.py    Picture of the drawn array for the docs
# ==============================================================================
# Run with the Python that has the klayout module ($PYTHON_EXE):
#   $PYTHON_EXE layout/render_png.py build/layout/cdac_array.gds doc/cdac_array.png
import os
import sys

import klayout.lay as lay

WIDTH_PX  = 520
HEIGHT_PX = 480


def main(argv):
    if len(argv) != 3:
        print("usage: render_png.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    if not os.path.isfile(source):
        print(f"render_png: no layout at {source}", file=sys.stderr)
        return 1

    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech",
                              "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(source)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, WIDTH_PX, HEIGHT_PX)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
