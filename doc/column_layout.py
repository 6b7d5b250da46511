"""Draws the column layout, upright, with its blocks named, as a PNG."""

import argparse
import io

import klayout.db as db
import klayout.lay as lay
import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.image as mpimg
import matplotlib.pyplot as plt
from matplotlib.patches import Patch

# sky130 GDS layers, bottom to top: key, colour, opacity, (layer, datatype) sources
LAYERS = [
    ("n-well", "#d9c98c", 0.45, [(64, 20)]),
    ("diffusion and taps", "#2ca02c", 0.75, [(65, 20), (65, 44)]),
    ("poly", "#d62728", 0.75, [(66, 20)]),
    ("local interconnect", "#9467bd", 0.55, [(67, 20)]),
    ("metal1", "#1f77b4", 0.45, [(68, 20)]),
    ("metal2", "#ff7f0e", 0.45, [(69, 20)]),
    ("metal3", "#17becf", 0.45, [(70, 20)]),
    ("metal4", "#444444", 0.5, [(71, 20)]),
    ("contacts and vias", "#000000", 0.8, [(66, 44), (67, 44), (68, 44), (69, 44), (70, 44)]),
]
PIXELS_PER_UM = 32


def masks(gds, box, pixels_per_um=PIXELS_PER_UM):
    """One boolean picture of each entry of LAYERS."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.load_layout(gds, False)
    view.max_hier()
    width = round(box.width() * pixels_per_um)
    height = round(box.height() * pixels_per_um)

    pictures = []
    for _, _, _, sources in LAYERS:
        view.clear_layers()
        for layer, datatype in sources:
            props = lay.LayerPropertiesNode()
            props.source = f"{layer}/{datatype}@1"
            props.fill_color = props.frame_color = 0x000000
            props.dither_pattern = 0
            view.insert_layer(view.end_layers(), props)
        pixels = view.get_pixels_with_options(width, height, 0, 1, 0, box)
        pictures.append(mpimg.imread(io.BytesIO(pixels.to_png_data()))[:, :, 0] < 0.5)
    return pictures


def blend(pictures):
    """Layers painted over white, see-through, with darker edges."""
    image = np.ones(pictures[0].shape + (3,))
    for (_, colour, opacity, _), mask in zip(LAYERS, pictures):
        rgb = np.array(matplotlib.colors.to_rgb(colour))
        inner = mask.copy()
        inner[1:, :] &= mask[:-1, :]
        inner[:-1, :] &= mask[1:, :]
        inner[:, 1:] &= mask[:, :-1]
        inner[:, :-1] &= mask[:, 1:]
        image[mask] = image[mask] * (1 - opacity) + rgb * opacity
        image[mask & ~inner] = rgb * 0.6
    return image


def blocks(layout):
    """Name and y span of every block placed in the top cell, bottom first."""
    spans = []
    for instance in layout.top_cell().each_inst():
        box = instance.dbbox()
        spans.append((box.bottom, box.top, instance.cell.name))
    spans.sort()
    words = 0
    named = []
    for bottom, top, name in spans:
        if name == "bitcell":
            name = f"bitcell {words}"
            words += 1
        named.append((bottom, top, name.replace("_", " ")))
    return named


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/column.gds")
    parser.add_argument("png", nargs="?", default="doc/img/column_layout.png")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    box = layout.top_cell().dbbox()
    image = blend(masks(args.gds, box))

    # figure sizes in pixels, the layout at one to one
    left, bottom, top, width = 70, 60, 50, 600
    height = image.shape[0] + bottom + top
    figure = plt.figure(figsize=(width / 100, height / 100), dpi=100)
    axes = figure.add_axes([left / width, bottom / height, image.shape[1] / width, image.shape[0] / height])
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="none")
    axes.set_xticks([0, 3, 6])
    axes.set_yticks(np.arange(0, box.top, 10))
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    figure.suptitle(f"{layout.top_cell().name}, {box.width():.2f} x {box.height():.2f} um",
                    y=1 - 15 / height, va="top", fontsize=11)

    # block names beside their span
    for low, high, name in blocks(layout):
        axes.annotate("", xy=(box.right + 0.3, low), xytext=(box.right + 0.3, high),
                      arrowprops={"arrowstyle": "|-|", "linewidth": 0.6, "shrinkA": 0, "shrinkB": 0},
                      annotation_clip=False)
        axes.text(box.right + 0.6, (low + high) / 2, name, va="center", fontsize=8)

    figure.legend(handles=[Patch(facecolor=colour, alpha=opacity, edgecolor=colour, label=label)
                           for label, colour, opacity, _ in LAYERS],
                  loc="upper right", bbox_to_anchor=(1 - 10 / width, 1 - top / height), frameon=False, fontsize=8)
    figure.savefig(args.png, dpi=100)


if __name__ == "__main__":
    main()
