# ============================================================================
# layout_png.py: picture of the routed controller for the docs
# ============================================================================
# Needs the klayout module ($PYTHON_EXE)

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from celer_core_png import render  # noqa: E402

GDS = ROOT / "build/flow/results/sky130hd/celer_ctrl/base/6_final.gds"
PNG = ROOT / "doc/images/celer_ctrl_layout.png"

# drawing layers, bottom up: (layer, datatype): colour
COLOURS = {
    (65, 20): 0x30a030,   # diffusion
    (66, 20): 0xd02020,   # poly
    (67, 20): 0x9050c0,   # local interconnect
    (68, 20): 0x2050e0,   # metal1
    (69, 20): 0xd040d0,   # metal2
    (70, 20): 0x10b0b0,   # metal3
    (71, 20): 0xe08020,   # metal4
    (72, 20): 0x808080,   # metal5
}
WIDTH = 600   # pixels; the height follows the layout's shape


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else PNG
    if not gds.is_file():
        sys.exit(f"{gds}: missing, run make flow first")

    render(gds, png, COLOURS, WIDTH, text=False)


if __name__ == "__main__":
    main()
