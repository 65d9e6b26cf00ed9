import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# LAYERS
# drawn bottom to top: (layer, datatype), colour, opacity
STACK = [
    ((31, 0), "#d8d860", 0.25),    # NWell
    ((14, 0), "#ffb040", 0.20),    # pSD
    ((1, 0), "#20a020", 0.55),     # Activ
    ((5, 0), "#d02020", 0.60),     # GatPoly
    ((6, 0), "#000000", 0.90),     # Cont
    ((8, 0), "#2050ff", 0.35),     # Metal1
    ((19, 0), "#303030", 0.80),    # Via1
    ((10, 0), "#d020d0", 0.30),    # Metal2
    ((29, 0), "#505050", 0.80),    # Via2
    ((30, 0), "#00b0b0", 0.30),    # Metal3
    ((49, 0), "#505050", 0.80),    # Via3
    ((50, 0), "#e08000", 0.35),    # Metal4
]


def main():
    parser = argparse.ArgumentParser(description="Renders the drawn layers of one GDS cell as a PNG.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--width", type=float, default=5.0, help="figure width in inches")
    parser.add_argument("--dpi", type=int, default=160)
    args = parser.parse_args()

    if not args.gds.is_file():
        sys.exit(f"plot_layout: {args.gds}: no such file")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(args.gds), unit=1e-6).cells}
    if args.cell not in cells:
        sys.exit(f"plot_layout: {args.gds}: no cell {args.cell!r}")
    cell = cells[args.cell]
    (x0, y0), (x1, y1) = cell.bounding_box()

    figure = plt.figure(figsize=(args.width, args.width * (y1 - y0) / (x1 - x0)))
    axes = figure.add_axes((0, 0, 1, 1))
    for (layer, datatype), colour, alpha in STACK:
        polygons = [polygon.points for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
        if polygons:
            axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors=colour, linewidths=0.2,
                                               alpha=alpha))
    for label in cell.get_labels(layer=63, texttype=0):
        axes.text(*label.origin, label.text, fontsize=3, ha="center", va="center")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.axis("off")
    figure.savefig(args.output, dpi=args.dpi)


if __name__ == "__main__":
    main()
