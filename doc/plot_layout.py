# ----------------------------------------------------------------------------
# plot_layout.py  generates doc/input_pairs_layout.png from the built GDS
# ----------------------------------------------------------------------------
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

LAYERS = [
    ("n-well", (64, 20), "#c8e6c9"),
    ("diffusion", (65, 20), "#2e7d32"),
    ("tap", (65, 44), "#81c784"),
    ("poly", (66, 20), "#d32f2f"),
    ("li", (67, 20), "#9e9e9e"),
    ("metal1", (68, 20), "#1e88e5"),
    ("metal2", (69, 20), "#8e24aa"),
    ("metal3", (70, 20), "#fb8c00"),
]


def plot(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    figure, axes = plt.subplots(figsize=(6.4, 6.4), dpi=100)

    for name, (layer, datatype), colour in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        for polygon in region.each():
            points = [(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.to_simple_polygon().each_point()]
            axes.add_patch(Polygon(points, closed=True, facecolor=colour, edgecolor="none", alpha=0.55))
        axes.plot([], [], color=colour, linewidth=6, label=name)

    box = top.dbbox()
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {box.width():.0f} um x {box.height():.0f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    plot(*(sys.argv[1:3] if len(sys.argv) == 3 else ("build/input_pairs.gds", "doc/input_pairs_layout.png")))
