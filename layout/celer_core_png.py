# ============================================================================
# celer_core_png.py    Picture of the drawn core for the docs
# ============================================================================
# Needs the klayout module ($PYTHON_EXE)

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
# drawing layers only, bottom up: (layer, datatype): colour
COLOURS = {
    (64, 20): 0xd8d0a0,   # nwell
    (65, 20): 0x30a030,   # diffusion
    (66, 20): 0xd02020,   # poly
    (67, 20): 0x9050c0,   # local interconnect
    (68, 20): 0x2050e0,   # metal1
    (69, 20): 0xd040d0,   # metal2
    (70, 20): 0x10b0b0,   # metal3
    (89, 44): 0x806000,   # MIM
    (71, 20): 0xe08020,   # metal4
}
WIDTH = 900   # pixels; the height follows the layout's shape


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/celer_core.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/images/celer_core_layout.png"
    render(gds, png, COLOURS, WIDTH, text=True)


def render(gds, png, colours, width, text):
    """Draw the given layers of a GDS to a PNG whose height follows the layout."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if text else "false")
    view.load_layout(str(gds), True)
    view.clear_layers()
    for (layer, datatype), colour in colours.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 0   # solid, shown through by the transparency below
        view.insert_layer(view.end_layers(), node)
    view.set_config("transparent", "true")
    view.max_hier()
    view.zoom_fit()

    png.parent.mkdir(parents=True, exist_ok=True)
    box = view.box()
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 1, 1, 0, box, False)
    print(f"wrote {png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
