"""One-device probe cells"""

import os
import pathlib
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parents[2]
KIT_CELLS = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
PCELLS = ROOT / "build" / "pcells"
OUTPUT = ROOT / "build" / "gds" / "probe"
METAL = {"Metal1": 8, "Metal2": 10, "Metal5": 67, "TopMetal1": 126}


def pcell(kind, name, **parameters):
    """One kit PCell, drawn by KLayout into build/pcells/ and read back."""
    path = PCELLS / f"{name}.gds"
    words = [f"{key}={value}" for key, value in parameters.items()]
    subprocess.run([os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"), str(ROOT / "layout" / "pcells.py"), kind, str(path), *words], check=True)
    return gdstk.read_gds(str(path)).cells[0]


def kit_cell(name):
    library = gdstk.read_gds(str(KIT_CELLS))
    cell = {cell.name: cell for cell in library.cells}[name]
    return cell.copy(name).flatten()


def place(top, device, x, y):
    top.add(*[polygon.copy().translate(x, y) for polygon in device.polygons])
    for label in device.labels:
        moved = label.copy()
        moved.origin = (label.origin[0] + x, label.origin[1] + y)
        top.add(moved)


def port(top, name, metal, box):
    (x0, y0), (x1, y1) = box
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=METAL[metal], datatype=2))
    top.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=METAL[metal], texttype=25))


def ground_tap(top, tap, x, y):
    place(top, tap, x, y)
    port(top, "gnd", "Metal1", ((x + 0.08, y + 0.08), (x + 0.92, y + 0.92)))


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    PCELLS.mkdir(parents=True, exist_ok=True)
    tap = pcell("ptap1", "probe_ptap1", w="1u", l="1u")
    cells = {}

    # npn13G2 with its substrate tap
    top = gdstk.Cell("probe_npn")
    place(top, kit_cell("npn13G2"), 0, 0)
    port(top, "c", "Metal1", ((-0.925, 1.01), (0.925, 1.25)))
    port(top, "b", "Metal1", ((-0.975, -1.26), (0.975, -1.02)))
    port(top, "e", "Metal2", ((-0.745, -0.78), (0.745, 0.77)))
    ground_tap(top, tap, 5.5, -0.5)
    cells["probe_npn"] = top

    # rppd and rsil with their substrate taps
    for kind, w, l in (("rppd", "2u", "1.59u"), ("rsil", "4u", "1.6u")):
        device = pcell(kind, f"probe_{kind}_device", w=w, l=l)
        top = gdstk.Cell(f"probe_{kind}")
        place(top, device, 0, 0)
        width, length = float(w[:-1]), float(l[:-1])
        heads = [polygon.bounding_box() for polygon in device.polygons if polygon.layer == 8 and polygon.datatype == 0]
        heads.sort(key=lambda box: box[0][1])
        port(top, "a", "Metal1", heads[0])
        port(top, "b", "Metal1", heads[-1])
        ground_tap(top, tap, width + 2.0, length / 2 - 0.5)
        cells[f"probe_{kind}"] = top

    # cap_cmim, top plate on TopMetal1 and bottom plate on Metal5
    device = pcell("cmim", "probe_cmim_device", w="10u", l="10u")
    top = gdstk.Cell("probe_cmim")
    place(top, device, 0, 0)
    port(top, "t", "TopMetal1", ((3.0, 3.0), (7.0, 7.0)))
    port(top, "b", "Metal5", ((-0.6, -0.6), (10.6, -0.1)))
    cells["probe_cmim"] = top

    # npn13G2 beside a shorted dummy npn13G2 and a shorted dummy rppd
    top = gdstk.Cell("probe_dummy")
    unit = kit_cell("npn13G2")
    place(top, unit, 0, 0)
    port(top, "c", "Metal1", ((-0.925, 1.01), (0.925, 1.25)))
    port(top, "b", "Metal1", ((-0.975, -1.26), (0.975, -1.02)))
    port(top, "e", "Metal2", ((-0.745, -0.78), (0.745, 0.77)))
    place(top, unit, 6.7, 0)
    top.add(gdstk.rectangle((6.4, -1.26), (7.0, 1.25), layer=10))
    for y in (1.035, -1.235):
        top.add(gdstk.rectangle((6.605, y), (6.795, y + 0.19), layer=19))
    top.add(gdstk.rectangle((6.4, -5.5), (7.0, -1.02), layer=8))
    ground_tap(top, tap, 6.2, -6.0)
    resistor = pcell("rppd", "probe_rppd_device", w="2u", l="1.59u")
    place(top, resistor, 0, -10.0)
    top.add(gdstk.rectangle((-1.0, -10.43), (0.02, -10.13), layer=8))
    top.add(gdstk.rectangle((-1.0, -8.28), (0.02, -7.98), layer=8))
    top.add(gdstk.rectangle((-1.0, -10.43), (-0.7, -7.98), layer=8))
    top.add(gdstk.rectangle((-1.0, -6.0), (-0.7, -7.98), layer=8))
    top.add(gdstk.rectangle((-1.0, -6.0), (6.6, -5.7), layer=8))
    cells["probe_dummy"] = top

    # Write one GDS a cell
    for name, cell in cells.items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(str(OUTPUT / f"{name}.gds"))
        print(f"probe: {name} -> {OUTPUT / f'{name}.gds'}")


if __name__ == "__main__":
    sys.exit(main())
