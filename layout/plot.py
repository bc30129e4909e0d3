import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Polygon

# drawing order, bottom first
LAYERS = {
    (65, 44): ("tap", "#c8a000"),
    (66, 20): ("poly", "#d03030"),
    (66, 13): ("poly resistor", "#f0a0a0"),
    (67, 20): ("li", "#8050c0"),
    (68, 20): ("met1", "#3070d0"),
    (69, 20): ("met2", "#30a060"),
    (70, 20): ("met3", "#a0a0a0"),
    (89, 44): ("capm", "#e07000"),
    (71, 20): ("met4", "#404040"),
}


def plot(gds, png):
    cell = gdstk.read_gds(gds).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    tall = y1 - y0 > 2 * (x1 - x0)
    figure, axes = plt.subplots(figsize=(4.2, 7.0) if tall else (6.4, 5.0))
    for key, (name, colour) in LAYERS.items():
        polygons = [p for p in cell.polygons if (p.layer, p.datatype) == key]
        if not polygons:
            continue
        for polygon in polygons:
            axes.add_patch(Polygon(polygon.points, facecolor=colour, edgecolor=colour, alpha=0.45, linewidth=0.3))
        axes.plot([], [], "s", color=colour, alpha=0.6, label=name)

    for label in cell.labels:
        axes.annotate(label.text, label.origin, ha="center", va="center", fontsize=7, weight="bold")

    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(cell.name, fontsize=9)
    axes.legend(loc="center left", bbox_to_anchor=(1.02, 0.5), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
