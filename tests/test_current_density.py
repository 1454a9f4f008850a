"""Current density of the drawn core"""

import importlib.util
import json
import re

import gdstk
import numpy
import pytest

from fenmix import kit, netlist, trim

GDS = kit.ROOT / "build" / "gds"
CELLS = ["bias", "if_balun", "lo_balun", "trim_dac", "gilbert_core", "output_balun", "rf_match"]
DRAWN = ["gilbert_core", "output_balun"]
CUT_LAYERS = {1: 19, 2: 29, 3: 49, 4: 66}
UNIT = re.compile(r"^unit (\S+) (\S+) (\S+)\s*$", re.M)

# Narrow bands of the kit's table (width range in um, current in mA), below the widths that the per-um rule covers
NARROW = {1: (0.16, 0.36, 0.36), 2: (0.2, 0.3, 0.6), 3: (0.2, 0.3, 0.6), 4: (0.2, 0.3, 0.6), 5: (0.2, 0.3, 0.6)}


def load_script():
    spec = importlib.util.spec_from_file_location("layout_core", kit.ROOT / "layout" / "core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


core = load_script()


# fast_hot operating point

def operating_point(folder):
    """Collector and emitter current of every npn13G2 of the drawn cells at the fast_hot operating point, in mA."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = "\n".join((kit.ROOT / "ip" / f"{cell}.spice").read_text() for cell in CELLS)
    (folder / "cells.spice").write_text(cells)
    (folder / "header.spice").write_text(kit.header(kit.corners()["fast_hot"]))
    nets = ["vcc", "0", "if_in", "lo_in", "rf_out", "iref", "trim_sign", *(f"trim_mag{bit}" for bit in range(6))]
    devices = netlist.npn_devices(cells + "\n" + (kit.ROOT / "ip" / "fenmix.spice").read_text(), "fenmix", "xdut", nets)
    devices = [device for device in devices if device.cell in DRAWN]
    lines = ["Fenmix fast_hot operating point of the drawn cells", ".include header.spice", ".include cells.spice",
             trim.SOLVER, trim.bench_params().rstrip(), f".include {trim.FIXTURE}", ".control", "op"]
    lines += [f"echo unit {d.path} $&@q.{d.path}.qnpn13g2[ic] $&@q.{d.path}.qnpn13g2[ie]" for d in devices]
    lines += [".endc", ".end"]
    deck = folder / "operating_point.spice"
    deck.write_text("\n".join(lines) + "\n")
    output = kit.run(deck, kit.spiceinit(folder / "spice"))
    printed = {path: (1e3 * float(ic), 1e3 * float(ie)) for path, ic, ie in UNIT.findall(output)}
    missing = [d.path for d in devices if d.path not in printed]
    if missing or not devices:
        raise kit.SimulationError(f"the operating point printed no current for {missing or 'any unit'}")
    return devices, printed


def carried_currents(devices, printed):
    """The current of each kind that the layout script records, from the unit currents, in mA."""
    def group(test):
        return [printed[d.path] for d in devices if test(d)]

    def collectors(units):
        return sum(ic for ic, _ in units)

    def emitters(units):
        return sum(abs(ie) for _, ie in units)

    def largest(units):
        return max(max(abs(ic), abs(ie)) for ic, ie in units)

    in_core = [d for d in devices if d.cell == "gilbert_core"]
    quad = [d for d in in_core if d.local_base.startswith("lo_")]
    if_pair = [d for d in in_core if d.local_base.startswith("if_")]
    tails = [d for d in in_core if d not in quad and d not in if_pair]
    followers = [d for d in devices if d.cell == "output_balun" and d.collector == "vcc"]
    common_emitter = [d for d in devices if d.cell == "output_balun" and d.collector != "vcc"]
    if not all((quad, if_pair, tails, followers, common_emitter)):
        raise AssertionError("the operating point lacks a group of units of the drawn cells")

    _, instances = core.read_schematic("gilbert_core")
    strings = sum(1 for i in instances if i.model == "rppd" and "vcc" in i.nodes[:2]) // 2
    mix = [collectors(group(lambda d, net=net: d in quad and d.collector.endswith(f".{net}"))) for net in ("mix_p", "mix_n")]
    pair = [collectors(group(lambda d, side=side: d in if_pair and d.local_base == f"if_{side}")) for side in "pn"]
    return {
        "core_side": max(mix + pair),
        "core_supply": sum(mix),
        "core_tail": max(collectors(group(lambda d: d in tails)), emitters(group(lambda d: d in if_pair))),
        "quad_unit": largest(group(lambda d: d in quad)),
        "if_unit": largest(group(lambda d: d in if_pair)),
        "tail_unit": largest(group(lambda d: d in tails)),
        "load_string": max(mix) / strings,
        "stack": max(collectors(group(lambda d: d in followers)), emitters(group(lambda d: d in followers)),
                     collectors(group(lambda d: d in common_emitter)), emitters(group(lambda d: d in common_emitter))),
        "stack_unit": largest(group(lambda d: d in followers or d in common_emitter)),
    }


# Drawn widths and cuts

class Drawn:
    """The merged metal and the via cuts of one GDS file."""

    def __init__(self, path):
        library = gdstk.read_gds(str(path))
        tops = library.top_level()
        assert len(tops) == 1, f"{path} has {len(tops)} top cells"
        polygons = tops[0].get_polygons()
        self.metal = {}
        for metal, layer in core.METAL.items():
            shapes = [p for p in polygons if p.layer == layer and p.datatype == 0]
            self.metal[metal] = gdstk.boolean(shapes, [], "or") if shapes else []
        self.cuts = {cut: [p.bounding_box() for p in polygons if p.layer == layer and p.datatype == 0]
                     for cut, layer in CUT_LAYERS.items()}

    def width(self, item):
        """The narrowest cross-section of a recorded wire, sampled along its centre line."""
        (x0, y0), (x1, y1) = item["from"], item["to"]
        horizontal = abs(y1 - y0) < 1e-9
        narrowest = float("inf")
        for fraction in numpy.linspace(0.05, 0.95, 13):
            x, y = x0 + fraction * (x1 - x0), y0 + fraction * (y1 - y0)
            if horizontal:
                probe = gdstk.rectangle((x - 0.001, y - 30), (x + 0.001, y + 30))
            else:
                probe = gdstk.rectangle((x - 30, y - 0.001), (x + 30, y + 0.001))
            across = 0.0
            for piece in gdstk.boolean(self.metal[item["metal"]], probe, "and"):
                (px0, py0), (px1, py1) = piece.bounding_box()
                low, high, centre = (py0, py1, y) if horizontal else (px0, px1, x)
                if low - 1e-6 <= centre <= high + 1e-6:
                    across = high - low
            narrowest = min(narrowest, across)
        return narrowest

    def cut_count(self, item):
        """The fewest cuts on any via layer of a recorded via stack."""
        x0, y0, x1, y1 = item["box"]
        counts = []
        for cut in range(item["low"], item["high"]):
            counts.append(sum(1 for (a, b), (c, d) in self.cuts[cut]
                              if a >= x0 - 1e-3 and b >= y0 - 1e-3 and c <= x1 + 1e-3 and d <= y1 + 1e-3))
        return min(counts)


def metal_limit(metal, width):
    """The kit's current limit of a wire in mA."""
    low, high, flat = NARROW[metal]
    if width > high:
        return core.METAL_MA_PER_UM[metal] * width
    return flat if width >= low else 0.0


def ratios(gds_path, record_path, currents):
    """Current over the kit's limit for every recorded wire and via stack of one cell, as (ratio, class, text)."""
    assert gds_path.exists(), f"{gds_path} is missing; 'make layout' writes it"
    assert record_path.exists(), f"{record_path} is missing; 'make layout' writes it"
    record = json.loads(record_path.read_text())
    assert record["carried"], f"{record_path} records no current-carrying shape"
    drawn = Drawn(gds_path)
    found = []
    for item in record["carried"]:
        current = currents[item["current"]]
        if item["kind"] == "wire":
            width = drawn.width(item)
            limit = metal_limit(item["metal"], width)
            ratio = current / limit if limit else float("inf")
            text = f"Metal{item['metal']} {item['current']} {current:.3f} mA on {width:.2f} um at {item['from']}"
            found.append((ratio, f"Metal{item['metal']}", text))
        else:
            cuts = drawn.cut_count(item)
            limit = min(core.VIA_MA[cut] for cut in range(item["low"], item["high"])) * cuts
            ratio = current / limit if limit else float("inf")
            text = f"Via{item['low']} to Via{item['high'] - 1} {item['current']} {current:.3f} mA on {cuts} cuts at {item['box'][:2]}"
            found.append((ratio, f"Via{item['low']}-{item['high'] - 1}", text))
    return found


def worst_by_class(found):
    worst = {}
    for ratio, kind, text in found:
        if kind not in worst or ratio > worst[kind][0]:
            worst[kind] = (ratio, text)
    return worst


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    devices, printed = operating_point(tmp_path_factory.mktemp("fast_hot"))
    carried = carried_currents(devices, printed)
    for name, value in carried.items():
        print(f"fast_hot {name}: {value:.3f} mA simulated, {core.FAST_HOT_MA[name]:.3f} mA in the layout script")
    return carried


def test_script_table_covers_the_fast_hot_currents(currents):
    assert set(currents) == set(core.FAST_HOT_MA)
    for name, value in currents.items():
        assert value <= core.FAST_HOT_MA[name], f"{name} carries {value:.3f} mA at fast_hot, over the script's {core.FAST_HOT_MA[name]} mA"


@pytest.mark.parametrize("cell", DRAWN)
def test_every_recorded_track_and_via_is_within_the_kit_limit(cell, currents):
    found = ratios(GDS / f"{cell}.gds", GDS / f"{cell}.currents.json", currents)
    for kind, (ratio, text) in sorted(worst_by_class(found).items()):
        print(f"{cell} worst {kind}: {ratio:.2f} of the limit, {text}")
    over = [text for ratio, _, text in found if ratio > 1.0]
    assert not over, f"{cell}: {len(over)} shapes over the kit's current limit: " + "; ".join(over[:5])


def narrowed_copy(cell, folder, metal, current, vertical, width):
    """A copy of the cell's GDS with its first recorded wire of the given metal, current and direction drawn narrower."""
    record = json.loads((GDS / f"{cell}.currents.json").read_text())
    item = next(i for i in record["carried"] if i["kind"] == "wire" and i["metal"] == metal and i["current"] == current
                and (abs(i["from"][0] - i["to"][0]) < 1e-9) == vertical)
    library = gdstk.read_gds(str(GDS / f"{cell}.gds"))
    top = library.top_level()[0]
    (x0, y0), (x1, y1) = item["from"], item["to"]
    half = item["width"] / 2
    horizontal = abs(y1 - y0) < 1e-9
    if horizontal:
        drawn = ((min(x0, x1) - half, y0 - half), (max(x0, x1) + half, y0 + half))
    else:
        drawn = ((x0 - half, min(y0, y1)), (x0 + half, max(y0, y1)))
    matches = [p for p in top.polygons if p.layer == core.METAL[metal] and p.datatype == 0
               and numpy.allclose(p.bounding_box(), drawn, atol=2e-3)]
    assert len(matches) == 1, f"found {len(matches)} shapes of the recorded wire {item}"
    top.remove(matches[0])
    narrow = width / 2
    if horizontal:
        top.add(gdstk.rectangle((drawn[0][0], y0 - narrow), (drawn[1][0], y0 + narrow), layer=core.METAL[metal]))
    else:
        top.add(gdstk.rectangle((x0 - narrow, drawn[0][1]), (x0 + narrow, drawn[1][1]), layer=core.METAL[metal]))
    path = folder / f"{cell}.gds"
    library.write_gds(str(path))
    return path, item


@pytest.mark.parametrize("cell, metal, current, vertical", [
    ("output_balun", 3, "stack", True),
    ("gilbert_core", 2, "core_side", False),
    ("gilbert_core", 1, "load_string", True),
    ("gilbert_core", 1, "core_tail", False),
])
def test_a_track_drawn_too_narrow_is_caught(cell, metal, current, vertical, currents, tmp_path):
    path, item = narrowed_copy(cell, tmp_path, metal, current, vertical, core.WIRE)
    found = ratios(path, GDS / f"{cell}.currents.json", currents)
    over = [(ratio, text) for ratio, _, text in found if ratio > 1.0]
    print(f"{cell} with one Metal{metal} {current} wire at {core.WIRE} um: {over}")
    assert over, f"a {core.WIRE} um copy of {item} passed"
    assert all(f"Metal{metal} {current}" in text for _, text in over)


def test_a_missing_current_is_refused(currents):
    with pytest.raises(KeyError):
        ratios(GDS / "gilbert_core.gds", GDS / "gilbert_core.currents.json", {k: v for k, v in currents.items() if k != "core_tail"})
