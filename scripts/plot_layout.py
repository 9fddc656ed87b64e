import argparse
import pathlib

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# Drawing order, bottom first, with the colour of each layer
LAYERS = [
    ((31, 0), "NWell", "#d8d0a0"),
    ((1, 0), "Activ", "#3cb043"),
    ((14, 0), "pSD", "#e8a0a0"),
    ((5, 0), "GatPoly", "#c02020"),
    ((8, 0), "Metal1", "#2050d0"),
    ((10, 0), "Metal2", "#a040c0"),
    ((30, 0), "Metal3", "#20a0a0"),
    ((50, 0), "Metal4", "#d08020"),
    ((67, 0), "Metal5", "#808080"),
    ((36, 0), "MIM", "#603010"),
    ((126, 0), "TopMetal1", "#f0d000"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    arguments = parser.parse_args()

    library = gdstk.read_gds(arguments.gds)
    top = library.top_level()[0]
    polygons = top.get_polygons()
    (x0, y0), (x1, y1) = top.bounding_box()

    figure, axes = plt.subplots(figsize=(12, 12 * (y1 - y0) / (x1 - x0) + 1.2), dpi=110)
    for key, name, colour in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == key]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor=colour,
                                               linewidth=0.2, alpha=0.45, label=name))
    for label in top.labels:
        if label.texttype == 2:
            axes.text(*label.origin, label.text, fontsize=6, ha="center", va="center")

    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=len(LAYERS), fontsize=7, frameon=False)
    figure.tight_layout()
    pathlib.Path(arguments.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
