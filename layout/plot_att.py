import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# drawing order, bottom first: layer, colour, opacity
STYLE = (
    ((31, 0), "#c8e6c9", 0.5, "NWell"),
    ((1, 0), "#66bb6a", 0.7, "Activ"),
    ((14, 0), "#fff59d", 0.25, "pSD"),
    ((5, 0), "#e53935", 0.7, "GatPoly"),
    ((8, 0), "#1e88e5", 0.45, "Metal1"),
    ((10, 0), "#8e24aa", 0.35, "Metal2"),
    ((30, 0), "#00897b", 0.35, "Metal3"),
    ((50, 0), "#f4511e", 0.3, "Metal4"),
    ((67, 0), "#9e9e9e", 0.3, "Metal5"),
    ((36, 0), "#5d4037", 0.35, "MIM"),
    ((126, 0), "#fbc02d", 0.3, "TopMetal1"),
    ((134, 0), "#283593", 0.3, "TopMetal2"),
)


def main(arguments):
    source = Path(arguments[1]) if len(arguments) > 1 else ROOT / "build" / "layout" / "att.gds"
    target = Path(arguments[2]) if len(arguments) > 2 else ROOT / "doc" / "att_layout.png"
    if not source.is_file():
        print(f"{source}: no such file; run make layout", file=sys.stderr)
        return 1
    cell = gdstk.read_gds(str(source)).top_level()[0]
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(10, 1.2 + 7.5 * (y1 - y0) / (x1 - x0)))
    for layer, colour, alpha, name in STYLE:
        if layer in shapes:
            axes.add_collection(PolyCollection(shapes[layer], facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))
    for text in cell.get_labels(depth=0):
        axes.annotate(text.text, text.origin, fontsize=8, ha="center", va="center", weight="bold")
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=8)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
