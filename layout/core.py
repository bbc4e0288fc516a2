#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core.py    drawn core: polyphase filter and input pairs
# ---------------------------------------------------------------------------
# Run from the project root with $PYTHON_EXE and KLAYOUT_PATH set to the
# kit's klayout folder. Sizes and nets come from spice/hq_core.sp.
import math
import os
import re
import sys
from pathlib import Path

KLAYOUT = Path(os.environ["KLAYOUT_PATH"])
sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

SCHEMATIC = Path("spice/hq_core.sp")
OUTPUT    = Path("build/gds/hq_core.gds")
KIT_CELLS = KLAYOUT.parents[1] / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------
LAYERS = {"Activ": 1, "Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29,
          "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
          "TopVia1": 125, "TopMetal1": 126}
STACK  = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS   = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
          ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}
LABEL  = 25

# ---------------------------------------------------------------------------
# Floor plan, um
# ---------------------------------------------------------------------------
# Filter rings nest around the centre; each input-pair group is a row of
# columns (HBT, ballast above it) in one quadrant, mirrored about both axes.
PAD           = 1.0     # node via stack, Metal1 to Metal5
TOP_PAD       = 1.64    # TopMetal1 landing, the layer's minimum width
ELEMENT_GAP   = 0.65    # element to node pad along a ring side
RING_GAP      = 1.3     # between neighbouring rings
JOIN_WIDTH    = 0.8     # input joins inside the first ring
TAP_WIDTH     = 0.6
PITCH         = 7.2     # HBT columns; rings 0.5 um apart in pSD
CENTRE_GAP    = 3.0     # half the gap between left and right groups
GROUP_LIFT    = 1.2     # filter edge to base bus
BASE_BUS      = 0.8
TAIL_BUS      = 0.6
TAIL_PITCH    = 1.6
COLLECTOR_BUS = 0.8
COLLECTOR_GAP = 2.0     # keeps the beams' collectors apart
TRACK         = 0.6     # tail tracks round the core
TRACK_PITCH   = 2.0
JUMP_PITCH    = 1.0     # tail jumpers in the centre gap
VIA           = 0.19
VIA_PITCH     = 0.41

# npn13G2 cell from the kit, centred on its emitter
NPN_BASE_Y      = -1.14
NPN_COLLECTOR_Y = 1.13
NPN_RING        = (2.65, 3.15, -3.13, 3.58)   # inner and outer x, bottom and top y of the substrate ring
NPN_TRANS_TOP   = 2.88


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------
def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)\w*", text)
    return float(match[1]) * scale.get(match[2].lower(), 1)


def read_schematic(path):
    lines, joined = path.read_text().splitlines(), []
    for line in lines:
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    ports, elements, inside = [], [], False
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "hq_core":
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            plain = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            elements.append({"name": words[0], "nodes": plain[:-1], "model": plain[-1].lower(), "values": values})
    return ports, elements


class Core:
    """The filter chains, ring order and input-pair groups, as the schematic wires them."""

    def __init__(self, path):
        self.ports, elements = read_schematic(path)
        self.hbts = [e for e in elements if e["model"] == "npn13g2"]
        emitters = {hbt["nodes"][2]: hbt for hbt in self.hbts}
        resistors = [e for e in elements if e["model"] == "rppd"]
        self.ballast = {}
        for resistor in resistors:
            ends = [node for node in resistor["nodes"][:2] if node in emitters]
            if ends:
                hbt = emitters[ends[0]]
                tail = next(node for node in resistor["nodes"][:2] if node != ends[0])
                self.ballast[hbt["name"]] = (resistor, tail)
        self.filter_resistors = [r for r in resistors if not any(r is b for b, _ in self.ballast.values())]
        self.capacitors = [e for e in elements if e["model"] == "cap_cmim"]

        # phase chains, input first
        self.taps = [port for port in self.ports if any(h["nodes"][1] == port for h in self.hbts)]
        self.chains = {}
        for tap in self.taps:
            chain, used = [tap], set()
            while len(chain) == 1 or chain[-1] not in self.ports:
                step = [r for r in self.filter_resistors if chain[-1] in r["nodes"][:2] and r["name"] not in used]
                used.add(step[0]["name"])
                chain.append(next(n for n in step[0]["nodes"][:2] if n != chain[-1]))
            self.chains[tap] = chain[::-1]
        self.stages = len(self.chains[self.taps[0]]) - 1

        # clockwise ring order: the next phase takes its last capacitor from this chain
        order = [self.taps[0]]
        while len(order) < len(self.taps):
            previous = self.chains[order[-1]][-2]
            order.append(next(tap for tap in self.taps if tap not in order
                               and self.capacitor(self.chains[tap][-1], previous)))
        self.order = order

    def chain(self, phase, stage):
        return self.chains[self.order[phase % 4]][stage]

    def capacitor(self, a, b):
        return next((c for c in self.capacitors if set(c["nodes"][:2]) == {a, b}), None)

    def resistor(self, a, b):
        return next(r for r in self.filter_resistors if set(r["nodes"][:2]) == {a, b})

    def group(self, tap):
        """The HBTs on one tap in common-centroid order, with their beam letter."""
        hbts = sorted((h for h in self.hbts if h["nodes"][1] == tap), key=lambda h: h["name"])
        collectors = sorted({h["nodes"][0] for h in hbts}, key=self.ports.index)
        beams = {collector: "AB"[index] for index, collector in enumerate(collectors)}
        count = len(hbts) // 2
        half = ["A" if index % 4 in (0, 3) else "B" for index in range(count)]
        pending = {letter: [h for h in hbts if beams[h["nodes"][0]] == letter] for letter in "AB"}
        return [(letter, pending[letter].pop(0)) for letter in half + half[::-1]], beams


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
class Sheet:
    """The top cell, with shapes given in um through a current transformation."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.read(str(KIT_CELLS))
        self.top = self.layout.create_cell("hq_core")
        self.npn = self.layout.cell("npn13G2")
        self.frame = db.DCplxTrans()

    def layer(self, name, datatype=0):
        return self.layout.layer(LAYERS[name], datatype)

    def box(self, name, x0, y0, x1, y1):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layer(name)).insert(self.frame * box)

    def line(self, name, points, width):
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            half = width / 2
            self.box(name, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def label(self, name, text, x, y):
        self.top.shapes(self.layer(name, LABEL)).insert(self.frame * db.DText(text, db.DTrans(db.DVector(x, y))))

    def place(self, cell, x, y, rotation=0):
        self.top.insert(db.DCellInstArray(cell.cell_index(), self.frame * db.DCplxTrans(1, rotation, False, x, y)))

    def pcell(self, name, values):
        return self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in values.items()})

    def vias(self, lower, upper, x, y, columns=2, rows=2):
        for column in range(columns):
            for row in range(rows):
                cx = x + (column - (columns - 1) / 2) * VIA_PITCH
                cy = y + (row - (rows - 1) / 2) * VIA_PITCH
                self.box(VIAS[lower, upper], cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2)

    def stack(self, x, y, lower, upper, size=PAD, columns=2, rows=2):
        names = STACK[STACK.index(lower):STACK.index(upper) + 1]
        for name in names:
            self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for pair in zip(names, names[1:]):
            self.vias(*pair, x, y, columns, rows)

    def top_landing(self, x, y):
        self.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.box("TopMetal1", x - TOP_PAD / 2, y - TOP_PAD / 2, x + TOP_PAD / 2, y + TOP_PAD / 2)

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.add_cell(self.top.cell_index())
        self.layout.write(str(path), options)


def snap(point):
    return db.DPoint(round(point.x, 3), round(point.y, 3))


def micron(element, key):
    return number(element["values"][key]) * 1e6


# ---------------------------------------------------------------------------
# Filter stage
# ---------------------------------------------------------------------------
# Ring n holds stage n. The last ring has its outputs at the corners, where
# the taps leave, and the rings alternate inward. One side of a ring runs
# corner node, element, mid node, element, corner node; side k is the top
# side turned clockwise by k quarter turns, so all four phases are alike.

def ring_row(core, stage, side):
    """The left and right elements of one side, and its corner, mid and corner nodes."""
    # A ring with its outputs at the corners lies one phase back from the ring
    # outside it, so that the two share their corner nodes.
    shift = (core.stages - stage) // 2
    chain = lambda phase, step: core.chain(phase + side - shift, step)  # noqa: E731
    if (core.stages - stage) % 2 == 0:
        elements = (core.resistor(chain(0, stage), chain(0, stage - 1)), core.capacitor(chain(1, stage), chain(0, stage - 1)))
        nodes = (chain(0, stage), chain(0, stage - 1), chain(1, stage))
    else:
        elements = (core.capacitor(chain(0, stage), chain(-1, stage - 1)), core.resistor(chain(0, stage), chain(0, stage - 1)))
        nodes = (chain(-1, stage - 1), chain(0, stage), chain(0, stage - 1))
    return elements, nodes


def element_size(element):
    """Length along the side and width across it, um."""
    if element["model"] == "rppd":
        return micron(element, "l") + 1.22, micron(element, "w") + 0.4
    return micron(element, "w") + 1.2, micron(element, "l") + 1.2


def ring_radii(core):
    radii, reach = {}, 0.0
    for stage in range(1, core.stages + 1):
        sizes = [element_size(element) for element in ring_row(core, stage, 0)[0]]
        half = max(size[1] for size in sizes) / 2
        radius = max(size[0] for size in sizes) + 2 * (TOP_PAD / 2 + ELEMENT_GAP)
        radius = max(radius, half + 2 * JOIN_WIDTH + RING_GAP if stage == 1 else reach + half + RING_GAP)
        radii[stage], reach = radius, radius + half
    return radii


def draw_resistor(sheet, resistor, x, y):
    """An rppd along the side, centred at (x, y); returns the x of its terminal strips."""
    width, length = micron(resistor, "w"), micron(resistor, "l")
    cell = sheet.pcell("rppd", {"w": resistor["values"]["w"], "l": resistor["values"]["l"], "b": resistor["values"].get("b", "0")})
    sheet.place(cell, x + length / 2, y - width / 2, rotation=90)
    return x - length / 2 - 0.28, x + length / 2 + 0.28


def draw_capacitor(sheet, capacitor, x, y):
    """A cmim centred at (x, y); returns the x of its Metal5 plate edges and its TopMetal1 height."""
    width, length = micron(capacitor, "w"), micron(capacitor, "l")
    cell = sheet.pcell("cmim", {"w": capacitor["values"]["w"], "l": capacitor["values"]["l"]})
    sheet.place(cell, x - width / 2, y - length / 2)
    return x - width / 2 - 0.6, x + width / 2 + 0.6, cell.dbbox_per_layer(sheet.layer("TopMetal1")).height()


def filter_stage(sheet, core, stage, radius, nodes):
    for side in range(4):
        sheet.frame = db.DCplxTrans(1, -90 * side, False, 0, 0)
        elements, names = ring_row(core, stage, side)
        xs = (-radius, 0.0, radius)
        for name, x in zip(names, xs):
            point = snap(sheet.frame * db.DPoint(x, radius))
            node = nodes.setdefault(name, {"points": [], "top": set()})
            if all(point.distance(other) > 0.01 for other in node["points"]):
                node["points"].append(point)
        for slot, element in enumerate(elements):
            centre = (xs[slot] + xs[slot + 1]) / 2
            ends = ((names[slot], xs[slot]), (names[slot + 1], xs[slot + 1]))
            if element["model"] == "rppd":
                strips = draw_resistor(sheet, element, centre, radius)
                for (name, x), strip in zip(ends, strips):
                    sheet.line("Metal1", [(x, radius), (strip, radius)], 0.5)
                continue
            plates = draw_capacitor(sheet, element, centre, radius)
            for (name, x), plate in zip(ends, plates[:2]):
                if name == element["nodes"][0]:
                    sheet.line("TopMetal1", [(x, radius), (centre, radius)], min(TOP_PAD, plates[2]))
                    nodes[name]["top"].add(snap(sheet.frame * db.DPoint(x, radius)).to_s())
                else:
                    sheet.line("Metal5", [(x, radius), (plate, radius)], PAD)
    sheet.frame = db.DCplxTrans()


def filter_nodes(sheet, core, nodes):
    """Via stacks at every node, TopMetal1 landings where a top plate arrives, links between rings."""
    inputs = {core.chain(phase, 0) for phase in range(4)}
    for name, node in nodes.items():
        for point in node["points"]:
            sheet.stack(point.x, point.y, "Metal1", "Metal5")
            if point.to_s() in node["top"]:
                sheet.top_landing(point.x, point.y)
        for first, second in zip(node["points"], node["points"][1:] if name not in inputs else []):
            bend = (first.x, second.y) if abs(first.x) < abs(second.x) else (second.x, first.y)
            sheet.line("Metal4", [(first.x, first.y), bend, (second.x, second.y)], PAD)


def input_joins(sheet, core, radius, nodes):
    """The filter inputs meet inside the first ring, on Metal3 under their own plates."""
    half = max(element_size(element)[1] for element in ring_row(core, 1, 0)[0]) / 2
    inset = radius - half - 0.6 - JOIN_WIDTH / 2
    for name in dict.fromkeys(core.chain(phase, 0) for phase in range(4)):
        first, second = nodes[name]["points"][:2]
        if math.isclose(first.x, second.x):
            x = math.copysign(inset, first.x)
            path = [(first.x, first.y), (x, first.y), (x, second.y), (second.x, second.y)]
        elif math.isclose(first.y, second.y):
            y = math.copysign(inset, first.y)
            path = [(first.x, first.y), (first.x, y), (second.x, y), (second.x, second.y)]
        else:
            inward = [(math.copysign(inset, p.x) if abs(p.x) > abs(p.y) else 0.0,
                       math.copysign(inset, p.y) if abs(p.y) > abs(p.x) else 0.0) for p in (first, second)]
            bend = (inward[0][0] or inward[1][0], inward[0][1] or inward[1][1])
            path = [(first.x, first.y), inward[0], bend, inward[1], (second.x, second.y)]
        sheet.line("Metal3", path, JOIN_WIDTH)
        middle = path[len(path) // 2 - 1], path[len(path) // 2]
        sheet.label("Metal3", name, (middle[0][0] + middle[1][0]) / 2, (middle[0][1] + middle[1][1]) / 2)


# ---------------------------------------------------------------------------
# Taps
# ---------------------------------------------------------------------------
# Quadrants run clockwise from top left in the filter's ring order. Each
# input-pair group and its tap are drawn in the top-left frame and mirrored
# into the others, so the four taps and their base buses are alike.
QUADRANTS = [db.DCplxTrans(1, 0, False, 0, 0), db.DCplxTrans(1, 180, True, 0, 0),
             db.DCplxTrans(1, 180, False, 0, 0), db.DCplxTrans(1, 0, True, 0, 0)]


def group_middle(core):
    return CENTRE_GAP + len(core.group(core.taps[0])[0]) * PITCH / 2


def tap_route(sheet, core, quadrant, corner, rows):
    """Outer filter corner to the middle of the base bus, on Metal3."""
    sheet.frame = QUADRANTS[quadrant]
    x = -group_middle(core)
    sheet.line("Metal3", [(-corner, corner), (x, corner), (x, rows["base"])], TAP_WIDTH)
    sheet.label("Metal3", core.order[quadrant], x, (corner + rows["base"]) / 2)
    sheet.frame = db.DCplxTrans()


# ---------------------------------------------------------------------------
# Input pairs
# ---------------------------------------------------------------------------
# A column is one Nx1 HBT with its ballast above it. Inward from the device
# lies the base bus; outward the ballast, the two tail buses and the two
# collector buses. Beam A and B columns alternate ABBA about the group's
# middle, so both beams load the tap alike.

def pair_rows(core, radii):
    ring = core.stages
    reach = radii[ring] + max(element_size(element)[1] for element in ring_row(core, ring, 0)[0]) / 2
    ballast = max(micron(resistor, "w") for resistor, _ in core.ballast.values())
    rows = {"base": reach + GROUP_LIFT + BASE_BUS / 2}
    rows["device"] = rows["base"] + BASE_BUS / 2 + 0.3 + 3.33
    rows["ballast"] = rows["device"] + NPN_TRANS_TOP + 1.55
    rows["tail A"] = rows["ballast"] + ballast + 1.1 + TAIL_BUS / 2
    rows["tail B"] = rows["tail A"] + TAIL_PITCH
    rows["collector A"] = rows["tail B"] + TAIL_BUS / 2 + 0.6 + COLLECTOR_BUS / 2
    rows["collector B"] = rows["collector A"] + COLLECTOR_BUS + COLLECTOR_GAP
    rows["edge"] = rows["collector B"] + COLLECTOR_BUS / 2
    return rows


def substrate_ties(sheet, x, y):
    """Contacts down both sides of the HBT's substrate ring."""
    for side in (-1, 1):
        centre = x + side * (NPN_RING[0] + NPN_RING[1]) / 2
        sheet.box("Metal1", centre - 0.13, y + NPN_RING[2] + 0.18, centre + 0.13, y + NPN_RING[3] - 0.18)
        contact = NPN_RING[2] + 0.28
        while contact + 0.16 < NPN_RING[3] - 0.23:
            sheet.box("Cont", centre - 0.08, y + contact, centre + 0.08, y + contact + 0.16)
            contact += 0.36


def pair_column(sheet, hbt, ballast, letter, x, rows):
    y, bottom = rows["device"], rows["ballast"]
    width, length = micron(ballast, "w"), micron(ballast, "l")
    sheet.place(sheet.npn, x, y)
    substrate_ties(sheet, x, y)

    # base to the bus
    for dx in (-0.205, 0.205):
        sheet.box("Via1", x + dx - VIA / 2, y + NPN_BASE_Y - VIA / 2, x + dx + VIA / 2, y + NPN_BASE_Y + VIA / 2)
    sheet.box("Metal2", x - 0.4, rows["base"] - 0.35, x + 0.4, y - 1.01)
    sheet.vias("Metal2", "Metal3", x, rows["base"])

    # emitter through the ballast
    cell = sheet.pcell("rppd", {"w": ballast["values"]["w"], "l": ballast["values"]["l"], "b": ballast["values"].get("b", "0")})
    sheet.place(cell, x - 0.28, bottom, rotation=90)
    far = x - length - 0.56
    sheet.box("Metal2", x - 0.2, y + 0.3, x + 0.2, bottom + width - 0.1)
    step = bottom + 0.3
    while step < bottom + width - 0.29:
        for strip in (x, far):
            sheet.box("Via1", strip - VIA / 2, step - VIA / 2, strip + VIA / 2, step + VIA / 2)
        step += 0.5

    # ballast to its tail bus
    if letter == "A":
        sheet.box("Metal2", far - 0.2, bottom + 0.1, far + 0.2, rows["tail A"] + TAIL_BUS / 2)
    else:
        jump = rows["tail A"] - 0.75
        sheet.box("Metal2", far - 0.2, bottom + 0.1, far + 0.2, jump + 0.145)
        sheet.box("Metal3", far - 0.2, jump - 0.145, far + 0.2, rows["tail B"] + 0.145)
        sheet.vias("Metal2", "Metal3", far, jump, 1, 1)
        sheet.vias("Metal2", "Metal3", far, rows["tail B"], 1, 1)

    # collector to its bus
    bus = rows["collector " + letter]
    sheet.box("Via1", x + 0.6, y + NPN_COLLECTOR_Y - VIA / 2, x + 0.79, y + NPN_COLLECTOR_Y + VIA / 2)
    sheet.box("Metal2", x + 0.45, y + 1.03, x + 0.9, y + 1.45)
    sheet.vias("Metal2", "Metal3", x + 0.675, y + 1.3, 1, 1)
    sheet.box("Metal3", x + 0.45, y + 1.03, x + 0.9, bus + 0.35)
    sheet.vias("Metal3", "Metal4", x + 0.675, bus, 1, 2)


def input_pair(sheet, core, quadrant, rows):
    sheet.frame = QUADRANTS[quadrant]
    tap = core.order[quadrant]
    columns, beams = core.group(tap)
    xs = [-(CENTRE_GAP + PITCH / 2 + index * PITCH) for index in range(len(columns))]
    for (letter, hbt), x in zip(columns, xs):
        pair_column(sheet, hbt, core.ballast[hbt["name"]][0], letter, x, rows)

    # neighbouring substrate ties joined on Metal1
    reach = NPN_RING[1] - 0.12
    for outward, inward in zip(xs[1:], xs):
        sheet.box("Metal1", outward + reach, rows["device"] + 2.2, inward - reach, rows["device"] + 2.7)

    # buses; the tails run out to the tracks round the core
    inner, outer = xs[0] + 0.6, xs[-1] - 0.6
    sheet.line("Metal3", [(outer, rows["base"]), (inner, rows["base"])], BASE_BUS)
    tails = {letter: next(core.ballast[hbt["name"]][1] for beam, hbt in columns if beam == letter) for letter in "AB"}
    for number, letter in enumerate("AB"):
        if quadrant < 2:
            ends = (-(CENTRE_GAP + len(columns) * PITCH + TRACK_PITCH * (number + 1)) - 0.3, inner)
        else:
            ends = (outer, -(CENTRE_GAP - JUMP_PITCH * (number + 1)) + 0.3)
        sheet.line("Metal2", [(ends[0], rows["tail " + letter]), (ends[1], rows["tail " + letter])], TAIL_BUS)
        sheet.label("Metal2", tails[letter], xs[0], rows["tail " + letter])
        collector = next(name for name, beam in beams.items() if beam == letter)
        sheet.line("Metal4", [(outer, rows["collector " + letter]), (inner, rows["collector " + letter])], COLLECTOR_BUS)
        sheet.label("Metal4", collector, xs[0], rows["collector " + letter])
    sheet.label("Metal1", core.ports[-1], xs[0] + (NPN_RING[0] + NPN_RING[1]) / 2, rows["device"])
    sheet.frame = db.DCplxTrans()
    return tails


# ---------------------------------------------------------------------------
# Tails
# ---------------------------------------------------------------------------
# Each pair's two sides sit in opposite quadrants. The top groups' tails run
# down the core's sides and along its bottom edge to the bottom groups,
# vertical on Metal3 and horizontal on Metal2.

def tail_tracks(sheet, core, rows, tails):
    if tails[0] != tails[2] or tails[1] != tails[3]:
        raise SystemExit("core.py: opposite quadrants do not share their tails")
    outer = CENTRE_GAP + len(core.group(core.taps[0])[0]) * PITCH
    for side, quadrant in ((-1, 0), (1, 1)):
        for number, letter in enumerate("AB"):
            track = -(rows["edge"] + 1.0 + TRACK / 2 + TRACK_PITCH * (number + 2 * quadrant))
            x = side * (outer + TRACK_PITCH * (number + 1))
            jump = -side * (CENTRE_GAP - JUMP_PITCH * (number + 1))
            level = rows["tail " + letter]
            sheet.line("Metal3", [(x, level), (x, track)], TRACK)
            sheet.line("Metal2", [(x, track), (jump, track)], TRACK)
            sheet.line("Metal3", [(jump, track), (jump, -level)], TRACK)
            for point in ((x, level), (x, track), (jump, track), (jump, -level)):
                sheet.vias("Metal2", "Metal3", *point, 1, 1)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    core = Core(SCHEMATIC)
    sheet = Sheet()
    radii = ring_radii(core)
    nodes = {}
    for stage, radius in radii.items():
        filter_stage(sheet, core, stage, radius, nodes)
    filter_nodes(sheet, core, nodes)
    input_joins(sheet, core, radii[1], nodes)
    rows = pair_rows(core, radii)
    tails = []
    for quadrant in range(4):
        tap_route(sheet, core, quadrant, radii[core.stages], rows)
        tails.append(input_pair(sheet, core, quadrant, rows))
    tail_tracks(sheet, core, rows, tails)
    sheet.write(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
