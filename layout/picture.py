# ============================================================================
# picture.py  Layout picture for the README
# ============================================================================

import sys

import klayout.lay as lay


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 700, 1400)


if __name__ == "__main__":
    main(*sys.argv[1:3])
