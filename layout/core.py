"""Drawn core: gilbert_core and output_balun"""

import json
import math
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
# Tracks of a p and n pair sit further apart, because their mutual capacitance counts twice for a differential signal
PAIR_TRACK = 2.4
PAIR_GAP = PAIR_TRACK - WIRE
CHANNEL_MARGIN = 1.0
VIA_SIZE = 0.19
VIA_PITCH = 0.41
# Emitter paths carry more cuts and wider straps than their current needs, because the extraction counts 9 ohm a cut
# on Via1 to Via4 and the path is in series with the emitter resistor. Their arrays keep three rows, because an array
# of more than three rows and three columns needs the wider spacing of rule V2.b1.
EMITTER_STRAP = 2.4
EMITTER_CUTS = (6, 3)
HEAD_ROWS = 3
HEAD_ROOM = 0.6

# Kit current limits at 105 C for 11 years (SG13G2 process specification, "Maximum Current Densities"), in mA/um of
# width for Metal1 over 0.36 um and Metal2 to Metal5 over 0.3 um, and in mA a cut for Via1 to Via4
METAL_MA_PER_UM = {1: 1.0, 2: 2.0, 3: 2.0, 4: 2.0, 5: 2.0}
VIA_MA = {1: 0.4, 2: 0.4, 3: 0.4, 4: 0.4}
CURRENT_MARGIN = 1.25

# DC currents at fast_hot, the highest corner, in mA. Each is the whole-mixer operating point that
# tests/test_current_density.py prints beside it plus at least 5%, rounded up, so that a small change of the bias or
# the DAC leaves the table above the circuit. Every track is sized for the whole current of its net.
FAST_HOT_MA = {
    "core_side": 2.73,      # pair_p, pair_n, mix_p, mix_n and each half of the quad
    "core_supply": 5.46,    # core vcc, both sides
    "core_tail": 5.46,      # tail track and the tail ground rail
    "quad_unit": 0.70,
    "if_unit": 0.35,
    "tail_unit": 0.35,
    "load_string": 0.91,    # one of the three load strings of a side
    "stack": 5.50,          # output balun vcc, x and gnd
    "stack_unit": 0.69,     # one Q5 or Q4 unit with its R5 or R3
}

# Sheet resistance at 27 C in ohm (typical, highest) and its temperature coefficient, for the rail drop
SHEET_OHMS = {1: (0.110, 0.135), 2: (0.088, 0.103), 3: (0.088, 0.103)}
SHEET_TC = 3.5e-3
# Tail ground rail: Metal1 to Metal3 stacked, wide enough that Metal1 alone carries the tail current
RAIL_METALS = (1, 2, 3)
RAIL_WIDTH = 7.0
RAIL_DROP_LIMIT_MV = 0.7


def carrying_width(metal, current):
    """The narrowest width on a 0.1 um step that carries a current of FAST_HOT_MA with the margin."""
    if current is None:
        return 0.0
    needed = FAST_HOT_MA[current] * CURRENT_MARGIN / METAL_MA_PER_UM[metal]
    return math.ceil(needed * 10 - 1e-6) / 10


def cuts_needed(current):
    if current is None:
        return 1
    return math.ceil(FAST_HOT_MA[current] * CURRENT_MARGIN / min(VIA_MA.values()) - 1e-6)


def rows_in(width):
    """Via rows that fit a track of this width with the pad margin."""
    return max(1, int((width - 0.2 + 0.22 + 1e-6) // VIA_PITCH))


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


GRID_NOTES = set()


def on_grid(instance, key):
    """A size in metres, rounded to the 5 nm drawing grid with a note where the schematic is off it."""
    written = instance.parameters[key]
    match = re.fullmatch(r"([\d.]+(?:e[-+]?\d+)?)(u|n)?", written)
    if not match:
        sys.exit(f"core: {instance.name} has a {key} of {written!r}, which the script can't read")
    microns = float(match.group(1)) * {"u": 1.0, "n": 1e-3, None: 1e6}[match.group(2)]
    drawn = round(microns / GRID) * GRID
    if abs(drawn - microns) > 1e-6 and (written, drawn) not in GRID_NOTES:
        GRID_NOTES.add((written, drawn))
        print(f"core: note: {key}={written} ({instance.name} and others) is off the 5 nm grid and is drawn as {drawn:.3f}u")
    return f"{drawn:.3f}".rstrip("0").rstrip(".") + "u"


def passive(instance):
    kind = PCELL_KIND.get(instance.model)
    if kind is None:
        sys.exit(f"core: {instance.name} is a {instance.model}, which has no kit PCell here")
    return pcell(kind, w=on_grid(instance, "w"), l=on_grid(instance, "l"))


# Drawing

class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.carried = []

    def rect(self, layer, x0, y0, x1, y1, datatype=0):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    def wire(self, metal, x0, y0, x1, y1, width=None, current=None):
        """A straight wire on Metal1 to Metal5, horizontal or vertical, at least as wide as its current needs."""
        width = max(width or WIRE, carrying_width(metal, current))
        half = width / 2
        if abs(y1 - y0) < 1e-9:
            self.rect(METAL[metal], min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        else:
            self.rect(METAL[metal], x0 - half, min(y0, y1), x0 + half, max(y0, y1))
        if current:
            self.carried.append({"kind": "wire", "metal": metal, "from": [snap(x0), snap(y0)], "to": [snap(x1), snap(y1)],
                                 "width": width, "current": current})
        return width

    def via(self, x, y, low, high, columns=2, rows=2, margin=0.1, current=None):
        """A stack of via arrays from Metal<low> up to Metal<high>, centred on (x, y), with columns added for its current."""
        columns = max(columns, math.ceil(cuts_needed(current) / rows))
        span_x = columns * VIA_SIZE + (columns - 1) * (VIA_PITCH - VIA_SIZE)
        span_y = rows * VIA_SIZE + (rows - 1) * (VIA_PITCH - VIA_SIZE)
        for metal in range(low, high + 1):
            self.rect(METAL[metal], x - span_x / 2 - 0.1, y - span_y / 2 - margin, x + span_x / 2 + 0.1, y + span_y / 2 + margin)
        for metal in range(low, high):
            for i in range(columns):
                for j in range(rows):
                    cx = x - span_x / 2 + i * VIA_PITCH
                    cy = y - span_y / 2 + j * VIA_PITCH
                    self.rect(CUT[metal], cx, cy, cx + VIA_SIZE, cy + VIA_SIZE)
        if current:
            self.carried.append({"kind": "via", "low": low, "high": high, "box": [snap(x - span_x / 2), snap(y - span_y / 2),
                                 snap(x + span_x / 2), snap(y + span_y / 2)], "cuts": columns * rows, "current": current})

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
        record = path.with_suffix(".currents.json")
        record.write_text(json.dumps({"cell": self.cell.name, "margin": CURRENT_MARGIN, "fast_hot_ma": FAST_HOT_MA,
                                      "carried": self.carried}, indent=1) + "\n")
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        print(f"core: {self.cell.name} -> {path.relative_to(ROOT)}, {x1 - x0:.2f} x {y1 - y0:.2f} um, "
              f"{len(self.carried)} current-carrying shapes in {record.relative_to(ROOT)}")


class Row:
    """npn13G2 units in one row and one orientation, centred on x = 0, with channels of tracks above and below."""

    def __init__(self, drawing, unit, y, count):
        self.drawing, self.unit, self.y = drawing, unit, snap(y)
        y = self.y
        self.x = [snap((i - (count - 1) / 2) * PITCH) for i in range(count)]
        for x in self.x:
            unit.place(drawing.cell, x, y)

    def collector(self, i, track_y, reach_y=None, current=None):
        """Strap a collector up to its track, and on to reach_y so every stub of the channel is alike."""
        x = self.x[i]
        self.drawing.wire(1, x, self.y + COLLECTOR_STRIP[0], x, max(track_y, reach_y or track_y) + WIRE / 2, current=current)
        self.drawing.via(x, track_y, 1, 2, current=current)

    def base(self, i, track_y, reach_y=None):
        x = self.x[i]
        self.drawing.wire(1, x, self.y + BASE_STRIP[1], x, min(track_y, reach_y or track_y) - WIRE / 2)
        self.drawing.via(x, track_y, 1, 2)

    def emitter(self, i, current=None):
        """Bring an emitter up to Metal3 at the unit centre."""
        self.drawing.via(self.x[i], self.y, 2, 3, columns=EMITTER_CUTS[0], rows=EMITTER_CUTS[1], current=current)
        return self.x[i], self.y

    def dummy(self, i, ground_y):
        """Short a dummy's collector, base and emitter and strap it to a ground track below."""
        x, y = self.x[i], self.y
        self.drawing.rect(METAL[2], x - 0.4, y + BASE_STRIP[0], x + 0.4, y + COLLECTOR_STRIP[1])
        for strip in (COLLECTOR_STRIP, BASE_STRIP):
            self.drawing.via(x, y + (strip[0] + strip[1]) / 2, 1, 2, columns=2, rows=1, margin=0.05)
        self.drawing.wire(1, x, y + BASE_STRIP[1], x, ground_y - WIRE / 2)
        self.drawing.via(x, ground_y, 1, 2)


def place_resistor(drawing, device, x, top_y):
    """Place a resistor PCell with its body centred on x and its outline's top at top_y; return its heads."""
    dx = snap(x - (device.heads[0][0][0] + device.heads[0][1][0]) / 2)
    dy = snap(top_y - device.y1)
    device.place(drawing.cell, dx, dy)
    return [((x0 + dx + x1 + dx) / 2, (y0 + dy + y1 + dy) / 2) for (x0, y0), (x1, y1) in device.heads]


def emitter_head(drawing, head, device, current=None):
    """Land an emitter strap on a resistor's upper head through a pad of cuts that rises from the head; return its centre."""
    body = device.heads[-1][1][0] - device.heads[-1][0][0]
    columns = min(11, int((body + 2.0 - 0.2 + 0.22 + 1e-6) // VIA_PITCH))
    pad = HEAD_ROWS * VIA_SIZE + (HEAD_ROWS - 1) * (VIA_PITCH - VIA_SIZE) + 0.2
    head_height = device.heads[-1][1][1] - device.heads[-1][0][1]
    y = snap(head[1] - head_height / 2 + pad / 2)
    drawing.via(head[0], y, 1, 3, columns=columns, rows=HEAD_ROWS, current=current)
    return head[0], y


def ground_taps(drawing, y, xs):
    """Substrate taps under a ground track at y, each with its via."""
    tap = pcell("ptap1", w="1u", l="1u")
    for x in xs:
        tap.place(drawing.cell, snap(x - 0.5), snap(y - 0.5))
        drawing.via(snap(x), y, 1, 2)


def channel(top, tracks, gap=PAIR_GAP):
    """Centres of a channel's tracks from top down, given as (name, width), with gap between their edges."""
    centres, edge = {}, top
    for name, width in tracks:
        centres[name] = snap(edge - width / 2)
        edge = centres[name] - width / 2 - gap
    return centres


def rail_drop(units, port_x, width, metals, label):
    """Worst drop in mV from the port to a unit along a rail of stacked metals, at 85 C, typical and highest sheet."""
    drops = []
    for column in (0, 1):
        conductance = sum(1 / (SHEET_OHMS[metal][column] * (1 + SHEET_TC * (85 - 27))) for metal in metals)
        sheet = 1 / conductance
        worst = 0.0
        for side in (-1, 1):
            reached = sorted((abs(x - port_x), ma) for x, ma in units if (x - port_x) * side > 0)
            drop, position, carried = 0.0, 0.0, sum(ma for _, ma in reached)
            for distance, ma in reached:
                drop += carried * sheet * (distance - position) / width
                position, carried = distance, carried - ma
                worst = max(worst, drop)
        drops.append(worst)
    print(f"core: {label} drop at fast_hot, port to farthest unit: {drops[0]:.3f} mV typical, {drops[1]:.3f} mV at the "
          f"highest sheet resistance ({'+'.join(f'Metal{m}' for m in metals)}, {width:.1f} um)")
    return drops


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
    if not series or len({tuple(sorted(i.nodes[:2])) for i in series}) != 1 or len(bias) != 1 or len(caps) != 1:
        sys.exit("core: output_balun needs parallel series resistors, one bias resistor and one coupling cap")
    bias, cap = bias[0], caps[0]

    drawing = Drawing("output_balun")
    unit = npn_unit()
    count = 2 * len(followers)

    # Plan tracks: collectors up to vcc and x, bases down to mix_p and q4_b, a ground track under the row
    stack_width = carrying_width(2, "stack")
    gap = TRACK - WIRE
    row_y = 0.0
    vcc_y = row_y + UNIT_TOP + CHANNEL_MARGIN + (stack_width - WIRE) / 2
    x_top_y = vcc_y + stack_width + gap
    ground_row_y = row_y + UNIT_BOTTOM - CHANNEL_MARGIN
    mix_p_y = ground_row_y - TRACK
    q4_b_y = mix_p_y - 3 * TRACK
    resistor_top = q4_b_y - CHANNEL_MARGIN - HEAD_ROOM

    row = Row(drawing, unit, row_y, count + 2)
    left, right = row.x[0] - PITCH / 2, row.x[-1] + PITCH / 2
    ground_tie_x = left - 1.0
    for y in (vcc_y, x_top_y):
        drawing.wire(2, left, y, right, y, current="stack")
    for y in (mix_p_y, q4_b_y):
        drawing.wire(2, left, y, right, y)
    drawing.wire(2, ground_tie_x, ground_row_y, right, ground_row_y)

    # Alternate Q5 and Q4 units between end dummies, each with its emitter resistor beside it
    bottoms, q4_x = [], []
    for k in (0, count + 1):
        row.dummy(k, ground_row_y)
    for j in range(count):
        k = j + 1
        follower = j % 2 == 0
        device = followers[j // 2] if follower else common_emitter[j // 2]
        row.collector(k, vcc_y if follower else x_top_y, current="stack_unit")
        row.base(k, mix_p_y if follower else q4_b_y)
        ex, ey = row.emitter(k, current="stack_unit")
        emitter_resistor = passive(resistor_on(device.nodes[2]))
        heads = place_resistor(drawing, emitter_resistor, ex, resistor_top)
        landing = emitter_head(drawing, heads[-1], emitter_resistor, current="stack_unit")
        drawing.wire(3, ex, ey, ex, landing[1], width=EMITTER_STRAP, current="stack_unit")
        bottoms.append((follower, heads[0]))
        if not follower:
            q4_x.append(ex)
    ground_taps(drawing, ground_row_y, [x + PITCH / 2 for x in row.x[:-1]])

    # Return R5 to x and R3 to ground below the resistor row
    # The ground rail is stacked and fed from its centre like the core's, so R3 sees no more than 0.5 mV of it
    x_bottom_y = snap(min(head[1] for _, head in bottoms) - CHANNEL_MARGIN - (stack_width - WIRE) / 2)
    ground_y = snap(x_bottom_y - stack_width / 2 - gap - RAIL_WIDTH / 2)
    drawing.wire(2, left, x_bottom_y, right, x_bottom_y, current="stack")
    for metal in RAIL_METALS:
        drawing.wire(metal, ground_tie_x + RAIL_WIDTH / 2 - WIRE / 2, ground_y, right - RAIL_WIDTH / 2, ground_y,
                     width=RAIL_WIDTH, current="stack")
    for x in row.x[:-1]:
        drawing.via(x + PITCH / 4, ground_y, 1, 3, columns=3, rows=rows_in(RAIL_WIDTH))
    for follower, head in bottoms:
        target = x_bottom_y if follower else ground_y
        drawing.wire(1, head[0], head[1], head[0], target, current="stack_unit")
        drawing.via(head[0], target, 1, 2, rows=rows_in(stack_width), current="stack_unit")
    ground_taps(drawing, ground_y - RAIL_WIDTH / 2 + 0.8, [x + PITCH / 2 for x in row.x[:-1]])
    rail_drop([(x, FAST_HOT_MA["stack_unit"]) for x in q4_x], 0.0, RAIL_WIDTH, RAIL_METALS, "output balun ground rail")

    # Tie the ground track under the row to the ground rail at the Q5 end
    drawing.wire(3, ground_tie_x, ground_y, ground_tie_x, ground_row_y)
    for y in (ground_y, ground_row_y):
        drawing.via(ground_tie_x, y, 2, 3)

    # Join the two x tracks at the Q4 end
    join_x = right + stack_width / 2 + 0.2
    drawing.wire(2, right, x_top_y, join_x, x_top_y, current="stack")
    drawing.wire(2, right, x_bottom_y, join_x, x_bottom_y, current="stack")
    drawing.via(join_x, x_top_y, 2, 3, rows=rows_in(stack_width), current="stack")
    drawing.via(join_x, x_bottom_y, 2, 3, rows=rows_in(stack_width), current="stack")
    drawing.wire(3, join_x, x_top_y, join_x, x_bottom_y, current="stack")

    # Series resistors from x to ob_out stacked right of the join, their far heads tied on the right
    series_device = passive(series[0])
    series_width = series_device.x1 - series_device.x0
    series_step = snap(series_device.y1 - series_device.y0 + 1.0)
    series_x = snap(join_x + 2.0 + series_width / 2)
    tie_x = snap(series_x + series_width / 2 + 1.0)
    top = x_top_y + (series_device.y1 - series_device.heads[-1][1][1]) + 0.3
    # Contact each head along its whole length, because the output current crosses them and a head is only 0.3 um tall
    head_length = series_device.heads[-1][1][0] - series_device.heads[-1][0][0]
    head_cuts = rows_in(head_length)
    far_heads = []
    for j, resistor in enumerate(series):
        heads = place_resistor(drawing, passive(resistor), series_x, top - j * series_step)
        near, far = heads[-1], heads[0]
        drawing.via(near[0], near[1], 1, 3, columns=head_cuts, rows=1)
        drawing.wire(3, join_x, near[1], near[0] + head_length / 2, near[1])
        drawing.via(far[0], far[1], 1, 2, columns=head_cuts, rows=1)
        drawing.wire(2, far[0] - head_length / 2 + WIRE / 2, far[1], tie_x, far[1])
        drawing.wire(1, far[0], far[1], tie_x, far[1], width=0.3)
        drawing.via(tie_x, far[1], 1, 2)
        far_heads.append(far)
    drawing.wire(3, join_x, x_top_y, join_x, top)
    drawing.wire(1, tie_x, far_heads[0][1] + 0.15, tie_x, far_heads[-1][1] - 0.15, width=0.6)
    drawing.port(other_end(series[0], x_node), 1, tie_x, far_heads[-1][1], width=0.3)

    # Bias resistor and coupling cap at the Q4 end
    bias_device = passive(bias)
    bias_x = tie_x + 2.0 + (bias_device.x1 - bias_device.x0) / 2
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

    # Balance the coupling cap's bottom plate with a shorted dummy cap on mix_p beside the Q5 end.
    # The plate's 20 fF to the substrate lags the Q4 path at 5.51 GHz, and the null falls to 20 dB
    # unless the follower's input carries the same plate.
    dummy_x1 = left - 5.0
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
    drawing.port("gnd", 2, 0.0, ground_y)
    drawing.write()


def main():
    PCELLS.mkdir(parents=True, exist_ok=True)
    cells = sys.argv[1:] or ["output_balun", "gilbert_core"]
    for cell in cells:
        {"output_balun": output_balun, "gilbert_core": gilbert_core}[cell]()


# Gilbert core

def mirrored(left, swap):
    """A row whose right half is the left half mirrored, with p and n exchanged."""
    return left + [swap[name] for name in reversed(left)]


def interleaved(count):
    """count units of the left half in the order p n n p p n n p and so on."""
    return [("p", "n", "n", "p")[k % 4] for k in range(count)]


def gilbert_core():
    ports, instances = read_schematic("gilbert_core")
    npn = [i for i in instances if i.model == "npn13g2"]
    resistors = [i for i in instances if i.model in ("rppd", "rsil")]

    def resistor_on(node):
        found = [i for i in resistors if node in i.nodes[:2]]
        if len(found) != 1:
            sys.exit(f"core: gilbert_core has {len(found)} resistors on {node}, not one")
        return found[0]

    def far_end(resistor, node):
        return resistor.nodes[1] if resistor.nodes[0] == node else resistor.nodes[0]

    # Sort the devices by their nets
    quad = {}
    for role, (collector, base, emitter) in {"a": ("mix_p", "lo_p", "pair_p"), "b": ("mix_n", "lo_n", "pair_p"),
                                           "c": ("mix_p", "lo_n", "pair_n"), "d": ("mix_n", "lo_p", "pair_n")}.items():
        quad[role] = [i for i in npn if i.nodes[:3] == [collector, base, emitter]]
    per_device = len(quad["a"])
    if per_device % 2 or any(len(units) != per_device for units in quad.values()):
        sys.exit(f"core: the quad needs an even and equal count of units a device, not {[len(u) for u in quad.values()]}")
    if_pair = {side: [i for i in npn if i.nodes[1] == f"if_{side}"] for side in "pn"}
    if len(if_pair["p"]) != len(if_pair["n"]) or not if_pair["p"]:
        sys.exit("core: the IF pair needs an equal count of units on if_p and if_n")
    tail_node = far_end(resistor_on(if_pair["p"][0].nodes[2]), if_pair["p"][0].nodes[2])
    tails = [i for i in npn if i.nodes[0] == tail_node]
    bias_net = tails[0].nodes[1] if tails else None
    if not tails or any(i.nodes[1] != bias_net for i in tails) or bias_net not in ports:
        sys.exit(f"core: the tail units on {tail_node} need one bias port on their bases")
    strings = {"p": [], "n": []}
    for first in [i for i in resistors if "vcc" in i.nodes[:2]]:
        chain, node = [first], far_end(first, "vcc")
        while node not in ("mix_p", "mix_n"):
            following = [i for i in resistors if node in i.nodes[:2] and i is not chain[-1]]
            if len(following) != 1:
                sys.exit(f"core: the load string through {node} does not continue to one resistor")
            chain.append(following[0])
            node = far_end(following[0], node)
        strings[node[-1]].append(chain)
    if len(strings["p"]) != len(strings["n"]) or len({len(chain) for chain in strings["p"] + strings["n"]}) != 1:
        sys.exit("core: the loads need equal strings on mix_p and mix_n")

    drawing = Drawing("gilbert_core")
    unit = npn_unit()
    load = passive(strings["p"][0][0])
    if_count = 2 * len(if_pair["p"]) + 2
    tail_count = len(tails) + 2
    quad_count = 4 * per_device + 2
    width = max(if_count, tail_count, quad_count) * PITCH
    end_x = width / 2 + 1.5
    grounds = []
    side_width = carrying_width(2, "core_side")
    supply_width = carrying_width(2, "core_supply")
    tail_width = carrying_width(2, "core_tail")

    # Plan the rows and channels from vcc down
    vcc_y = 0.0
    load_step = snap((load.y1 - load.y0) + 0.6)
    load_top = vcc_y - supply_width / 2 - CHANNEL_MARGIN
    chain_length = len(strings["p"][0])
    mix = channel(load_top - chain_length * load_step - CHANNEL_MARGIN + WIRE / 2,
                  [("gnd_mix_top", WIRE), ("mix_p", side_width), ("mix_n", side_width), ("gnd_mix_bottom", WIRE)])
    quad_y = mix["gnd_mix_bottom"] - CHANNEL_MARGIN - UNIT_TOP
    lo = channel(quad_y + UNIT_BOTTOM - CHANNEL_MARGIN + WIRE / 2,
                 [("gnd_lo_top", WIRE), ("lo_p", WIRE), ("lo_n", WIRE), ("gnd_lo_bottom", WIRE)])
    pair = channel(lo["gnd_lo_bottom"] - TRACK - CHANNEL_MARGIN + WIRE / 2,
                   [("gnd_pair_top", WIRE), ("pair_p", side_width), ("pair_n", side_width), ("gnd_pair_bottom", WIRE)])
    if_y = pair["gnd_pair_bottom"] - CHANNEL_MARGIN - UNIT_TOP
    inputs = channel(if_y + UNIT_BOTTOM - CHANNEL_MARGIN + WIRE / 2,
                     [("gnd_if_top", WIRE), ("if_p", WIRE), ("if_n", WIRE), ("gnd_if_bottom", WIRE)])
    degeneration_top = inputs["gnd_if_bottom"] - CHANNEL_MARGIN - HEAD_ROOM
    degeneration = passive(resistor_on(if_pair["p"][0].nodes[2]))
    tail_track = snap(degeneration_top - (degeneration.y1 - degeneration.y0) - CHANNEL_MARGIN - (tail_width - WIRE) / 2)
    tail_y = tail_track - (tail_width - WIRE) / 2 - CHANNEL_MARGIN - UNIT_TOP
    bias = channel(tail_y + UNIT_BOTTOM - CHANNEL_MARGIN + WIRE / 2, [("gnd_bias", WIRE), (bias_net, WIRE)])
    tail_resistor = passive(resistor_on(tails[0].nodes[2]))
    tail_resistor_top = bias[bias_net] - CHANNEL_MARGIN - HEAD_ROOM
    ground_y = snap(tail_resistor_top - (tail_resistor.y1 - tail_resistor.y0) - CHANNEL_MARGIN + WIRE / 2 - RAIL_WIDTH / 2)

    def track(y, half_width, name, current=None):
        if name.startswith("gnd"):
            drawing.wire(2, -end_x, y, end_x, y)
            grounds.append(y)
        else:
            drawing.wire(2, -half_width, y, half_width, y, current=current)

    # Loads: strings interleaved p n, stacked from vcc down to the mix tracks
    # Loads sit on whole pitches and quad units on half pitches, so their stubs never meet in the mix channel
    order = [("p", "n")[k % 2] for k in range(2 * len(strings["p"]))]
    count = len(strings["p"])
    load_x = [snap(-(count - k) * PITCH) for k in range(count)] + [snap((k + 1) * PITCH) for k in range(count)]
    drawing.wire(2, load_x[0] - PITCH / 2, vcc_y, load_x[-1] + PITCH / 2, vcc_y, current="core_supply")
    taken = {"p": 0, "n": 0}
    for x, side in zip(load_x, order):
        chain = strings[side][taken[side]]
        taken[side] += 1
        previous = None
        for j, resistor in enumerate(chain):
            heads = place_resistor(drawing, passive(resistor), x, load_top - j * load_step)
            if previous is None:
                drawing.wire(1, x, heads[-1][1], x, vcc_y, current="load_string")
                drawing.via(x, vcc_y, 1, 2, rows=rows_in(supply_width), current="load_string")
            else:
                drawing.wire(1, x, previous[1], x, heads[-1][1], current="load_string")
            previous = heads[0]
        drawing.wire(1, x, previous[1], x, mix["mix_n"] - WIRE / 2, current="load_string")
        drawing.via(x, mix[f"mix_{side}"], 1, 2, rows=rows_in(side_width), current="load_string")
    for name, y in mix.items():
        track(y, quad_count * PITCH / 2, name, current="core_side")

    # Quad: a b b a | d c c d with a dummy at each end, each half's emitters on one strap
    left = []
    for k in range(per_device // 2):
        left += ["a", "b", "b", "a"]
    roles = ["dummy"] + mirrored(left, {"a": "d", "b": "c"}) + ["dummy"]
    row = Row(drawing, unit, quad_y, quad_count)
    taken = {role: 0 for role in quad}
    for k, role in enumerate(roles):
        if role == "dummy":
            row.dummy(k, lo["gnd_lo_top"])
            continue
        device = quad[role][taken[role]]
        taken[role] += 1
        row.collector(k, mix[device.nodes[0]], reach_y=mix["mix_p"], current="quad_unit")
        row.base(k, lo[device.nodes[1]], reach_y=lo["lo_n"])
    for name, y in lo.items():
        track(y, quad_count * PITCH / 2, name)
    ground_taps(drawing, lo["gnd_lo_top"], [x + PITCH / 2 for x in row.x[:-1]])
    half = 2 * per_device
    for side, units in (("p", range(1, 1 + half)), ("n", range(1 + half, 1 + 2 * half))):
        x0, x1 = row.x[units[0]], row.x[units[-1]]
        drawing.wire(2, x0, quad_y, x1, quad_y, current="core_side")
        middle = snap((x0 + x1) / 2)
        drawing.via(middle, quad_y, 2, 3, rows=rows_in(side_width), current="core_side")
        drawing.wire(3, middle, quad_y, middle, pair["pair_n"] - WIRE / 2, current="core_side")
        drawing.via(middle, pair[f"pair_{side}"], 2, 3, rows=rows_in(side_width), current="core_side")

    # IF pair: p n n p ... mirrored, a dummy at each end, each unit over its own degeneration resistor
    sides = ["dummy"] + mirrored(interleaved(len(if_pair["p"])), {"p": "n", "n": "p"}) + ["dummy"]
    row = Row(drawing, unit, if_y, if_count)
    taken = {"p": 0, "n": 0}
    bottoms = []
    for k, side in enumerate(sides):
        if side == "dummy":
            row.dummy(k, inputs["gnd_if_top"])
            continue
        device = if_pair[side][taken[side]]
        taken[side] += 1
        row.collector(k, pair[f"pair_{side}"], reach_y=pair["pair_p"], current="if_unit")
        row.base(k, inputs[f"if_{side}"], reach_y=inputs["if_n"])
        ex, ey = row.emitter(k, current="if_unit")
        resistor = passive(resistor_on(device.nodes[2]))
        heads = place_resistor(drawing, resistor, ex, degeneration_top)
        landing = emitter_head(drawing, heads[-1], resistor, current="if_unit")
        drawing.wire(3, ex, ey, ex, landing[1], width=EMITTER_STRAP, current="if_unit")
        bottoms.append(heads[0])
    for name, y in pair.items():
        track(y, if_count * PITCH / 2, name, current="core_side")
    for name, y in inputs.items():
        track(y, if_count * PITCH / 2, name)
    ground_taps(drawing, inputs["gnd_if_top"], [x + PITCH / 2 for x in row.x[:-1]])
    for head in bottoms:
        drawing.wire(1, head[0], head[1], head[0], tail_track, current="if_unit")
        drawing.via(head[0], tail_track, 1, 2, rows=rows_in(tail_width), current="if_unit")
    track(tail_track, max(if_count, tail_count) * PITCH / 2, "tail", current="core_tail")

    # Tail: one row with end dummies, each unit over its own emitter resistor
    row = Row(drawing, unit, tail_y, tail_count)
    bottoms = []
    for k in range(tail_count):
        if k in (0, tail_count - 1):
            row.dummy(k, bias["gnd_bias"])
            continue
        device = tails[k - 1]
        row.collector(k, tail_track, current="tail_unit")
        row.base(k, bias[bias_net])
        ex, ey = row.emitter(k, current="tail_unit")
        resistor = passive(resistor_on(device.nodes[2]))
        heads = place_resistor(drawing, resistor, ex, tail_resistor_top)
        landing = emitter_head(drawing, heads[-1], resistor, current="tail_unit")
        drawing.wire(3, ex, ey, ex, landing[1], width=EMITTER_STRAP, current="tail_unit")
        bottoms.append(heads[0])
    for name, y in bias.items():
        track(y, tail_count * PITCH / 2, name)
    ground_taps(drawing, bias["gnd_bias"], [x + PITCH / 2 for x in row.x[:-1]])

    # Tail ground rail: Metal1 to Metal3 stacked, fed from its centre, each resistor strapped straight in on Metal1
    for head in bottoms:
        drawing.wire(1, head[0], head[1], head[0], ground_y, current="tail_unit")
    rail_end = end_x + WIRE / 2 - RAIL_WIDTH / 2
    for metal in RAIL_METALS:
        drawing.wire(metal, -rail_end, ground_y, rail_end, ground_y, width=RAIL_WIDTH, current="core_tail")
    stitches = sorted(set(row.x) | {snap(x + PITCH / 2) for x in row.x[:-1]})
    for x in stitches:
        drawing.via(x, ground_y, 1, 3, columns=3, rows=rows_in(RAIL_WIDTH))
    ground_taps(drawing, ground_y - RAIL_WIDTH / 2 + 0.8, [x + PITCH / 4 for x in row.x[:-1]])
    drop = rail_drop([(row.x[k], FAST_HOT_MA["tail_unit"]) for k in range(1, tail_count - 1)], 0.0, RAIL_WIDTH,
                     RAIL_METALS, "tail ground rail")
    if drop[0] > RAIL_DROP_LIMIT_MV:
        sys.exit(f"core: the tail ground rail drops {drop[0]:.3f} mV, over {RAIL_DROP_LIMIT_MV} mV")

    # Tie every ground track at both ends
    for x in (-end_x, end_x):
        drawing.wire(3, x, ground_y, x, max(grounds))
        for y in grounds:
            drawing.via(x, y, 2, 3)

    # Label the ports, p nets at the left end and n nets at the right end
    quad_half = quad_count * PITCH / 2 - 0.5
    if_half = if_count * PITCH / 2 - 0.5
    drawing.port("vcc", 2, load_x[0], vcc_y)
    drawing.port("gnd", 2, 0.0, ground_y)
    drawing.port("mix_p", 2, -quad_half, mix["mix_p"])
    drawing.port("mix_n", 2, quad_half, mix["mix_n"])
    drawing.port("lo_p", 2, -quad_half, lo["lo_p"])
    drawing.port("lo_n", 2, quad_half, lo["lo_n"])
    drawing.port("if_p", 2, -if_half, inputs["if_p"])
    drawing.port("if_n", 2, if_half, inputs["if_n"])
    drawing.port(bias_net, 2, -(tail_count * PITCH / 2 - 0.5), bias[bias_net])
    drawing.write()


if __name__ == "__main__":
    main()
