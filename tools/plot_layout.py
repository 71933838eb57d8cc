"""Layout picture for the README."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS of build/layout as a small PNG")
    parser.add_argument("cell", nargs="?", default="sapt_biquad_a")
    parser.add_argument("-o", "--output", default=str(ROOT / "doc" / "core_layout.png"))
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    gds = ROOT / "build" / "layout" / f"{args.cell}.gds"
    if not gds.is_file():
        print(f"no {gds}; run make layout first", file=sys.stderr)
        return 1
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    view = lay.LayoutView()
    view.load_layout(str(gds))
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(args.output, args.width, height)
    print(f"wrote {args.output} ({args.width} x {height}) from {gds.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
