"""Plan view of a flattened Magic layout, a few layers in colour.

    python3 -m choral.layout_plot build/layout/pixel_tile_flat.mag --out doc/plots/pixel_tile.png
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PatchCollection  # noqa: E402
from matplotlib.patches import Patch, Rectangle  # noqa: E402

# Magic types drawn, bottom to top, with their colour and opacity
LAYERS = [
    ("well", ("nwell",), "#c8c8a0", 0.5),
    ("diffusion", ("ndiff", "pdiff", "ndiffc", "pdiffc", "psubdiff", "nsubdiff", "psubdiffcont",
                   "nsubdiffcont"), "#3a9a3a", 0.7),
    ("gate", ("nmos", "pmos", "nmoslvt", "pmoslvt"), "#b03030", 0.9),
    ("poly", ("poly", "polycont"), "#d04040", 0.6),
    ("local interconnect", ("locali", "viali"), "#8050b0", 0.35),
    ("metal1", ("metal1", "via1"), "#3070d0", 0.35),
    ("metal2", ("metal2", "via2"), "#e08a10", 0.35),
    ("metal3", ("metal3", "via3"), "#20a0a0", 0.25),
    ("MIM capacitor", ("mimcap", "mimcapcontact"), "#707070", 0.35),
    ("metal4", ("metal4",), "#d040a0", 0.2),
]


class LayoutError(ValueError):
    """A layout file that cannot be read as a flattened Magic cell."""


def read_mag(path):
    """Rectangles of a flattened .mag by Magic type, in um."""
    rectangles = {}
    scale = 0.01
    layer = None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "magscale":
            scale = 0.01 * int(fields[1]) / int(fields[2])
        elif fields[0] == "<<":
            layer = fields[1]
        elif fields[0] == "use":
            raise LayoutError(f"{path} holds subcells; plot a flattened copy")
        elif fields[0] == "rect" and layer is not None:
            x1, y1, x2, y2 = (int(value) * scale for value in fields[1:5])
            rectangles.setdefault(layer, []).append((x1, y1, x2 - x1, y2 - y1))
    if not rectangles:
        raise LayoutError(f"{path} holds no rectangles")
    return rectangles


def plot(rectangles, out, title, window=None):
    figure, axes = plt.subplots(figsize=(6.4, 5.6), dpi=110)
    handles = []
    for label, types, colour, alpha in LAYERS:
        boxes = [Rectangle((x, y), width, height) for kind in types for x, y, width, height in rectangles.get(kind, [])]
        if not boxes:
            continue
        axes.add_collection(PatchCollection(boxes, facecolor=colour, edgecolor="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=min(1.0, alpha + 0.3), label=label))
    every = [box for boxes in rectangles.values() for box in boxes]
    left = min(x for x, _, _, _ in every)
    bottom = min(y for _, y, _, _ in every)
    right = max(x + width for x, _, width, _ in every)
    top = max(y + height for _, y, _, height in every)
    if window:
        left, bottom, right, top = window
    axes.set_xlim(left, right)
    axes.set_ylim(bottom, top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title, fontsize=10)
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mag")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="CHORAL pixel tile, 2x2 pixels")
    parser.add_argument("--window", type=float, nargs=4, metavar=("LEFT", "BOTTOM", "RIGHT", "TOP"))
    options = parser.parse_args(argv)
    try:
        rectangles = read_mag(options.mag)
    except (OSError, LayoutError) as error:
        print(f"layout_plot: {error}", file=sys.stderr)
        return 1
    plot(rectangles, options.out, options.title, options.window)
    return 0


if __name__ == "__main__":
    sys.exit(main())
