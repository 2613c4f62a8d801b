#!/usr/bin/env python3
"""Small PNG of a drawn block, in the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]


def layer_properties():
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("plot_layout: PDK_ROOT is not set, so the kit cannot be found")
    root = Path(os.environ["PDK_ROOT"])
    path = root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise SystemExit(f"plot_layout: {path}: no layer properties of the kit")
    return path


def render(gds, png, width=800):
    gds = Path(gds)
    if not gds.is_file():
        raise SystemExit(f"plot_layout: {gds}: no such file; draw the layout first")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()
    if len(top) != 1:
        raise SystemExit(f"plot_layout: {gds}: expected one top cell, found {len(top)}")
    box = top[0].dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-3)))

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return box


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build" / "layout" / "ring.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "ring_layout.png"))
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args(argv)
    box = render(args.gds, args.out, args.width)
    print(f"{args.out}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    sys.exit(main())
