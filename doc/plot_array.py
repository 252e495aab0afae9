#!/usr/bin/env python3
"""Draws the lower left 2 x 2 cells of the built namra_array into doc/array.png."""
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Polygon

STYLE = [
    ((64, 20), "nwell", "#f2e6a0", 1.0),
    ((65, 20), "diff", "#59b35b", 0.8),
    ((65, 44), "tap", "#2f7d32", 0.8),
    ((66, 20), "poly", "#d9362b", 0.7),
    ((67, 20), "li", "#3f6fd1", 0.45),
    ((68, 20), "met1", "#8d52c7", 0.35),
    ((69, 20), "met2", "#e08a1f", 0.3),
    ((70, 20), "met3", "#1fa9c9", 0.2),
    ((66, 44), "licon", "#111111", 0.9),
]


def main(gds, out):
    library = gdstk.read_gds(str(gds))
    top = next(cell for cell in library.top_level() if cell.name == "namra_array")
    plain = [r.origin for r in top.references if r.rotation == 0 and not r.x_reflection]
    width = sorted({round(x, 3) for x, _ in plain})[1] / 2
    height = sorted({round(y, 3) for _, y in plain})[1] / 2
    window = (-2.2, -0.6, 2 * width + 0.6, 2 * height + 0.6)
    clip = gdstk.rectangle(window[:2], window[2:])

    figure, axes = plt.subplots(figsize=(7, 7 * (window[3] - window[1]) / (window[2] - window[0])))
    flat = top.copy("flat").flatten()
    for (layer, datatype), name, colour, alpha in STYLE:
        shapes = [p for p in flat.polygons if p.layer == layer and p.datatype == datatype]
        for piece in gdstk.boolean(shapes, clip, "and", layer=layer, datatype=datatype):
            axes.add_patch(Polygon(piece.points, closed=True, facecolor=colour, edgecolor="none",
                                   alpha=alpha, label=name))
    handles = {}
    for patch in axes.patches:
        handles.setdefault(patch.get_label(), patch)
    axes.legend(handles.values(), handles.keys(), loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=8)
    axes.set_xlim(window[0], window[2])
    axes.set_ylim(window[1], window[3])
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"namra_array, lower left 2 x 2 cells (cell {width:.3f} x {height:.3f} um)",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/namra_array.gds"),
         Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc/array.png"))
