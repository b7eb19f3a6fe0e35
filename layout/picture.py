"""Write a PNG of a GDS file with the KLayout view: picture.py LAYOUT.gds OUT.png"""

import sys

import klayout.lay as lay


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, 360, 1200)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
