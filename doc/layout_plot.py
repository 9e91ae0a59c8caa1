#!/usr/bin/env python3
"""Plot of the four drawn blocks from their GDS."""
import pathlib

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ["ptat_core", "curvature", "gain_stage", "startup"]

# layers drawn, bottom first: GDS number, colour
LAYERS = [
    ((31, 0), "#d8e8d0", "NWell"),
    ((1, 0), "#5aa05a", "Activ"),
    ((5, 0), "#c03030", "GatPoly"),
    ((128, 0), "#e0a000", "PolyRes"),
    ((36, 0), "#9050c0", "MIM"),
    ((8, 0), "#3060c0", "Metal1"),
    ((10, 0), "#30a0c0", "Metal2"),
    ((30, 0), "#c060a0", "Metal3"),
]


def draw(axes, path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    unit = layout.dbu
    for (number, datatype), colour, _ in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        for polygon in region.each():
            points = [(point.x * unit, point.y * unit) for point in polygon.to_simple_polygon().each_point()]
            axes.add_patch(Polygon(points, closed=True, facecolor=colour, edgecolor="none", alpha=0.55))
    box = top.dbbox()
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_title(f"{top.name}, {box.width():.0f} x {box.height():.0f} um", fontsize=9)
    axes.tick_params(labelsize=7)


def main():
    figure, panels = plt.subplots(1, len(BLOCKS), figsize=(12, 4.2),
                                  gridspec_kw={"width_ratios": [1.4, 1.0, 0.8, 0.8]})
    for axes, block in zip(panels, BLOCKS):
        path = ROOT / "build" / "layout" / f"{block}.gds"
        print(f"drawing {path}")
        draw(axes, path)
    handles = [Polygon([(0, 0)], facecolor=colour, alpha=0.55, label=name) for _, colour, name in LAYERS]
    figure.legend(handles=handles, loc="lower center", ncol=len(LAYERS), fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    out = ROOT / "doc" / "layout.png"
    figure.savefig(out, dpi=110)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
