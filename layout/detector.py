#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# detector.py    Layout of the in-phase skew detector
# ------------------------------------------------------------------------------
import os
import shutil
import sys
import tempfile
from collections import defaultdict

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
sys.path[:0] = [f"{KIT}/libs.tech/klayout/python", f"{KIT}/libs.tech/klayout/python/pycell4klayout-api/source/python"]

# The PCell library writes each preprocessed module to one fixed name in the temporary
# folder and deletes it after loading, so two drawings that start together break each
# other. Each drawing loads it from a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="detector-pcells-")
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401
shutil.rmtree(tempfile.tempdir)
tempfile.tempdir = None

# ------------------------------------------------------------------------------
# Device sizes, as in cells/*.spice (um)
# ------------------------------------------------------------------------------
RESISTOR = {                      # model   w      l
    "lvc.pad":                    ("rppd",  0.5,   39.6),
    "lvc.collector":              ("rsil",  0.8,   43.5),
    "strobe.collector":           ("rsil",  0.5,   50.6),
    "gain1.load":                 ("rsil",  0.7,   39.76),
    "gain2.load":                 ("rsil",  0.8,   28.2),
    "strobe.delay":               ("rppd",  0.5,   3.19),
    "strobe.master":              ("rsil",  0.8,   28.2),
    "strobe.slave":               ("rsil",  0.5,   43.7),
    "latch.master":               ("rsil",  0.8,   27.52),
    "latch.slave":                ("rsil",  0.5,   35.8),
    "latch.follower_tail":        ("rppd",  0.6,   25.0),
}
CAPACITOR = {                     # w      l
    "lvc.decoupling":             (45.0,   45.0),
    "strobe.delay":               (4.7,    4.7),
}
TRANSISTOR = {                    # model     w      l      ng
    "lvc.bleed":                  ("nmosHV",  100,   2,     10),
    "lvc.tail":                   ("nmosHV",  120,   2,     12),
    "strobe.follower_tail":       ("nmosHV",  120,   2,     12),
    "gain1.tail":                 ("nmosHV",  200,   2,     20),
    "gain2.tail":                 ("nmosHV",  240,   2,     24),
    "strobe.delay_tail":          ("nmosHV",  30,    2,     3),
    "strobe.phase_tail":          ("nmosHV",  60,    2,     6),
    "strobe.window_tail":         ("nmosHV",  40,    2,     4),
    "strobe.master_tail":         ("nmosHV",  240,   2,     24),
    "strobe.slave_tail":          ("nmosHV",  100,   2,     10),
    "latch.slave_follower":       ("nmosHV",  40,    2,     4),
    "latch.master_tail":          ("nmosHV",  240,   2,     24),
    "latch.slave_tail":           ("nmosHV",  120,   2,     12),
    "cml2cmos.follower":          ("nmosHV",  10,    2,     1),
    "cml2cmos.tail":              ("nmosHV",  50,    2,     5),
    "cml2cmos.fold_source":       ("pmosHV",  24,    0.4,   2),
    "cml2cmos.cascode":           ("pmosHV",  10,    0.4,   2),
    "cml2cmos.fold_bias":         ("pmosHV",  2,     0.4,   1),
    "cml2cmos.fold_sink":         ("nmosHV",  6,     2,     1),
    "cml2cmos.cascode_bias":      ("pmosHV",  1,     0.4,   1),
    "cml2cmos.cascode_sink":      ("nmosHV",  4,     2,     1),
    "cml2cmos.mirror":            ("nmos",    3,     0.13,  2),
    "cml2cmos.clamp_n":           ("nmos",    2,     0.13,  1),
    "cml2cmos.clamp_p":           ("pmos",    4,     0.13,  1),
    "cml2cmos.output_n":          ("nmos",    2,     0.13,  1),
    "cml2cmos.output_p":          ("pmos",    4,     0.13,  1),
    "cml2cmos.hold":              ("nmosHV",  4,     0.45,  1),
    "cml2cmos.hold_sense":        ("nmosHV",  1,     1,     1),
    "cml2cmos.hold_pullup":       ("pmosHV",  0.5,   5,     1),
}

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
    "tgo": (44, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
LABEL = 25                        # text datatype of a net label on a metal
GRID = 0.005
CUT, CUT_SPACE, ENCLOSE = 0.19, 0.22, 0.05
STUB = 0.3                        # signal stub and lane widths
LANE = 0.4
LANE_SPACE = 0.4
MARGIN = 0.8                      # between a row and its channels
APART = 0.8                       # more space between two pairs' lanes


def snap(value):
    return round(value / GRID) * GRID


def fit(span, across=1):
    """How many cuts fit along a metal this wide, in an array this many cuts across."""
    count = max(1, int((span - 2 * ENCLOSE + CUT_SPACE) / (CUT + CUT_SPACE)))
    return count if count <= 3 or across <= 3 else max(3, int((span - 2 * ENCLOSE + 0.29) / (CUT + 0.29)))


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.layers = {name: self.layout.layer(*number) for name, number in LAYER.items()}
        self.top = self.layout.create_cell("detector")
        self.cells = {}
        self.linked = []
        self.problems = []
        self.wires = []           # (layer, box, net) of every vertical wire, checked for clashes
        kit = pya.Layout()
        kit.read(f"{KIT}/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
        self.npn = self.layout.create_cell("npn13G2")
        self.npn.copy_tree(kit.cell("npn13G2"))

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layers[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def label(self, cell, metal, text, x, y):
        cell.shapes(self.layout.layer(LAYER[metal][0], LABEL)).insert(pya.DText(text, snap(x), snap(y)))

    def block(self, name):
        if name not in self.cells:
            self.cells[name] = self.layout.create_cell(name)
            self.top.insert(pya.DCellInstArray(self.cells[name].cell_index(), pya.DTrans()))
        return self.cells[name]

    def place(self, cell, device, x, y, mirror=False, flip=False):
        rotation = {(False, False): pya.DTrans.R0, (True, False): pya.DTrans.M90,
                    (False, True): pya.DTrans.M0, (True, True): pya.DTrans.R180}[mirror, flip]
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(rotation, snap(x), snap(y))))

    def vias(self, cell, x, y, low, high, columns=1, rows=1, pads=True):
        """Cuts from metal low to metal high, centred on (x, y), with landing pads on the inner metals."""
        space = CUT_SPACE if min(columns, rows) <= 3 else 0.29
        width = columns * CUT + (columns - 1) * space
        height = rows * CUT + (rows - 1) * space
        for level in range(low, high):
            for column in range(columns):
                for row in range(rows):
                    left = x - width / 2 + column * (CUT + space)
                    bottom = y - height / 2 + row * (CUT + space)
                    self.box(cell, f"via{level}", left, bottom, left + CUT, bottom + CUT)
        for level in range(low, high + 1):
            if pads or low < level < high:
                half_x, half_y = max(width / 2 + ENCLOSE, 0.2), max(height / 2 + ENCLOSE, 0.2)
                self.box(cell, f"m{level}", x - half_x, y - half_y, x + half_x, y + half_y)

    def wire(self, cell, layer, x, y1, y2, width, net):
        """A vertical wire, remembered so that two nets never share a column."""
        area = pya.DBox(snap(x - width / 2), snap(min(y1, y2)), snap(x + width / 2), snap(max(y1, y2)))
        for other_layer, other, other_net in self.wires:
            if other_layer != layer or not other.enlarged(0.25, 0.25).overlaps(area):
                continue
            if other_net == net and abs(other.center().x - area.center().x) < 1e-6:
                continue
            self.problems.append(f"{net} at x={x:g}, y {area.bottom:g} to {area.top:g} meets {other_net} at x={other.center().x:g}, "
                                 f"y {other.bottom:g} to {other.top:g} on {layer}")
        self.wires.append((layer, area, net))
        self.box(cell, layer, area.left, area.bottom, area.right, area.top)

    # --------------------------------------------------------------------------
    # Devices, each with its pins as (name, x, y, kind, direction)
    # --------------------------------------------------------------------------
    def pcell(self, name, **values):
        key = (name, *sorted(values.items()))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in values.items()})
        return self.cells[key]

    def transistor(self, key, dummy=False, tied=False):
        """A transistor whose gates are joined by a contacted poly bar below, and sources and drains by Metal2 bars;
        tied, it has a substrate tie along its sources' side, joined to the wire of its middle source pin."""
        model, w, l, ng = TRANSISTOR[key]
        name = f"{model}_{w:g}_{l:g}_{ng}".replace(".", "p") + "_dummy" * dummy + "_tied" * tied
        if name in self.cells:
            return self.cells[name]
        cell = self.cells[name] = self.layout.create_cell(name)
        device = self.pcell(model, w=f"{w}u", l=f"{l}u", ng=ng)
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
        finger, pitch = w / ng, l + 0.38
        width = ng * pitch + 0.3
        stripes = [0.15 + k * pitch for k in range(ng + 1)]
        gates = [0.34 + k * pitch + l / 2 for k in range(ng)]

        # gate bar
        self.box(cell, "poly", -1.0, -0.54, width + 1.0, -0.18)
        for x in [-0.75, *gates, width + 0.75]:
            self.box(cell, "cont", x - 0.08, -0.44, x + 0.08, -0.28)
        self.box(cell, "m1", -1.0, -0.5, width + 1.0, -0.22)
        pins = [("G0", -0.75, -0.36, "m1", -1), ("G1", width + 0.75, -0.36, "m1", -1)]

        # sources up, drains down
        if ng == 1:
            for x, name, direction in ((stripes[0], "S1", 1), (stripes[1], "D1", -1)):
                y = finger / 2 + (direction * finger / 4 if finger >= 1.2 else 0)
                self.box(cell, "m1", x - 0.125, y - 0.145, x + 0.125, y + 0.145)
                pins.append((name, x, y, "m1", direction))
        else:
            bar = min(2.0, max(0.3, 0.45 * finger - 0.3))
            levels = {"S": 0.75 * finger, "D": 0.25 * finger}
            for k, x in enumerate(stripes):
                y = levels["SD"[k % 2]]
                self.box(cell, "m1", x - 0.125, y - 0.145, x + 0.125, y + 0.145)
                self.box(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            for name, y in levels.items():
                self.box(cell, "m2", stripes[0] - 0.15, y - bar / 2, stripes[-1] + 0.15, y + bar / 2)
                for n, x in enumerate((stripes[0], width / 2, stripes[-1])):
                    pins.append((f"{name}{n}", x, y, "m2", 1 if name == "S" else -1))

        # a dummy has its gate, sources and drains strapped together
        if dummy:
            self.box(cell, "via1", -0.845, -0.455, -0.655, -0.265)
            self.box(cell, "m2", -0.9, -0.5, -0.6, 0.75 * finger + bar / 2)
            for y in levels.values():
                self.box(cell, "m2", -0.9, y - bar / 2, stripes[0], y + bar / 2)

        # oxide and implant
        if model.endswith("HV"):
            self.box(cell, "tgo", -1.3, -0.9, width + 1.3, finger + 0.7)
        if model.startswith("pmos"):
            self.box(cell, "psd", -1.2, -0.74, width + 1.2, finger + 0.4)
            self.box(cell, "nwell", -1.3, -0.9, width + 1.3, finger + 0.7)
        top = finger + 0.7
        if tied:
            # 1 um of tie, TIE_GAP beyond the thick oxide, and two cuts up to the middle source's Metal2 wire
            bottom = top + TIE_GAP
            strip = self.pcell("ptap1", w=f"{snap(width):g}u", l="1u")
            cell.insert(pya.DCellInstArray(strip.cell_index(), pya.DTrans(pya.DVector(0, snap(bottom)))))
            self.vias(cell, width / 2, bottom + 0.5, 1, 2, 1, 2, pads=False)
            top = bottom + 1.1
        cell.pins, cell.extent = pins, pya.DBox(-1.3, -0.9, width + 1.3, top)
        return cell

    def resistor(self, key):
        """A PCell resistor with Metal1 tabs beyond its heads, wide enough for two by two cuts."""
        model, w, l = RESISTOR[key]
        name = f"{model}_{w:g}_{l:g}".replace(".", "p")
        if name in self.cells:
            return self.cells[name]
        cell = self.cells[name] = self.layout.create_cell(name)
        device = self.pcell(model, w=f"{w}u", l=f"{l}u")
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
        head = 0.07 if model == "rsil" else 0.13
        self.box(cell, "m1", w / 2 - 0.6, -head - 1.2, w / 2 + 0.6, -head)
        self.box(cell, "m1", w / 2 - 0.6, l + head, w / 2 + 0.6, l + head + 1.2)
        cell.pins = [("low", w / 2, -head - 0.75, "m1", -1), ("high", w / 2, l + head + 0.75, "m1", 1)]
        cell.extent = pya.DBox(w / 2 - 0.6, -head - 1.2, w / 2 + 0.6, l + head + 1.2)
        return cell

    def capacitor(self, key):
        """A MIM capacitor whose top plate leaves through a TopMetal1 tab above it."""
        w, l = CAPACITOR[key]
        name = f"cmim_{w:g}_{l:g}".replace(".", "p")
        if name in self.cells:
            return self.cells[name]
        cell = self.cells[name] = self.layout.create_cell(name)
        device = self.pcell("cmim", w=f"{w}u", l=f"{l}u")
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
        middle = w / 2
        self.box(cell, "tm1", middle - 1.0, l - 1.0, middle + 1.0, l + 2.1)
        self.box(cell, "topvia1", middle - 0.21, l + 1.26, middle + 0.21, l + 1.68)
        self.box(cell, "m5", middle - 0.6, l + 1.0, middle + 0.6, l + 1.94)
        self.vias(cell, middle, l + 1.47, 4, 5, pads=False)
        self.vias(cell, middle, -0.3, 4, 5, pads=False)
        cell.pins = [("top", middle, l + 1.47, "m4", 1), ("bottom", middle, -0.3, "m4", -1)]
        cell.extent = pya.DBox(-0.6, -0.6, w + 0.6, l + 2.1)
        return cell

    def tie(self, model="ptap1"):
        """A substrate tie, or a well tie drawn without the kit's buried layer, which would break up NBL.a in a small well."""
        if model not in self.cells:
            cell = self.cells[model] = self.layout.create_cell(model + "_tie")
            if model == "ptap1":
                device = self.pcell(model, w="1u", l="1u")
                cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(-0.5, -0.5))))
            else:
                self.box(cell, "activ", -0.5, -0.5, 0.5, 0.5)
                self.box(cell, "nwell", -1.15, -1.15, 1.15, 1.15)
                self.box(cell, "m1", -0.42, -0.47, 0.42, 0.47)
                for x in (-0.34, 0.0, 0.34):
                    for y in (-0.34, 0.0, 0.34):
                        self.box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            size = 0.6 if model == "ptap1" else 1.15
            cell.pins, cell.extent = [("up", 0, 0, "m1", 1), ("down", 0, 0, "m1", -1)], pya.DBox(-size, -size, size, size)
        return self.cells[model]


# ------------------------------------------------------------------------------
# Rows of devices and channels of horizontal Metal3 lanes
# ------------------------------------------------------------------------------
class Channel:
    """Lanes from the bottom up. A number among them widens the space above the lane before it."""

    def __init__(self, name, *lanes):
        self.name = name
        self.lanes, self.spaces = [], []
        for lane in lanes:
            if isinstance(lane, float):
                self.spaces[-1] += lane
                continue
            self.lanes.append((LANE, [lane]) if isinstance(lane, str) else (lane[0], list(lane[1:])))
            self.spaces.append(LANE_SPACE)
        self.height = sum(width for width, _ in self.lanes) + sum(self.spaces[:-1])
        self.used = defaultdict(list)          # (lane, net): [(left, right)]

    def place(self, y):
        self.y = y
        self.centres = []
        for (width, _), space in zip(self.lanes, self.spaces):
            self.centres.append(y + width / 2)
            y += width + space

    def lane(self, net):
        found = [n for n, (_, nets) in enumerate(self.lanes) if net in nets]
        if len(found) != 1:
            raise ValueError(f"{net} has {len(found)} lanes in the channel {self.name}")
        return found[0]


class Row:
    def __init__(self):
        self.items = []

    def add(self, block, cell, x, nets, mirror=False, flip=False):
        self.items.append((block, cell, x, nets, mirror, flip))

    def npn(self, block, x, c, b, e, up=False, side=1, cuts=1):
        self.items.append((block, "npn", x, {"C": c, "B": b, "E": e, "up": up, "cuts": cuts}, side < 0, False))

    def dummy(self, block, x, tie, side=1):
        self.items.append((block, "npn", x, {"B": tie, "dummy": True}, side < 0, False))


def pin_net(value):
    """A pin's net, stub width and number of cuts."""
    if isinstance(value, str):
        return value, STUB, 1
    if len(value) == 2:
        return (*value, fit(value[1]))
    return value


class Detector(Drawing):
    NPN_EXTENT = pya.DBox(-3.35, -3.33, 3.35, 3.78)

    def build(self, stack):
        """Place rows and channels from the bottom up, then wire every pin to its net's lane."""
        y, elements = 0.0, list(reversed(stack))
        for element in elements:
            if isinstance(element, Channel):
                element.place(y)
                y += element.height
            else:
                element.y = y + MARGIN
                heights = [self.extent(cell, mirror, flip).height() for _, cell, _, _, mirror, flip in element.items]
                y = element.y + max(heights) + MARGIN
        xs = [x + side for element in elements if isinstance(element, Row) for _, cell, x, _, mirror, flip in element.items
              for side in (self.extent(cell, mirror, flip).left, self.extent(cell, mirror, flip).right)]
        self.span = (min(xs) - 3.0, max(xs) + 3.0)
        self.channels = [element for element in elements if isinstance(element, Channel)]
        for index, element in enumerate(elements):
            if isinstance(element, Row):
                below = next(e for e in reversed(elements[:index]) if isinstance(e, Channel))
                above = next(e for e in elements[index + 1:] if isinstance(e, Channel))
                for item in element.items:
                    self.draw_item(element.y, item, below, above)

    def extent(self, cell, mirror, flip):
        box = self.NPN_EXTENT if cell == "npn" else cell.extent
        if mirror:
            box = pya.DBox(-box.right, box.bottom, -box.left, box.top)
        if flip:
            box = pya.DBox(box.left, -box.top, box.right, -box.bottom)
        return box

    def draw_item(self, base, item, below, above):
        block, cell, x, nets, mirror, flip = item
        target = self.block(block)
        origin_y = base - self.extent(cell, mirror, flip).bottom
        if cell == "npn":
            side = -1 if mirror else 1
            self.place(target, self.npn, x, origin_y, mirror)
            if nets.get("dummy"):
                bar = x - 0.45 * side
                self.box(target, "m2", bar - 0.15, origin_y - 1.24, bar + 0.15, origin_y + 1.23)
                self.box(target, "via1", bar - 0.095, origin_y + 1.035, bar + 0.095, origin_y + 1.225)
                pins = [("B", bar, origin_y - 1.14, "m1", -1)]
            else:
                up = 1 if nets["up"] else -1
                shift = 0.45 if nets["cuts"] < 3 else 0
                pins = [("C", x + shift * side, origin_y + 1.13, "m1", 1), ("B", x - 0.45 * side, origin_y - 1.14, "m1", -1),
                        ("E", x + shift * side * up, origin_y, "e", up)]
                wide = max(STUB, nets["cuts"] * 0.41)
                nets = {"C": (nets["C"], wide, nets["cuts"]), "B": nets["B"], "E": (nets["E"], wide, nets["cuts"])}
        else:
            self.place(target, cell, x, origin_y, mirror, flip)
            pins = [(name, x + (-px if mirror else px), origin_y + (-py if flip else py), kind, -direction if flip else direction)
                    for name, px, py, kind, direction in cell.pins]
        for name, px, py, kind, direction in pins:
            if name in nets:
                self.connect(target, *pin_net(nets[name]), px, py, kind, above if direction > 0 else below)

    def connect(self, cell, net, width, cuts, x, y, kind, channel):
        lane = channel.lane(net)
        lane_y = channel.centres[lane]
        direction = 1 if lane_y > y else -1
        columns = min(cuts, fit(width))
        rows = 1
        if kind == "m1":
            rows = -(-cuts // columns)
            self.vias(cell, x, y, 1, 2, columns, rows, pads=False)
        elif kind == "e":
            rows = min(cuts, 3)
            self.vias(cell, x, y, 2, 4, columns, rows, pads=False)
        layer = "m4" if kind in ("e", "m4") else "m2"
        height = rows * CUT + (rows - 1) * (CUT_SPACE if min(rows, columns) <= 3 else 0.29)
        start = y - direction * {"m1": height / 2 + 0.005, "m2": 0, "e": height / 2 + 0.055, "m4": 0.15}[kind]
        end = lane_y + direction * 0.15
        self.wire(self.top, layer, x, start, end, width, net)
        self.vias(self.top, x, lane_y, 2 if layer == "m2" else 3, 3 if layer == "m2" else 4, columns, 1, pads=False)
        half = width / 2 + 0.1
        channel.used[lane, net].append((x - half, x + half))

    def link(self, net, x, low, high, width=STUB):
        """A Metal4 wire joining a net's lanes in two channels."""
        self.linked.append((net, x, low.name, high.name))
        ends = []
        for channel in (low, high):
            lane = channel.lane(net)
            ends.append(channel.centres[lane])
            channel.used[lane, net].append((x - width / 2 - 0.1, x + width / 2 + 0.1))
            self.vias(self.top, x, channel.centres[lane], 3, 4, fit(width), 1, pads=False)
        self.wire(self.top, "m4", x, ends[0] - 0.15, ends[1] + 0.15, width, net)

    def lanes(self):
        """Draw every lane segment, and check that segments sharing a lane keep apart."""
        for channel in self.channels:
            spans = defaultdict(list)
            for (lane, net), used in channel.used.items():
                left, right = min(a for a, _ in used), max(b for _, b in used)
                width = channel.lanes[lane][0]
                y = channel.centres[lane]
                self.box(self.top, "m3", left, y - width / 2, right, y + width / 2)
                for other_left, other_right, other in spans[lane]:
                    if left < other_right + 0.4 and other_left < right + 0.4:
                        self.problems.append(f"lane {lane} of {channel.name}: {net} ({left:g}, {right:g}) meets {other}")
                spans[lane].append((left, right, net))

    def trunks(self, trunks):
        """Metal5 trunks at both sides, fed by every lane of their nets, which then runs the full width."""
        left, right = self.span
        x_left = left
        places = {}
        for net, width in trunks:
            places[net] = (x_left - width / 2, width)
            x_left -= width + 1.0
        x_right = right
        for net, width in reversed(trunks):
            places[net] += (x_right + width / 2,)
            x_right += width + 1.0
        for net, (x_a, width, x_b) in places.items():
            ys = []
            for channel in self.channels:
                for lane, (lane_width, nets) in enumerate(channel.lanes):
                    if net in nets:
                        y = channel.centres[lane]
                        ys.append(y)
                        rows = fit(lane_width, 4)
                        columns = fit(width - 0.2, rows)
                        for x in (x_a, x_b):
                            self.vias(self.top, x, y, 3, 5, columns, rows, pads=False)
                            self.box(self.top, "m4", x - width / 2, y - lane_width / 2, x + width / 2, y + lane_width / 2)
                            channel.used[lane, net].append((x - width / 2, x + width / 2))
            for x in (x_a, x_b):
                self.box(self.top, "m5", x - width / 2, min(ys) - 2, x + width / 2, max(ys) + 2)
        self.trunk_places = places

    def check_nets(self):
        """Every net's lane segments must be joined by links or trunks."""
        pieces = defaultdict(set)
        for channel in self.channels:
            for lane, net in channel.used:
                pieces[net].add(channel.name)
        joined = {net: {channel: channel for channel in names} for net, names in pieces.items()}

        def find(net, name):
            while joined[net][name] != name:
                name = joined[net][name]
            return name

        for net, x, low, high in self.linked:
            joined[net][find(net, low)] = find(net, high)
        self.problems += [f"{net} in pieces: {sorted(names)}" for net, names in pieces.items()
                          if net not in self.trunk_places and len({find(net, name) for name in names}) > 1]

    def well(self, row, block, left=-1e9, right=1e9, thick=False):
        """One NWell over the p-channel transistors and n-well ties of a row between left and right, and its thick oxide."""
        boxes = [self.extent(cell, mirror, flip).moved(pya.DVector(x, row.y - self.extent(cell, mirror, flip).bottom))
                 for _, cell, x, _, mirror, flip in row.items
                 if cell != "npn" and cell.name.startswith(("pmos", "ntap")) and left < x < right]
        area = boxes[0]
        for box in boxes[1:]:
            area += box
        self.box(self.block(block), "nwell", area.left, area.bottom, area.right, area.top)
        if thick:
            self.box(self.block(block), "tgo", area.left, area.bottom, area.right, area.top)

    def substrate_ties(self, net="VEE", every=10.0):
        """A substrate tie under every lane of net, across the rows' span, joined to the lane about every
        10 um where no Metal2 wire passes. Every row of n-channel transistors borders a channel with a VEE
        lane, which keeps their active within 20 um of a tie (LU.b), but for the LVC bleeds."""
        left, right = self.span
        pad = 0.5                 # half the spot for the 0.7 um Metal2 landing of two by two cuts
        taken = [box.enlarged(0.25, 0.25) for layer, box, _ in self.wires if layer == "m2"]
        # 1 um of active under each lane, centred, within even the narrowest VEE lane
        strip = self.pcell("ptap1", w=f"{snap(right - left):g}u", l="1u")
        for channel in self.channels:
            for lane, (width, nets) in enumerate(channel.lanes):
                if net not in nets:
                    continue
                y = channel.centres[lane]
                self.top.insert(pya.DCellInstArray(strip.cell_index(), pya.DTrans(snap(left), snap(y - 0.5))))
                last = -1e9
                x = left + 1.0
                while x < right - 1.0:
                    spot = pya.DBox(x - pad, y - pad, x + pad, y + pad)
                    if x - last >= every and not any(box.overlaps(spot) for box in taken):
                        self.vias(self.top, x, y, 1, 3, 2, 2, pads=False)
                        channel.used[lane, net].append((x - pad, x + pad))
                        last = x
                    x += 0.5

    def labels(self, ports):
        """Each port's name on the first lane segment of its net."""
        for net in ports:
            spots = [(channel.centres[lane], min(left for left, _ in used)) for channel in self.channels
                     for (lane, name), used in channel.used.items() if name == net]
            if not spots:
                raise ValueError(f"the port {net} has no lane")
            y, x = max(spots)
            self.label(self.top, "m3", net, x + 0.2, y)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
PITCH = 6.3                       # npn13G2 columns, rings abutting


def column(c):
    """x of an npn column; columns 0 to 29 straddle the axis at x = 0."""
    return (c - 14.5) * PITCH


def side(c):
    return 1 if c < 15 else -1


def npns(row, block, units):
    """units: {column: (collector, base, emitter, emitter up[, cuts])}, or {column: net} for a dummy tied to it."""
    for c, unit in sorted(units.items()):
        if isinstance(unit, str):
            row.dummy(block, column(c), unit, side(c))
        else:
            row.npn(block, column(c), *unit[:4], side(c), *unit[4:])


def resistor(drawing, row, block, key, centre, low, high):
    _, w, _ = RESISTOR[key]
    row.add(block, drawing.resistor(key), centre - w / 2, {"low": low, "high": high})


def pattern(roles, start, mirror=False):
    """A common-centroid pair of four units a side, with a dummy at each end: D a b b a b a a b D."""
    order = "DabbabaabD"[::-1] if mirror else "DabbabaabD"
    return {start + n: roles[letter] for n, letter in enumerate(order)}


# space between a tie and thick-gate active, over the 0.27 um of TGO.b
TIE_GAP = 0.3


def pack(drawing, row, block, left, items, gap=0.0):
    """Transistors side by side from left, each (key, nets, mirror[, dummy]); returns the right edge."""
    for key, nets, mirror, *dummy in items:
        cell = drawing.transistor(key, *dummy) if key in TRANSISTOR else drawing.tie(key)
        width = cell.extent.width()
        origin = left - cell.extent.left if not mirror else left + cell.extent.right
        row.add(block, cell, origin, nets, mirror=mirror, flip=True)
        left += width + gap
    return left


def tail(net, drain="D1", gate="G0", width=1.0):
    return {drain: (net, width), gate: "VBN", "S1": ("VEE", width)}


def lvc_band(drawing):
    """Pad bias, collector resistors and decoupling, the four followers a side with the VTH follower, their tails."""
    resistors = Row()
    resistor(drawing, resistors, "lvc", "lvc.pad", -1.5, "A", "VMID")
    resistor(drawing, resistors, "lvc", "lvc.pad", 1.5, "B", "VMID")
    resistor(drawing, resistors, "lvc", "lvc.collector", -4.0, ("ca", 1.0), ("VCC", 1.0))
    resistor(drawing, resistors, "lvc", "lvc.collector", 4.0, ("cb", 1.0), ("VCC", 1.0))
    resistor(drawing, resistors, "strobe", "strobe.collector", 6.5, ("cv", 0.6), ("VCC", 0.6))
    # the bleeds sit at the foot of this tall row, far from the ties of the channels, and carry their own
    bleed, cap = drawing.transistor("lvc.bleed", tied=True), drawing.capacitor("lvc.decoupling")
    resistors.add("lvc", bleed, -10.3, {"D0": ("ca", 0.6), "G0": "VBN", "S1": ("VEE", 0.6)}, mirror=True)
    resistors.add("lvc", bleed, 10.3, {"D0": ("cb", 0.6), "G0": "VBN", "S1": ("VEE", 0.6)})
    resistors.add("lvc", cap, -37.0, {"top": ("ca", 1.0), "bottom": ("VCC", 1.0)}, mirror=True, flip=True)
    resistors.add("lvc", cap, 37.0, {"top": ("cb", 1.0), "bottom": ("VCC", 1.0)}, flip=True)

    # followers, A and B interdigitated about the axis, VTH beside B, dummies mirroring VTH
    followers = Row()
    roles = {"a": ("ca", "A", "AL", False), "b": ("cb", "B", "BL", False)}
    npns(followers, "lvc", {c: "VBN" for c in (*range(6, 11), 23)} | {11 + n: roles[letter] for n, letter in enumerate("abbabaab")})
    npns(followers, "strobe", {c: ("cv", "VTH", "vthl", False) for c in range(19, 23)})

    # tails, the VTH follower's mirrored by a dummy
    tails = Row()
    pack(drawing, tails, "lvc", -62.92, [("lvc.tail", {"S1": ("VEE", 1.0)}, True, True), ("lvc.tail", tail("AL"), True)])
    pack(drawing, tails, "lvc", 0.0, [("lvc.tail", tail("BL"), False)])
    pack(drawing, tails, "strobe", 31.46, [("strobe.follower_tail", tail("vthl"), False)])
    tails.add("lvc", drawing.tie(), -66, {"down": "VEE"})
    tails.add("lvc", drawing.tie(), 66, {"down": "VEE"})
    return [Channel("top", "VMID", (2.0, "VCC"), (1.0, "VEE")), resistors,
            Channel("collectors", (0.8, "ca"), (0.8, "cb"), APART, "cv", APART, "A", "B", APART, "VBN"), followers,
            Channel("followers", "VBN", APART, (0.6, "AL"), (0.6, "BL"), APART, (0.6, "vthl"), APART, "A", "B", APART, "VTH"), tails]


GAIN1 = {                         # block, prefix, first column, mirrored, INP, INN, OUTP, OUTN
    "dummy":   ("strobe", "dum", 0, True, "AL", "vthl", "dp", "dn"),
    "main":    ("gain1", "g1", 10, True, "AL", "BL", "g1p", "g1n"),
    "replica": ("strobe", "rep", 20, False, "BL", "vthl", "sp", "sn"),
}


def gain1_band(drawing):
    """The detector's gain1 between the strobe's replica and its dummy, each a common-centroid quad of units a side."""
    loads, cascodes, pairs, tails = Row(), Row(), Row(), Row()
    for block, prefix, start, mirror, inp, inn, outp, outn in GAIN1.values():
        centre = column(start + 4.5)
        turn = -1 if mirror else 1
        resistor(drawing, loads, block, "gain1.load", centre - 1.2 * turn, (outn, 1.0), ("VCC", 1.0))
        resistor(drawing, loads, block, "gain1.load", centre + 1.2 * turn, (outp, 1.0), ("VCC", 1.0))
        c1, c2, e = f"{prefix}.c1", f"{prefix}.c2", f"{prefix}.e"
        npns(cascodes, block, pattern({"D": "VR", "a": (outn, "VR", c1, False), "b": (outp, "VR", c2, False)}, start, mirror))
        npns(pairs, block, pattern({"D": "VBN", "a": (c1, inp, e, False), "b": (c2, inn, e, False)}, start, mirror))
        cell = drawing.transistor("gain1.tail")
        origin = centre - cell.extent.center().x * turn
        tails.add(block, cell, origin, tail(e), mirror=mirror, flip=True)
    lanes = {name: [f"{GAIN1[k][1]}.{name}" for k in GAIN1] for name in ("c1", "c2", "e")}
    return [Channel("loads", (2.0, "VCC"), (2.0, "VEE")), loads,
            Channel("outputs", (0.8, "dn", "g1n", "sn"), (0.8, "dp", "g1p", "sp")), cascodes,
            Channel("cascodes", (0.8, *lanes["c1"]), (0.8, *lanes["c2"]), "VR"), pairs,
            Channel("inputs", (1.0, *lanes["e"]), "VBN", APART, "AL", "BL", APART, "vthl"), tails]


# pitch of the delay-line tails, that of the wider tails of the first drawing, which keeps
# their drains under the stages and the strobe's inner pairs balanced
DELAY_TAIL = 17.18


def strobe_band(drawing):
    """gain2 on the left, the strobe's delay line on the axis, its pulse gates on the right, and all their tails."""
    resistors, units, upper, lower = Row(), Row(), Row(), Row()

    # gain2
    resistor(drawing, resistors, "gain2", "gain2.load", column(2.5) - 1.2, ("g2n", 1.0), ("VCC", 1.0))
    resistor(drawing, resistors, "gain2", "gain2.load", column(2.5) + 1.2, ("g2p", 1.0), ("VCC", 1.0))
    a, b = ("g2n", "g1p", "g2.e", False, 2), ("g2p", "g1n", "g2.e", False, 2)
    npns(units, "gain2", {0: "VBN", 1: a, 2: b, 3: b, 4: a, 5: "VBN"})

    # delay line, a load, a capacitor and a unit a side per stage, the loads in the order of the collectors
    cap = drawing.capacitor("strobe.delay")
    for j in range(8):
        net = f"d{j // 2 + 1}{'np'[j % 2]}"
        centre = (j - 3.5) * 9.8
        resistors.add("strobe", cap, centre - CAPACITOR["strobe.delay"][0] / 2, {"top": net, "bottom": "VEE"}, flip=True)
        resistor(drawing, resistors, "strobe", "strobe.delay", centre + 2.2, net, "VCC")
    stage = {}
    for k in range(1, 5):
        before = ("sp", "sn") if k == 1 else (f"d{k - 1}p", f"d{k - 1}n")
        # the first stage's units swapped, so that sp and sn run equally far to the pulse gate
        first, second = 9 + 2 * k, 10 + 2 * k
        if k == 1:
            first, second = second, first
        stage[first] = (f"d{k}n", before[0], f"de{k}", False)
        stage[second] = (f"d{k}p", before[1], f"de{k}", False)
    npns(units, "strobe", {10: "VBN", 19: "VBN"} | stage)

    # followers of the delayed phases
    npns(units, "strobe", {6: ("VCC", "d4p", "lp", False), 7: ("VCC", "d4n", "ln", False),
                           8: ("VCC", "d2p", "kp", False), 9: ("VCC", "d2n", "kn", False)})

    # master pulse and slave window gates, the p side's two collectors side by side and the n side's one
    # further out, which evens out their routes to the latch
    resistor(drawing, resistors, "strobe", "strobe.master", column(21), ("stp", 1.0, 4), ("VCC", 1.0, 4))
    resistor(drawing, resistors, "strobe", "strobe.master", column(23.5), ("stn", 1.0, 4), ("VCC", 1.0, 4))
    resistor(drawing, resistors, "strobe", "strobe.slave", column(25.5), ("skp", 1.0), ("VCC", 1.0))
    resistor(drawing, resistors, "strobe", "strobe.slave", column(27) - 0.45, ("skn", 1.0), ("VCC", 1.0))
    npns(units, "strobe", {20: ("stp", "VCC", "cd", True, 4), 21: ("stp", "sn", "ue", True, 4), 22: ("stn", "sp", "ue", True, 4),
                           23: ("cd", "lp", "le", False, 4), 24: ("ue", "ln", "le", False, 4),
                           25: ("skp", "VCC", "cs", True, 2), 26: ("skp", "d1n", "us", True, 2), 27: ("skn", "d1p", "us", True, 2),
                           28: ("cs", "kp", "ls", False, 2), 29: ("us", "kn", "ls", False, 2)})

    # tails, the two largest in a row of their own
    # the window tails outermost and the phase tails under their followers, each pair's drains taken where
    # its two lanes come out equally long
    tie = [("ptap1", {"up": "VEE"}, False)]
    left = pack(drawing, upper, "strobe", -96.1, [("strobe.window_tail", tail("kp", "D2"), False),
                                                 ("strobe.window_tail", tail("kn"), False)])
    left = pack(drawing, upper, "strobe", left + TIE_GAP, tie)
    left = pack(drawing, upper, "strobe", left + TIE_GAP, [("strobe.phase_tail", tail("lp", "D2"), False),
                                                          ("strobe.phase_tail", tail("ln"), False)])
    left = pack(drawing, upper, "strobe", left + TIE_GAP, tie)
    gap = DELAY_TAIL - drawing.transistor("strobe.delay_tail").extent.width()
    pack(drawing, upper, "strobe", left + TIE_GAP + gap / 2, [("strobe.delay_tail", tail(f"de{k}", gate="G1"), False) for k in range(1, 5)],
         gap=gap)
    pack(drawing, upper, "strobe", 62.0, [("strobe.slave_tail", tail("ls"), False)])
    pack(drawing, lower, "gain2", -93.0, [("gain2.tail", tail("g2.e"), False)])
    pack(drawing, lower, "strobe", 33.0, [("strobe.master_tail", tail("le"), False)])
    for row, places in ((upper, (-97.0, 36.6, 95.0)), (lower, (-95.0, 0.0, 95.0))):
        for x in places:
            row.add("strobe", drawing.tie(), x, {"down": "VEE"})
    return [Channel("strobe", (2.0, "VCC"), (2.0, "VEE")), resistors,
            Channel("strobe_upper", (0.8, "cd", "cs"), (0.8, "ue", "us"), (2.0, "VCC"), APART, (0.8, "g2n", "d1p", "d3n", "stp"),
                    (0.8, "g2p", "d1n", "d3p", "stn"), APART, (0.8, "d2p", "d4p", "skp"), (0.8, "d2n", "d4n", "skn")), units,
            Channel("strobe_lower", (1.0, "VCC"), APART, "lp", "kp", "kn", "ln", APART, "VBN", APART, "d3p", "d3n", APART,
                    "d1p", "d1n", APART, (1.0, "g2.e", "le"), APART, "g1n", "g1p", APART, "d4n", "d4p", APART,
                    (0.6, "de1", "de2", "de3", "de4", "ls"), APART, "sn", "sp", APART, "d2n", "d2p"), upper,
            Channel("strobe_tails", "VBN", (1.0, "g2.e", "le"), (2.0, "VEE")), lower]


# room of each master follower's tail resistor, which keeps the slave's tails where the
# mirrors of the first drawing put them
FOLLOWER_TAIL = 26.7


def latch_band(drawing):
    """Slave latch on the axis, master latch left of it, the four strobe followers right of it."""
    resistors, units, tails = Row(), Row(), Row()
    resistor(drawing, resistors, "latch", "latch.master", column(7.5) - 1.2, ("mn", 1.0, 4), ("VCC", 1.0, 4))
    resistor(drawing, resistors, "latch", "latch.master", column(7.5) + 1.2, ("mp", 1.0, 4), ("VCC", 1.0, 4))
    resistor(drawing, resistors, "latch", "latch.slave", column(12.5), ("qn", 1.0), ("VCC", 1.0))
    resistor(drawing, resistors, "latch", "latch.slave", column(16.5), ("qp", 1.0), ("VCC", 1.0))

    # master with its inputs side by side and its outputs interdigitated, slave mirrored about the axis
    npns(units, "latch", {
        5: "VBN", 6: ("mn", "mp", "me2", True, 4), 7: ("mp", "g2n", "me1", True, 4), 8: ("mn", "g2p", "me1", True, 4),
        9: ("mp", "mn", "me2", True, 4), 10: ("me1", "ckpn", "mt", False, 4), 11: ("me2", "ckpl", "mt", False, 4),
        12: ("qn", "qp", "se2", True, 2), 13: ("qn", "mp", "se1", True, 2), 14: ("se2", "skpn", "st", False, 2),
        15: ("se1", "skpl", "st", False, 2), 16: ("qp", "mn", "se1", True, 2), 17: ("qp", "qn", "se2", True, 2),
        18: ("VCC", "stn", "ckpn", False, 2), 19: ("VCC", "stp", "ckpl", False, 2), 20: ("VCC", "skn", "skpn", False),
        21: ("VCC", "skp", "skpl", False), 22: "VBN"})

    # each follower's tail between its follower and the clock unit that it drives
    tie = [("ptap1", {"up": "VEE"}, False)]
    left = pack(drawing, tails, "latch", -93.5, [("latch.master_tail", tail("mt"), False)])
    left = pack(drawing, tails, "latch", left + TIE_GAP, tie)
    left += TIE_GAP
    for net in ("ckpn", "ckpl"):
        cell = drawing.resistor("latch.follower_tail")
        tails.add("latch", cell, left + FOLLOWER_TAIL / 2 - cell.extent.center().x, {"high": (net, 0.6), "low": ("VEE", 0.6)})
        left += FOLLOWER_TAIL
    left = pack(drawing, tails, "latch", left + TIE_GAP, tie)
    left = pack(drawing, tails, "latch", left + TIE_GAP, [("latch.slave_follower", tail("skpn"), False),
                                                      ("latch.slave_follower", tail("skpl"), False)])
    left = pack(drawing, tails, "latch", left + TIE_GAP, tie)
    left = pack(drawing, tails, "latch", left + TIE_GAP, [("latch.slave_tail", tail("st"), False)])
    tails.add("latch", drawing.tie(), left + 1.5, {"down": "VEE"})
    return [Channel("latch", (2.0, "VCC"), (2.0, "VEE")), resistors,
            Channel("latch_upper", (2.0, "VCC"), APART, (1.0, "me1", "se1"), (1.0, "me2", "se2"), APART, (1.0, "mn", "qn"), (1.0, "mp", "qp")),
            units,
            Channel("latch_lower", "VBN", (1.0, "mt", "st"), APART, (0.6, "ckpl"), (0.6, "ckpn"), APART, "skpl", "skpn", APART,
                    "stn", "stp", APART, "skn", "skp", APART, "g2p", "g2n", APART, "mp", "mn", APART, "qp", "qn"), tails]


def converter_band(drawing):
    """The CML to CMOS converter on the axis: followers and pair, folded cascodes, output stage, current sinks."""
    units, folds, outputs, sinks = Row(), Row(), Row(), Row()
    npns(units, "cml2cmos", {11: "VCC", 12: ("VCC", "qn", "fn", False), 13: ("cn", "fn", "ce", False),
                             14: ("VCC", "VCC", "cref", False), 15: "VCC", 16: ("cp", "fp", "ce", False),
                             17: ("VCC", "qp", "fp", False), 18: "VCC"})
    left = -20.0
    for key, nets, flip in (("ntap1", {"up": "VCC"}, False),
                            ("cml2cmos.fold_bias", {"S1": "VCC", "D1": "vbp", "G0": "vbp"}, False),
                            ("cml2cmos.fold_source", {"S1": "VCC", "D1": "cn", "G0": "vbp"}, False),
                            ("cml2cmos.cascode", {"S1": "cn", "D1": "ref", "G1": "vcas"}, True),
                            ("cml2cmos.cascode", {"S1": "cp", "D1": "sum", "G0": "vcas"}, True),
                            ("cml2cmos.fold_source", {"S2": "VCC", "D1": "cp", "G1": "vbp"}, False),
                            ("cml2cmos.cascode_bias", {"S1": "cref", "D1": "vcas", "G1": "vcas"}, False),
                            ("cml2cmos.hold_pullup", {"S1": "VCC", "D1": "hold", "G0": "VDDL"}, False),
                            ("ntap1", {"up": "VCC"}, False)):
        cell = drawing.transistor(key) if key in TRANSISTOR else drawing.tie(key)
        folds.add("cml2cmos", cell, left - cell.extent.left, nets, flip=flip)
        left += cell.extent.width() + 0.5
    outputs.add("cml2cmos", drawing.transistor("cml2cmos.mirror"), -12.0, {"S0": "VEE", "D1": "ref", "G0": "ref"})
    outputs.add("cml2cmos", drawing.transistor("cml2cmos.mirror"), -7.0, {"S0": "VEE", "D1": "sum", "G0": "ref"})
    outputs.add("cml2cmos", drawing.transistor("cml2cmos.clamp_n"), -2.0, {"S1": "VEE", "D1": "sum", "G0": "sum"})
    outputs.add("cml2cmos", drawing.transistor("cml2cmos.output_n"), 2.0, {"S1": "VEE", "D1": "Q", "G1": "sum"})
    outputs.add("cml2cmos", drawing.tie(), 6.0, {"up": "VEE"})
    outputs.add("cml2cmos", drawing.tie("ntap1"), 9.0, {"up": "VDDL"})
    outputs.add("cml2cmos", drawing.transistor("cml2cmos.clamp_p"), 13.0, {"S1": "VDDL", "D1": "sum", "G0": "sum"})
    outputs.add("cml2cmos", drawing.transistor("cml2cmos.output_p"), 18.0, {"S1": "VDDL", "D1": "Q", "G1": "sum"})
    pack(drawing, sinks, "cml2cmos", -30.0, [
        ("cml2cmos.follower", tail("fn", width=0.6), False), ("cml2cmos.fold_sink", {"D1": "vbp", "G0": "VBN", "S1": "VEE"}, False),
        ("cml2cmos.cascode_sink", {"D1": "vcas", "G0": "VBN", "S1": "VEE"}, False), ("cml2cmos.tail", tail("ce", width=0.6), False),
        ("cml2cmos.hold", {"D1": "sum", "G1": "hold", "S1": "VEE"}, False), ("cml2cmos.hold", {"D1": "ref", "G1": "hold", "S1": "VEE"}, False),
        ("cml2cmos.hold_sense", {"D1": "hold", "G1": "VDDL", "S1": "VEE"}, False),
        ("cml2cmos.follower", tail("fp", width=0.6), False)], gap=1.0)
    sinks.add("cml2cmos", drawing.tie(), -32.0, {"down": "VEE"})
    sinks.add("cml2cmos", drawing.tie(), 27.0, {"down": "VEE"})
    drawing.wells = [(folds, "cml2cmos", -1e9, 1e9, True), (outputs, "cml2cmos", 8.0, 1e9)]
    return [Channel("converter", (2.0, "VCC"), "cp", "cn", (2.0, "VEE")), units,
            Channel("converter_upper", "sum", "ref", "vcas", (2.0, "VCC"), "cref", "fp", "fn", "ce", APART, "qp", "qn"), folds,
            Channel("converter_middle", (1.0, "VEE"), "VDDL", "cp", "cn", "vbp", "vcas", "hold", "cref"), outputs,
            Channel("converter_lower", "fp", "fn", "ce", "vbp", "vcas", "hold", "VDDL", "VBN", "sum", "ref", "Q"), sinks,
            Channel("bottom", (2.0, "VEE"))]


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------
PORTS = ["A", "B", "VTH", "Q", "VBN", "VR", "VMID", "VCC", "VDDL", "VEE"]
TRUNKS = [("VCC", 6.0), ("VEE", 6.0), ("VBN", 1.0)]
LINKS = [                         # net, x, upper channel, lower channel
    ("A", -6.3, "collectors", "followers"),
    ("B", 6.3, "collectors", "followers"),
    ("AL", -31.5, "followers", "inputs"),
    ("BL", 31.5, "followers", "inputs"),
    ("vthl", 44.1, "followers", "inputs"),
    ("g1n", -28.2, "outputs", "strobe_lower"),
    ("g1p", -27.2, "outputs", "strobe_lower"),
    ("sn", 39.2, "outputs", "strobe_lower"),
    ("sp", 50.4, "outputs", "strobe_lower"),
    ("d1p", -18.9, "strobe_upper", "strobe_lower"),
    ("d1n", -20.0, "strobe_upper", "strobe_lower"),
    ("d2p", -12.6, "strobe_upper", "strobe_lower"),
    ("d2n", -6.3, "strobe_upper", "strobe_lower"),
    ("d3p", 6.3, "strobe_upper", "strobe_lower"),
    ("d3n", 12.6, "strobe_upper", "strobe_lower"),
    ("d4p", 18.9, "strobe_upper", "strobe_lower"),
    ("d4n", 26.0, "strobe_upper", "strobe_lower"),
    ("g2.e", -63.0, "strobe_lower", "strobe_tails", 1.0),
    ("le", 50.4, "strobe_lower", "strobe_tails", 1.0),
    ("stp", 37.5, "strobe_upper", "latch_lower"),
    ("stn", 43.0, "strobe_upper", "latch_lower"),
    ("skp", 69.3, "strobe_upper", "latch_lower"),
    ("skn", 75.6, "strobe_upper", "latch_lower"),
    ("g2n", -69.3, "strobe_upper", "latch_lower"),
    ("g2p", -75.6, "strobe_upper", "latch_lower"),
    ("mn", -37.8, "latch_upper", "latch_lower"),
    ("mp", -44.1, "latch_upper", "latch_lower"),
    ("qn", -12.6, "latch_upper", "latch_lower"),
    ("qn", -12.6, "latch_lower", "converter_upper"),
    ("qp", 12.6, "latch_upper", "latch_lower"),
    ("qp", 12.6, "latch_lower", "converter_upper"),
    ("cp", 6.3, "converter", "converter_middle"),
    ("cn", -6.3, "converter", "converter_middle"),
    ("fp", 13.05, "converter_upper", "converter_lower"),
    ("fn", -13.05, "converter_upper", "converter_lower"),
    ("ce", 0.0, "converter_upper", "converter_lower"),
    ("sum", -1.97, "converter_upper", "converter_lower"),
    ("ref", -8.63, "converter_upper", "converter_lower"),
    ("vcas", -5.0, "converter_upper", "converter_middle"),
    ("vcas", -5.0, "converter_middle", "converter_lower"),
    ("vbp", -19.7, "converter_middle", "converter_lower"),
    ("hold", 16.8, "converter_middle", "converter_lower"),
    ("VDDL", 17.9, "converter_middle", "converter_lower"),
]


def draw(path):
    drawing = Detector()
    drawing.build([*lvc_band(drawing), *gain1_band(drawing), *strobe_band(drawing), *latch_band(drawing), *converter_band(drawing)])
    channels = {channel.name: channel for channel in drawing.channels}
    for net, x, upper, lower, *width in LINKS:
        drawing.link(net, x, channels[lower], channels[upper], *width)
    for well in drawing.wells:
        drawing.well(*well)
    drawing.trunks(TRUNKS)
    drawing.substrate_ties()
    drawing.check_nets()
    drawing.lanes()
    drawing.labels(PORTS)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    drawing.layout.write(path)
    if drawing.problems:
        sys.exit("\n".join(drawing.problems))
    return drawing


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/layout/detector.gds")
