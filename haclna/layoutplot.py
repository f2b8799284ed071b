"""Plot of the drawn core."""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

# layer, datatype, name, colour, opacity, from bottom to top
STYLE = [
    (31, 0, "NWell", "#e8dca0", 0.6),
    (1, 0, "Activ", "#2e8b57", 0.8),
    (5, 0, "GatPoly", "#d03030", 0.8),
    (8, 0, "Metal1", "#2040c0", 0.3),
    (10, 0, "Metal2", "#8040b0", 0.3),
    (30, 0, "Metal3", "#109090", 0.45),
    (50, 0, "Metal4", "#e08000", 0.45),
    (67, 0, "Metal5", "#707070", 0.35),
    (36, 0, "MIM", "#f090c0", 0.45),
    (126, 0, "TopMetal1", "#e0c000", 0.35),
    (134, 0, "TopMetal2", "#804020", 0.45),
]


def plot(gds, png, width_inches=6.0):
    library = gdstk.read_gds(str(gds))
    top = library.top_level()[0]
    print(f"layoutplot: {top.name} from {gds}", flush=True)

    # Collect each layer flat, merged so overlapping shapes do not darken
    polygons = top.get_polygons()
    (x0, y0), (x1, y1) = top.bounding_box()
    figure, axes = plt.subplots(figsize=(width_inches, width_inches * (y1 - y0) / (x1 - x0) + 0.6), dpi=110)
    handles = []
    for layer, datatype, name, colour, alpha in STYLE:
        shapes = [p for p in polygons if p.layer == layer and p.datatype == datatype]
        if not shapes:
            continue
        merged = gdstk.boolean(shapes, [], "or", layer=layer, datatype=datatype)
        axes.add_collection(PolyCollection([p.points for p in merged], facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=min(1.0, alpha + 0.3), label=name))

    # Port labels of the top cell
    for label in top.labels:
        if label.texttype == 25:
            axes.text(*label.origin, label.text, fontsize=7, ha="center", va="center", color="black",
                      bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "edgecolor": "none", "alpha": 0.8})

    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=9)
    axes.tick_params(labelsize=7)
    axes.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    figure.tight_layout()
    figure.savefig(png, bbox_inches="tight")
    print(f"layoutplot: wrote {png} ({Path(png).stat().st_size // 1024} kB)", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=float, default=6.0, help="figure width in inches")
    arguments = parser.parse_args()
    plot(arguments.gds, arguments.png, arguments.width)


if __name__ == "__main__":
    main()
