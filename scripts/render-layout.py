"""PNG of a GDS layout through KLayout's LayoutView, every level of the hierarchy shown.

    $PYTHON_EXE scripts/render-layout.py LAYOUT.gds LAYERS.lyp OUT.png [WIDTH HEIGHT]
"""
import sys

import klayout.lay as lay


def main(arguments):
    if len(arguments) not in (3, 5):
        sys.exit(__doc__.strip())
    layout, layers, picture = arguments[:3]
    width, height = (int(value) for value in arguments[3:]) if len(arguments) == 5 else (1600, 1200)

    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, width, height)


if __name__ == "__main__":
    main(sys.argv[1:])
