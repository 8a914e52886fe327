#!/usr/bin/env python3
"""Plot a drawn cell from its GDS for the documentation."""
import argparse
import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# layer, colour and opacity, drawn bottom first
STYLE = [
    ((64, 20), "#c8c8a0", 0.5, "nwell"),
    ((65, 20), "#3a9a3a", 0.8, "diffusion"),
    ((65, 44), "#7a5a2a", 0.8, "tap"),
    ((66, 20), "#d03030", 0.8, "poly"),
    ((67, 20), "#8080ff", 0.4, "li"),
    ((68, 20), "#3060c0", 0.4, "metal 1"),
    ((69, 20), "#c060c0", 0.4, "metal 2"),
    ((70, 20), "#30a0a0", 0.4, "metal 3"),
    ((89, 44), "#e0a030", 0.4, "MIM"),
    ((71, 20), "#a0a030", 0.3, "metal 4"),
    ((72, 20), "#d060a0", 0.25, "metal 5"),
]


def figure_size(width, height):
    """Width and height in inches: 4 inches wide, wider for a long cell, the height following it."""
    if not (width > 0 and height > 0):
        raise ValueError(f"plot_layout: the cell measures {width} by {height} um")
    across = min(9.0, max(4.0, 1.6 + 1.6 * width / height))
    return across, min(9.0, max(3.0, 1.4 + 2.35 * across / 4.0 * height / width))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="drawn cell, as the layout package writes it")
    parser.add_argument("png", help="picture to write")
    args = parser.parse_args()
    source = pathlib.Path(args.gds)
    if not source.exists():
        raise SystemExit(f"plot_layout: {source} does not exist; run make layout first")
    tops = gdstk.read_gds(source).top_level()
    if len(tops) != 1:
        raise SystemExit(f"plot_layout: {source} has {len(tops)} top cells, not one")
    cell = tops[0]
    print(f"plot_layout: {cell.name}, {len(cell.polygons)} shapes", file=sys.stderr)

    # draw each layer as one collection, the figure shaped like the cell
    (left, bottom), (right, top) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=figure_size(right - left, top - bottom), dpi=150)
    for key, colour, alpha, name in STYLE:
        shapes = [polygon.points for polygon in cell.get_polygons(layer=key[0], datatype=key[1])]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    axes.set_xlim(left - 1, right + 1)
    axes.set_ylim(bottom - 1, top + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, drawn by layout/{cell.name}.py", fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    figure.tight_layout()

    # write the picture
    target = pathlib.Path(args.png)
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"plot_layout: wrote {target}", file=sys.stderr)


if __name__ == "__main__":
    main()
