# =============================================================================
# render.py : PNG pictures of built layouts for the documents
# =============================================================================

import argparse

import klayout.lay as lay

from agave_guard import kit


def render(gds, png, width=900, height=600):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit.klayout_tech() / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description="render a GDS file to PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()
    render(args.gds, args.png)


if __name__ == "__main__":
    main()
