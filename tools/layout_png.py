"""Layout pictures of the drawn core"""

import argparse
import pathlib
import subprocess
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
LAYERS = [  # (layer, datatype, name, colour, alpha), drawn in this order
    (1, 0, "Activ", "#2e8b57", 0.35),
    (5, 0, "GatPoly", "#c0392b", 0.6),
    (36, 0, "MIM", "#8e44ad", 0.25),
    (8, 0, "Metal1", "#1f4e9c", 0.45),
    (10, 0, "Metal2", "#d35400", 0.45),
    (30, 0, "Metal3", "#16a085", 0.45),
    (50, 0, "Metal4", "#7f8c8d", 0.45),
    (67, 0, "Metal5", "#b7950b", 0.35),
    (126, 0, "TopMetal1", "#6c3483", 0.3),
]


def build_name():
    """The commit that the pictures are drawn from, marked when the tree differs from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    if commit.returncode:
        sys.exit("layout_png: can't read the commit of the tree")
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "layout", "ip"], capture_output=True, text=True, cwd=ROOT)
    return commit.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def picture(gds, output, build):
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    if len(tops) != 1:
        sys.exit(f"layout_png: {gds} has {len(tops)} top cells")
    cell = tops[0]
    polygons = cell.get_polygons()
    (x0, y0), (x1, y1) = cell.bounding_box()
    width = 9.0
    figure, axes = plt.subplots(figsize=(width, width * (y1 - y0) / (x1 - x0) + 0.6), dpi=110)

    # Draw each layer as one collection
    for layer, datatype, name, colour, alpha in LAYERS:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{cell.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um, drawn by layout/core.py at commit {build}", fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    metadata = {"Software": "tools/layout_png.py", "Source": f"{gds.relative_to(ROOT)}, layout/core.py at commit {build}"}
    figure.savefig(output, metadata=metadata)
    plt.close(figure)
    print(f"layout_png: {gds.relative_to(ROOT)} -> {output.relative_to(ROOT)}, {output.stat().st_size // 1024} kB")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=["gilbert_core", "output_balun"])
    arguments = parser.parse_args()
    build = build_name()
    for name in arguments.cells:
        gds = ROOT / "build" / "gds" / f"{name}.gds"
        if not gds.exists():
            sys.exit(f"layout_png: {gds} is missing; 'make layout' writes it")
        picture(gds, ROOT / "doc" / f"{name}.png", build)


if __name__ == "__main__":
    main()
