#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "ring_stage.gds"
PNG = ROOT / "doc" / "ring_stage_layout.png"

# bottom to top: (layer, datatype), name, colour, opacity
LAYERS = [
    ((64, 20), "nwell", "#c8c8c8", 0.5),
    ((65, 20), "diff", "#2e8b57", 0.7),
    ((65, 44), "tap", "#6b8e23", 0.7),
    ((66, 20), "poly", "#d62728", 0.8),
    ((86, 20), "rpm", "#ff9896", 0.3),
    ((67, 20), "li", "#9467bd", 0.5),
    ((68, 20), "met1", "#1f77b4", 0.4),
    ((69, 20), "met2", "#e377c2", 0.4),
    ((70, 20), "met3", "#17becf", 0.3),
    ((89, 44), "capm", "#ff7f0e", 0.4),
    ((71, 20), "met4", "#8c564b", 0.3),
]


def main():
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    figure, axes = plt.subplots(figsize=(9, 3.6), dpi=110)
    for (layer, datatype), name, colour, alpha in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        polygons = []
        for polygon in db.Region(top.begin_shapes_rec(index)).merged().each():
            points = [(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.to_simple_polygon().each_point()]
            polygons.append(points)
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    box = top.dbbox()
    axes.set_xlim(box.left - 1, box.right + 1)
    axes.set_ylim(box.bottom - 1, box.top + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("ring_stage, drawn by layout/ring_stage.py")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(PNG)
    print(f"wrote {PNG.relative_to(ROOT)}: {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    sys.exit(main())
