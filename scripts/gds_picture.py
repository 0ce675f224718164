"""A picture of a GDS cell with the kit's layer colours, for the layout document."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels (default: %(default)s)")
    args = parser.parse_args()
    if not args.gds.is_file():
        print(f"no GDS at {args.gds}", file=sys.stderr)
        return 1
    colours = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(args.width * box.height() / box.width())
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    print(f"wrote {args.png}, {args.png.stat().st_size // 1024} kB, from {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
