import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(
        description="Draw a PNG of a drawn block, a picture generated from its GDS.")
    parser.add_argument("--gds", type=Path, default=ROOT / "build/layout/ring.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/ring_layout.png")
    parser.add_argument("--size", type=int, nargs=2, default=(2400, 600), metavar=("WIDTH", "HEIGHT"),
                        help="picture size in pixels")
    args = parser.parse_args()
    if not args.gds.is_file():
        raise SystemExit(f"{args.gds} is missing: run make layout first")
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

    view = lay.LayoutView()
    view.load_layout(str(args.gds))
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    # generated picture, committed beside the layout notes
    view.save_image(str(args.out), *args.size)


if __name__ == "__main__":
    main()
