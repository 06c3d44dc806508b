#!/usr/bin/env python3

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# drawn bottom up: GDS layer, name, colour, opacity, filled
# The capacitor layers are drawn as outlines, so the rows under Cc2 stay visible.
LAYERS = [
    ((64, 20), "n-well", "#d8c840", 0.25, True),
    ((65, 20), "diffusion", "#2e9e3a", 0.7, True),
    ((65, 44), "tap", "#7fd08a", 0.7, True),
    ((66, 20), "poly", "#d03030", 0.7, True),
    ((67, 20), "li", "#9a6ad8", 0.5, True),
    ((68, 20), "met1", "#3050d0", 0.45, True),
    ((69, 20), "met2", "#d040c0", 0.45, True),
    ((70, 20), "met3", "#30b8c8", 0.2, True),
    ((89, 44), "capm", "#206070", 0.9, False),
    ((71, 20), "met4", "#e09a20", 0.15, True),
    ((97, 44), "cap2m", "#705020", 0.9, False),
    ((72, 20), "met5", "#8a5a30", 0.2, True),
]


def main():
    source, target = sys.argv[1], sys.argv[2]
    library = gdstk.read_gds(source)
    top = library.top_level()[0]
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    if not shapes:
        sys.exit(f"{source} holds no shapes")
    (x0, y0), (x1, y1) = top.bounding_box()
    figure, axes = plt.subplots(figsize=(7.5, 7.5 * (y1 - y0) / (x1 - x0) + 0.8))
    for layer, _, colour, alpha, filled in LAYERS:
        if layer in shapes:
            if filled:
                collection = PolyCollection(shapes[layer], facecolors=colour, edgecolors="none", alpha=alpha)
            else:
                collection = PolyCollection(shapes[layer], facecolors="none", edgecolors=colour, linewidths=0.8,
                                            alpha=alpha)
            axes.add_collection(collection)
    for label in top.labels:
        if label.layer in (70, 71):
            axes.annotate(label.text, label.origin, fontsize=4, color="black", rotation=90,
                          va="bottom", ha="center")
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{top.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=9)
    axes.legend(handles=[Patch(color=colour, alpha=min(1, alpha + 0.3), label=name) for _, name, colour, alpha, _ in LAYERS],
                fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1), frameon=False)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


if __name__ == "__main__":
    main()
