#!/usr/bin/env python3
"""A small PNG of a drawn cell for its block datasheet, rendered from the cell's GDS by
KLayout's Python module ($PYTHON_EXE has it) in the kit's layer colours.

    $PYTHON_EXE scripts/layout_png.py build/gds/CELL.gds doc/datasheet/CELL_layout.png [--size 800]

The longer side of the image is --size pixels and the cell keeps its aspect ratio. A missing
or unreadable GDS, one with no shapes, or one with other than a single top cell is an error.
"""
import argparse
import os
import sys

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                   "tech", "sky130A.lyp")


def image_size(w_um, h_um, size):
    """Pixels (width, height) with the longer side = size and the cell's aspect ratio."""
    if w_um <= 0 or h_um <= 0 or size < 16:
        raise ValueError(f"cannot size an image of a {w_um} x {h_um} um cell at {size} px")
    if w_um >= h_um:
        return size, max(16, round(size * h_um / w_um))
    return max(16, round(size * w_um / h_um)), size


def render(gds, png, size):
    import klayout.db as db
    import klayout.lay as lay

    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        raise ValueError(f"{gds}: no GDS")
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty():
        raise ValueError(f"{gds}: the top cell has no shapes")
    px_w, px_h = image_size(box.width(), box.height(), size)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    if os.path.isfile(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, px_w, px_h)
    return box.width(), box.height(), px_w, px_h


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--size", type=int, default=800)
    args = ap.parse_args(argv)
    try:
        w, h, px_w, px_h = render(args.gds, args.png, args.size)
    except (ValueError, RuntimeError) as e:
        print(f"layout_png: {e}", file=sys.stderr)
        return 1
    print(f"{args.png}: {w:.2f} x {h:.2f} um cell, {px_w} x {px_h} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())
