"""Drawn core: gilbert_core and output_balun"""

import os
import pathlib
import re
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
PCELLS = ROOT / "build" / "pcells"
OUTPUT = ROOT / "build" / "gds"

GRID = 0.005
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67}
CUT = {1: 19, 2: 29, 3: 49, 4: 66}
TOP_METAL1 = 126
TOP_VIA1 = 125
PCELL_KIND = {"rppd": "rppd", "rsil": "rsil", "cap_cmim": "cmim"}

# npn13G2 fixed cell, in its own coordinates
PITCH = 6.7
UNIT_TOP = 3.78
UNIT_BOTTOM = -3.33
COLLECTOR_STRIP = (1.01, 1.25)
BASE_STRIP = (-1.26, -1.02)

# Routing
WIRE = 0.8
TRACK = 1.2
CHANNEL_MARGIN = 1.0


def snap(value):
    return round(value / GRID) * GRID


# Schematic

class Instance:
    def __init__(self, name, nodes, model, parameters):
        self.name, self.nodes, self.model, self.parameters = name, nodes, model, parameters


def read_schematic(cell):
    """Instances of one subcircuit, with their nodes and parameters as written."""
    text = (ROOT / "ip" / f"{cell}.spice").read_text()
    lines, inside, ports = [], False, None
    for raw in text.splitlines():
        line = re.split(r"\s\$\s|\s;", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    instances = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == cell:
            inside, ports = True, [word.lower() for word in words[2:]]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() in "xqrc":
            plain = [word.lower() for word in words if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
            instances.append(Instance(plain[0], plain[1:-1], plain[-1], parameters))
    if ports is None:
        sys.exit(f"core: ip/{cell}.spice has no subcircuit {cell}")
    return ports, instances


# Kit devices

class Device:
    """Polygons and labels of one kit cell, with its metal terminals."""

    def __init__(self, cell):
        self.polygons = list(cell.polygons)
        self.labels = list(cell.labels)
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        heads = [polygon.bounding_box() for polygon in self.polygons if polygon.layer == METAL[1] and polygon.datatype == 0]
        self.heads = sorted(heads, key=lambda box: box[0][1])

    def place(self, top, x, y):
        top.add(*[polygon.copy().translate(x, y) for polygon in self.polygons])
        for label in self.labels:
            moved = label.copy()
            moved.origin = (label.origin[0] + x, label.origin[1] + y)
            top.add(moved)


def npn_unit():
    library = gdstk.read_gds(str(KIT_CELLS))
    cell = {cell.name: cell for cell in library.cells}["npn13G2"]
    return Device(cell.copy("npn13G2_flat").flatten())


PCELL_CACHE = {}


def pcell(kind, **parameters):
    """One kit PCell, drawn by KLayout into build/pcells/ (one at a time) and read back."""
    key = (kind, tuple(sorted(parameters.items())))
    if key not in PCELL_CACHE:
        name = kind + "".join(f"_{k}{v}" for k, v in sorted(parameters.items())).replace(".", "p")
        path = PCELLS / f"{name}.gds"
        words = [f"{k}={v}" for k, v in parameters.items()]
        python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
        subprocess.run([python, str(ROOT / "layout" / "pcells.py"), kind, str(path), *words], check=True)
        PCELL_CACHE[key] = Device(gdstk.read_gds(str(path)).cells[0])
    return PCELL_CACHE[key]


def passive(instance):
    kind = PCELL_KIND.get(instance.model)
    if kind is None:
        sys.exit(f"core: {instance.name} is a {instance.model}, which has no kit PCell here")
    return pcell(kind, w=instance.parameters["w"], l=instance.parameters["l"])


# Drawing

class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1, datatype=0):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    def wire(self, metal, x0, y0, x1, y1, width=WIRE):
        """A straight wire on Metal1 to Metal5, horizontal or vertical."""
        half = width / 2
        if abs(y1 - y0) < 1e-9:
            self.rect(METAL[metal], min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        else:
            self.rect(METAL[metal], x0 - half, min(y0, y1), x0 + half, max(y0, y1))

    def via(self, x, y, low, high, columns=2, rows=2):
        """A stack of via arrays from Metal<low> up to Metal<high>, centred on (x, y)."""
        span_x = columns * 0.19 + (columns - 1) * 0.22
        span_y = rows * 0.19 + (rows - 1) * 0.22
        for metal in range(low, high + 1):
            self.rect(METAL[metal], x - span_x / 2 - 0.1, y - span_y / 2 - 0.1, x + span_x / 2 + 0.1, y + span_y / 2 + 0.1)
        for metal in range(low, high):
            for i in range(columns):
                for j in range(rows):
                    cx = x - span_x / 2 + i * 0.41
                    cy = y - span_y / 2 + j * 0.41
                    self.rect(CUT[metal], cx, cy, cx + 0.19, cy + 0.19)

    def port(self, name, metal, x, y, width=WIRE):
        layer = METAL[metal] if metal != "top1" else TOP_METAL1
        half = width / 2
        self.rect(layer, x - half, y - half, x + half, y + half, datatype=2)
        self.cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=layer, texttype=25))

    def write(self):
        OUTPUT.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        path = OUTPUT / f"{self.cell.name}.gds"
        library.write_gds(str(path))
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        print(f"core: {self.cell.name} -> {path.relative_to(ROOT)}, {x1 - x0:.2f} x {y1 - y0:.2f} um")


class Row:
    """npn13G2 units in one row and one orientation, centred on x = 0, with channels of tracks above and below."""

    def __init__(self, drawing, unit, y, count):
        self.drawing, self.unit, self.y = drawing, unit, y
        self.x = [snap((i - (count - 1) / 2) * PITCH) for i in range(count)]
        for x in self.x:
            unit.place(drawing.cell, x, y)

    def collector(self, i, track_y, reach_y=None):
        """Strap a collector up to its track, and on to reach_y so every stub of the channel is alike."""
        x = self.x[i]
        self.drawing.wire(1, x, self.y + COLLECTOR_STRIP[0], x, max(track_y, reach_y or track_y) + WIRE / 2)
        self.drawing.via(x, track_y, 1, 2)

    def base(self, i, track_y, reach_y=None):
        x = self.x[i]
        self.drawing.wire(1, x, self.y + BASE_STRIP[1], x, min(track_y, reach_y or track_y) - WIRE / 2)
        self.drawing.via(x, track_y, 1, 2)

    def emitter(self, i):
        """Bring an emitter up to Metal3 at the unit centre."""
        self.drawing.via(self.x[i], self.y, 2, 3)
        return self.x[i], self.y

    def dummy(self, i, ground_y):
        """Short a dummy's collector, base and emitter and strap it to a ground track below."""
        x, y = self.x[i], self.y
        self.drawing.rect(METAL[2], x - 0.4, y + BASE_STRIP[0], x + 0.4, y + COLLECTOR_STRIP[1])
        for strip in (COLLECTOR_STRIP, BASE_STRIP):
            self.drawing.via(x, y + (strip[0] + strip[1]) / 2, 1, 2, columns=2, rows=1)
        self.drawing.wire(1, x, y + BASE_STRIP[1], x, ground_y - WIRE / 2)
        self.drawing.via(x, ground_y, 1, 2)


def place_resistor(drawing, device, x, top_y):
    """Place a resistor PCell with its body centred on x and its outline's top at top_y; return its heads."""
    dx = snap(x - (device.heads[0][0][0] + device.heads[0][1][0]) / 2)
    dy = snap(top_y - device.y1)
    device.place(drawing.cell, dx, dy)
    return [((x0 + dx + x1 + dx) / 2, (y0 + dy + y1 + dy) / 2) for (x0, y0), (x1, y1) in device.heads]


def head_via(drawing, head, high, columns=2):
    drawing.via(head[0], head[1], 1, high, columns=columns, rows=1)


def ground_taps(drawing, y, xs):
    """Substrate taps under a ground track at y, each with its via."""
    tap = pcell("ptap1", w="1u", l="1u")
    for x in xs:
        tap.place(drawing.cell, snap(x - 0.5), snap(y - 0.5))
        drawing.via(snap(x), y, 1, 2)


# Output balun

def output_balun():
    ports, instances = read_schematic("output_balun")
    npn = [i for i in instances if i.model == "npn13g2"]
    resistors = [i for i in instances if i.model in ("rppd", "rsil")]
    followers = [i for i in npn if i.nodes[0] == "vcc"]
    common_emitter = [i for i in npn if i.nodes[0] != "vcc"]
    if len(followers) != len(common_emitter):
        sys.exit(f"core: output_balun has {len(followers)} Q5 units and {len(common_emitter)} Q4 units; the row alternates them")

    def resistor_on(node):
        found = [i for i in resistors if node in i.nodes[:2]]
        if len(found) != 1:
            sys.exit(f"core: output_balun has {len(found)} resistors on {node}")
        return found[0]

    def other_end(resistor, node):
        return resistor.nodes[1] if resistor.nodes[0] == node else resistor.nodes[0]

    x_node = common_emitter[0].nodes[0]
    base_q4 = common_emitter[0].nodes[1]
    emitter_resistors = {resistor_on(unit.nodes[2]).name for unit in npn}
    series = [i for i in resistors if x_node in i.nodes[:2] and i.name not in emitter_resistors]
    bias = [i for i in resistors if base_q4 in i.nodes[:2]]
    caps = [i for i in instances if i.model == "cap_cmim"]
    if len(series) != 1 or len(bias) != 1 or len(caps) != 1:
        sys.exit("core: output_balun needs one series resistor, one bias resistor and one coupling cap")
    series, bias, cap = series[0], bias[0], caps[0]

    drawing = Drawing("output_balun")
    unit = npn_unit()
    count = 2 * len(followers)

    # Plan tracks: collectors up to vcc and x, bases down to mix_p and q4_b
    row_y = 0.0
    vcc_y = row_y + UNIT_TOP + CHANNEL_MARGIN
    x_top_y = vcc_y + TRACK
    mix_p_y = row_y + UNIT_BOTTOM - CHANNEL_MARGIN
    q4_b_y = mix_p_y - TRACK
    resistor_top = q4_b_y - CHANNEL_MARGIN

    row = Row(drawing, unit, row_y, count)
    left, right = row.x[0] - PITCH / 2, row.x[-1] + PITCH / 2
    for y in (vcc_y, x_top_y, mix_p_y, q4_b_y):
        drawing.wire(2, left, y, right, y)

    # Alternate Q5 and Q4 units, each with its emitter resistor beside it
    bottoms = []
    for k in range(count):
        follower = k % 2 == 0
        device = followers[k // 2] if follower else common_emitter[k // 2]
        row.collector(k, vcc_y if follower else x_top_y)
        row.base(k, mix_p_y if follower else q4_b_y)
        ex, ey = row.emitter(k)
        heads = place_resistor(drawing, passive(resistor_on(device.nodes[2])), ex, resistor_top)
        drawing.wire(3, ex, ey, ex, heads[-1][1])
        head_via(drawing, heads[-1], 3)
        bottoms.append((follower, heads[0]))

    # Return R5 to x and R3 to ground below the resistor row
    x_bottom_y = min(head[1] for _, head in bottoms) - CHANNEL_MARGIN
    ground_y = x_bottom_y - TRACK - 0.2
    drawing.wire(2, left, x_bottom_y, right, x_bottom_y)
    drawing.wire(2, left, ground_y, right, ground_y, width=1.2)
    for follower, head in bottoms:
        target = x_bottom_y if follower else ground_y
        drawing.wire(1, head[0], head[1], head[0], target - WIRE / 2)
        drawing.via(head[0], target, 1, 2)
    ground_taps(drawing, ground_y, [x + PITCH / 2 for x in row.x[:-1:2]])

    # Join the two x tracks at the Q4 end
    join_x = right + 1.0
    drawing.wire(2, right, x_top_y, join_x, x_top_y)
    drawing.wire(2, right, x_bottom_y, join_x, x_bottom_y)
    drawing.via(join_x, x_top_y, 2, 3)
    drawing.via(join_x, x_bottom_y, 2, 3)
    drawing.wire(3, join_x, x_top_y, join_x, x_bottom_y)

    # Series resistor from x to ob_out, its near head level with the upper x track
    series_device = passive(series)
    series_x = join_x + 3.0
    heads = place_resistor(drawing, series_device, series_x, x_top_y + (series_device.y1 - series_device.heads[-1][1][1]) + 0.3)
    near, far = heads[-1], heads[0]
    drawing.via(near[0], near[1], 1, 3, columns=2, rows=1)
    drawing.wire(3, join_x, near[1], near[0], near[1])
    drawing.wire(3, join_x, x_top_y, join_x, near[1])
    drawing.port(other_end(series, x_node), 1, far[0], far[1], width=0.2)

    # Bias resistor and coupling cap at the Q4 end
    bias_device = passive(bias)
    bias_x = series_x + (series_device.x1 - series_device.x0) / 2 + 2.0 + (bias_device.x1 - bias_device.x0) / 2
    heads = place_resistor(drawing, bias_device, bias_x, q4_b_y - 1.2)
    upper, lower = heads[-1], heads[0]
    drawing.wire(2, right, q4_b_y, bias_x + 3.0, q4_b_y)
    drawing.wire(1, upper[0], upper[1], upper[0], q4_b_y + WIRE / 2)
    drawing.via(upper[0], q4_b_y, 1, 2)
    drawing.port(other_end(bias, base_q4), 1, lower[0], lower[1], width=0.2)

    cap_device = passive(cap)
    cap_x0 = bias_x + 5.0
    cap_y0 = q4_b_y - (cap_device.y1 - cap_device.y0) / 2
    cap_device.place(drawing.cell, snap(cap_x0 - cap_device.x0), snap(cap_y0 - cap_device.y0))
    drawing.via(bias_x + 3.0, q4_b_y, 2, 5)
    drawing.wire(5, bias_x + 3.0, q4_b_y, cap_x0 + 0.5, q4_b_y)
    plate = (cap_x0 + (cap_device.x1 - cap_device.x0) / 2, cap_y0 + (cap_device.y1 - cap_device.y0) / 2)
    top_node = cap.nodes[0]
    drawing.port(top_node, "top1", plate[0], plate[1], width=2.0)

    # Balance the coupling cap's bottom plate with a shorted dummy cap on mix_p at the Q5 end.
    # The plate's 20 fF to the substrate lags the Q4 path at 5.51 GHz, and the null falls to 20 dB
    # unless the follower's input carries the same plate.
    dummy_x1 = left - (cap_x0 - right)
    dummy_x0 = dummy_x1 - (cap_device.x1 - cap_device.x0)
    dummy_y0 = mix_p_y - (cap_device.y1 - cap_device.y0) / 2
    cap_device.place(drawing.cell, snap(dummy_x0 - cap_device.x0), snap(dummy_y0 - cap_device.y0))
    tie_x = dummy_x1 + 2.5
    drawing.wire(2, tie_x, mix_p_y, left, mix_p_y)
    drawing.via(tie_x, mix_p_y, 2, 5)
    drawing.wire(5, dummy_x1 - 0.5, mix_p_y, tie_x, mix_p_y)
    drawing.rect(TOP_METAL1, dummy_x1 - 4.0, mix_p_y - 1.5, tie_x + 1.0, mix_p_y + 1.5)
    drawing.rect(METAL[5], tie_x - 0.6, mix_p_y - 0.6, tie_x + 0.6, mix_p_y + 0.6)
    drawing.rect(TOP_VIA1, tie_x - 0.21, mix_p_y - 0.21, tie_x + 0.21, mix_p_y + 0.21)

    # Label the ports
    drawing.port("vcc", 2, left + 0.5, vcc_y)
    drawing.port("mix_p", 2, left + 0.5, mix_p_y)
    drawing.port("gnd", 2, left + 0.5, ground_y)
    drawing.write()


def main():
    PCELLS.mkdir(parents=True, exist_ok=True)
    cells = sys.argv[1:] or ["output_balun", "gilbert_core"]
    for cell in cells:
        {"output_balun": output_balun, "gilbert_core": gilbert_core}[cell]()


def gilbert_core():
    sys.exit("core: gilbert_core is not drawn yet")


if __name__ == "__main__":
    main()
