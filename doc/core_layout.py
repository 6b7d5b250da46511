"""Draws the core layout with its regions named, as a PNG."""

import argparse

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Patch

from column_layout import LAYERS, blend, masks

PIXELS_PER_UM = 8
# tiles placed in the core's top cell, and the region each belongs to
REGIONS = {"row_decoder": "row decoder", "replica": "replica", "column": "columns",
           "output_bit": "output bits"}


def regions(layout):
    """Bounding box of each region's tiles in the top cell."""
    found = {}
    for instance in layout.top_cell().each_inst():
        name = REGIONS.get(instance.cell.name)
        if name is None:
            continue
        box = instance.dbbox()
        found[name] = found[name] + box if name in found else box
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/core.gds")
    parser.add_argument("png", nargs="?", default="doc/img/core_layout.png")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    box = layout.top_cell().dbbox()
    image = blend(masks(args.gds, box, PIXELS_PER_UM))

    left, bottom, top, right = 60, 50, 40, 170
    width = image.shape[1] + left + right
    height = image.shape[0] + bottom + top
    figure = plt.figure(figsize=(width / 100, height / 100), dpi=100)
    axes = figure.add_axes([left / width, bottom / height, image.shape[1] / width, image.shape[0] / height])
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="none")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    figure.suptitle(f"{layout.top_cell().name}, {box.width():.2f} x {box.height():.2f} um",
                    y=1 - 12 / height, va="top", fontsize=11)

    for name, region in regions(layout).items():
        axes.add_patch(plt.Rectangle((region.left, region.bottom), region.width(), region.height(),
                                     fill=False, edgecolor="black", linewidth=0.8, linestyle="--"))
        axes.text(region.left + region.width() / 2, region.bottom + region.height() / 2, name,
                  ha="center", va="center", rotation=90 if region.width() < 20 else 0, fontsize=8,
                  bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})

    figure.legend(handles=[Patch(facecolor=colour, alpha=opacity, edgecolor=colour, label=label)
                           for label, colour, opacity, _ in LAYERS],
                  loc="upper right", bbox_to_anchor=(1 - 5 / width, 1 - top / height), frameon=False, fontsize=7)
    figure.savefig(args.png, dpi=100)


if __name__ == "__main__":
    main()
