"""Draw hp_core from the kit's SG13_dev PCells and write build/gds/hp_core.gds.

Every device size comes from ip/hp_core.spice and the block files it includes, read at run time.
The driver and the charging switches are placed in rows and wired by a channel router from the
netlist's connectivity. Each driver tree is one line of stage columns, so that its small stages
are wired within a column or two, and the nets that leave a channel climb on Metal4 jumpers beside
their pins; only supplies and ports go to trunks at the side. The bank, the discharge device, the
bank switch and the charging resistors are drawn by hand below. Before the GDS is written, every
MOS and rppd body is checked to lie wholly within 20 um of a tap of its kind. Run from the project
root: $PYTHON_EXE layout/hp_core.py
"""

import heapq
import math
import os
import re
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

SCHEMATIC = "ip/hp_core.spice"
TOP = "hp_core"
OUTPUT = "build/gds/hp_core.gds"

SUPPLIES = ("VDDD", "VDDA", "VSS")
PORTS = ("a", "r1", "r1_n", "vs", "VDDD", "VDDA", "VSS")

# row width of the generic region (um); the bank above is about as wide
ROW_WIDTH = 76.0
GAP = 0.6

# hand-drawn parts, by instance path
DIS_PAIRS = (("xdis.xb", "xdis.xdb"), ("xdis.xr", "xdis.xdr"))
BANK_SWITCH = "xbank.xn1"
CHARGE_RESISTORS = ("xsw.xr0", "xsw.xr1")
RESISTOR_UNIT_UM = 2.5

DRAWING = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0), "psd": (14, 0),
    "via1": (19, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
LABEL = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25),
         "tm1": (126, 25)}

# via size, space in a line, space in an array, lower and upper metal enclosure
VIA = {
    "cont": (0.16, 0.20, 0.20, 0.07, 0.05),
    "via1": (0.19, 0.22, 0.29, 0.05, 0.05),
    "via2": (0.19, 0.22, 0.29, 0.05, 0.05),
    "via3": (0.19, 0.22, 0.29, 0.05, 0.05),
    "via4": (0.19, 0.22, 0.29, 0.05, 0.05),
    "topvia1": (0.42, 0.42, 0.42, 0.10, 0.42),
}
STACK = (("m1", "via1"), ("m2", "via2"), ("m3", "via3"), ("m4", "via4"), ("m5", "topvia1"),
         ("tm1", None))


class LayoutError(Exception):
    pass


# ---------------------------------------------------------------- netlist

def number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise LayoutError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def read_lines(path, subckts):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".include":
            read_lines(os.path.join(os.path.dirname(path), words[1].strip("\"'")), subckts)
        elif head == ".subckt":
            current = {"ports": words[2:], "elements": []}
            subckts[words[1]] = current
        elif head == ".ends":
            current = None
        elif current is not None:
            current["elements"].append(words)
    return subckts


class Device:
    def __init__(self, path, block, model, nets, params):
        self.path, self.block, self.model, self.nets, self.params = path, block, model, nets, params

    def um(self, key):
        return self.params[key] * 1e6


def flatten(subckts, name, nets, prefix, block, devices):
    cell = subckts[name]
    local = dict(zip(cell["ports"], nets))
    for words in cell["elements"]:
        inst = words[0]
        if inst[0].lower() != "x":
            raise LayoutError(f"{prefix}{inst}: no layout for element kind {inst[0]!r}")
        params = {}
        terms = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = number(value)
            else:
                terms.append(word)
        model, terms = terms[-1], terms[:-1]
        mapped = [local[t] if t in local else f"{prefix}{t}" for t in terms]
        path = f"{prefix}{inst}"
        if model in subckts:
            flatten(subckts, model, mapped, path + ".", block or path, devices)
        else:
            if params.get("m", 1) != 1:
                raise LayoutError(f"{path}: m = {params['m']} is not drawn; use fingers")
            devices.append(Device(path, block, model, mapped, params))
    return devices


def read_core():
    subckts = read_lines(SCHEMATIC, {})
    if TOP not in subckts:
        raise LayoutError(f"{SCHEMATIC} has no subcircuit {TOP}")
    if subckts[TOP]["ports"] != list(PORTS):
        raise LayoutError(f"{TOP} ports are {subckts[TOP]['ports']}, expected {list(PORTS)}")
    devices = []
    for words in subckts[TOP]["elements"]:
        inst, terms, model = words[0], words[1:-1], words[-1]
        if model not in subckts:
            raise LayoutError(f"{inst}: {model} is not a subcircuit")
        flatten(subckts, model, terms, inst + ".", model, devices)
    return devices


# ---------------------------------------------------------------- geometry

LAYOUT = db.Layout()
LAYOUT.dbu = 0.001
LAYERS = {key: LAYOUT.layer(*value) for key, value in DRAWING.items()}
LABELS = {key: LAYOUT.layer(*value) for key, value in LABEL.items()}
CELLS = {}


def snap(value):
    return int(round(value / 0.005)) * 5


def dbox(x1, y1, x2, y2):
    return db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


class Cell:
    """A cell of the layout with helpers in um."""

    def __init__(self, name):
        self.cell = LAYOUT.create_cell(name)
        self.device = name
        self.parts = []
        CELLS[self.cell.cell_index()] = self

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(LAYERS[layer]).insert(dbox(x1, y1, x2, y2))

    def label(self, layer, x, y, text):
        self.cell.shapes(LABELS[layer]).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    def vias(self, via, x1, y1, x2, y2):
        """Fill a rectangle (already inside both metals' enclosure) with vias, centred."""
        size, line, array, _, _ = (int(round(v * 1000)) for v in VIA[via])
        left, right = int(round(min(x1, x2) * 1000)), int(round(max(x1, x2) * 1000))
        bottom, top = int(round(min(y1, y2) * 1000)), int(round(max(y1, y2) * 1000))
        width, height = right - left, top - bottom
        if width < size - 10 or height < size - 10:
            raise LayoutError(f"{self.cell.name}: no room for {via} in {width} x {height} nm")
        nx = max(1, (width + line) // (size + line))
        ny = max(1, (height + line) // (size + line))
        space = line
        if nx > 1 and ny > 1:
            space = array
            nx = max(1, (width + space) // (size + space))
            ny = max(1, (height + space) // (size + space))
        x0 = snap((left + (width - nx * size - (nx - 1) * space) / 2) / 1000)
        y0 = snap((bottom + (height - ny * size - (ny - 1) * space) / 2) / 1000)
        shapes = self.cell.shapes(LAYERS[via])
        for i in range(nx):
            for j in range(ny):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                shapes.insert(db.Box(x, y, x + size, y + size))

    def via_stack(self, low, high, x1, y1, x2, y2):
        """Metals low..high over the rectangle and every via between them."""
        names = [m for m, _ in STACK]
        lo, hi = names.index(low), names.index(high)
        for k in range(lo, hi + 1):
            self.box(names[k], x1, y1, x2, y2)
        for k in range(lo, hi):
            via = STACK[k][1]
            enclosure = max(VIA[via][3], VIA[via][4])
            self.vias(via, min(x1, x2) + enclosure, min(y1, y2) + enclosure,
                      max(x1, x2) - enclosure, max(y1, y2) - enclosure)

    def pcell(self, name, params, x=0.0, y=0.0, mirror=False):
        pcell = LAYOUT.create_cell(name, "SG13_dev", params)
        if pcell is None:
            raise LayoutError(f"the kit has no PCell {name}")
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, snap(x), snap(y))
        self.cell.insert(db.CellInstArray(pcell.cell_index(), trans))
        return pcell

    def place(self, other, x, y, mirror=False):
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, snap(x), snap(y))
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), trans))


def shapes_of(cell, layer):
    """Merged boxes of one layer in a PCell, in um, sorted by x."""
    region = db.Region(cell.begin_shapes_rec(LAYERS[layer])).merged()
    boxes = [(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
             for b in (p.bbox() for p in region.each())]
    return sorted(boxes)


def fmt(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


# ---------------------------------------------------------------- blocks

class Pin:
    def __init__(self, net, x, width, side):
        self.net, self.x, self.width, self.side = net, x, width, side


class Block(Cell):
    """A placed unit of the generic rows: a device piece, a tap or a resistor string.

    Its pins are Metal2 stubs that end on the block's bottom (down) or top (up) edge, at ylo / yhi.
    Hand blocks may not be flipped and may add side pins (Metal3 bars led to the trunks).
    """

    count = 0

    def __init__(self, name, ylo, yhi, well=None, flippable=True):
        Block.count += 1
        super().__init__(f"{name}_{Block.count}")
        self.ylo, self.yhi, self.well, self.flippable = ylo, yhi, well, flippable
        self.pins = []
        self.side_pins = []

    def pin(self, net, x, width, side):
        self.pins.append(Pin(net, x, width, side))

    def extent(self):
        box = self.cell.bbox()
        return box.left / 1000, box.right / 1000


PIN_W = 0.26


def mos_piece(device, fingers, tag):
    """One MOS PCell of `fingers` fingers of the device, with its strips and gate joined."""
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(device.model)
    if kind is None:
        raise LayoutError(f"{device.path}: no generic layout for model {device.model}")
    ng = int(device.params.get("ng", 1))
    finger = device.um("w") / ng
    length = device.um("l")
    drain, gate, source, body = device.nets
    well = None
    if kind == "nmos" and body != "VSS":
        raise LayoutError(f"{device.path}: NMOS body {body} is not the substrate VSS")
    if kind == "pmos":
        if body not in ("VDDD", "VDDA"):
            raise LayoutError(f"{device.path}: PMOS body {body} is no supply with its own well")
        well = body

    block = Block(tag, -0.80, finger + 0.60, well)
    block.device = device.path
    pcell = block.pcell(kind, {"w": fmt(finger * fingers), "l": fmt(length), "ng": fingers})
    strips = shapes_of(pcell, "m1")
    gates = shapes_of(pcell, "poly")
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise LayoutError(f"{device.path}: PCell gave {len(strips)} strips, {len(gates)} gates")
    top = strips[0][3]
    block.yhi = top + 0.60

    # outer strips to the supply where there is one
    bottom, bar = source, drain
    if drain == source:
        bar = None
    elif drain in SUPPLIES and source not in SUPPLIES:
        bottom, bar = drain, source
    even = strips[0::2]
    odd = strips[1::2]
    joined = strips if bar is None else even
    centre = [(s[0] + s[2]) / 2 for s in strips]

    # strips to the bottom bar
    for s in joined:
        block.box("m1", s[0], -0.30, s[2], 0.0)
    block.box("m1", centre[0] - 0.15, -0.66, centre[-1] + 0.15, -0.30)

    # other strips to a Metal2 bar across the middle
    half = min(max(top * 0.25, 0.16), 1.5)
    middle = min(top / 2, top - 0.035 - half)
    if bar is not None:
        for s in odd:
            c = (s[0] + s[2]) / 2
            block.box("m1", c - 0.15, middle - half, c + 0.15, middle + half)
            block.vias("via1", c - 0.095, middle - half + 0.05, c + 0.095, middle + half - 0.05)
        first = (odd[0][0] + odd[0][2]) / 2
        last = (odd[-1][0] + odd[-1][2]) / 2
        block.box("m2", first - 0.13, middle - half, last + 0.13, middle + half)

    # contacted poly bar on the gates
    x1, x2 = centre[0] - 0.15, centre[-1] + 0.15
    block.box("poly", x1, top + 0.18, x2, top + 0.48)
    block.box("m1", x1, top + 0.20, x2, top + 0.46)
    block.vias("cont", x1 + 0.07, top + 0.25, x2 - 0.07, top + 0.41)

    # pins: the joined side down, gate and bar up, about every 3 um
    pitch = centre[1] - centre[0]
    step = max(1, math.ceil(3.0 / (2 * pitch)))
    even_x = centre[0::2]
    odd_x = centre[1::2]
    chosen = sorted(set(even_x[::step] + [even_x[-1]]))
    bar_pins = sorted(set(odd_x[::step] + [odd_x[-1]]))

    # the gate's Metal1 bar carries it along the device, so one gate pin in 6 um will do and
    # fewer risers sit beside the drain's
    count = max(1, math.ceil((centre[-1] - centre[0]) / 6.0))
    gate_pins = sorted({even_x[min(len(even_x) - 1, int((i + 0.5) * len(even_x) / count))]
                        for i in range(count)})
    if centre[-1] - centre[0] < 3.0:
        # a small device: one pin a terminal, gate and drain far apart
        chosen, bar_pins, gate_pins = [even_x[0]], [odd_x[-1]], [even_x[0]]
    if bottom in SUPPLIES:
        for x in chosen:
            block.box("m2", x - PIN_W / 2, -0.80, x + PIN_W / 2, -0.335)
            block.vias("via1", x - 0.095, -0.575, x + 0.095, -0.385)
            block.pin(bottom, x, PIN_W, "down")
    else:
        # a signal on the joined strips rises beside the device to the signal channel
        x = centre[0] - 0.51
        block.box("m1", x - 0.15, -0.66, centre[0], -0.30)
        block.box("m2", x - PIN_W / 2, -0.575 - 0.05, x + PIN_W / 2, block.yhi)
        block.vias("via1", x - 0.095, -0.575, x + 0.095, -0.385)
        block.pin(bottom, x, PIN_W, "up")
    for x in gate_pins:
        block.box("m2", x - PIN_W / 2, top + 0.185, x + PIN_W / 2, block.yhi)
        block.vias("via1", x - 0.095, top + 0.235, x + 0.095, top + 0.425)
        block.pin(gate, x, PIN_W, "up")
    if bar is not None:
        for x in bar_pins:
            block.box("m2", x - PIN_W / 2, middle, x + PIN_W / 2, block.yhi)
            block.pin(bar, x, PIN_W, "up")
    return block


def tap(net, well=None, height=1.0):
    """A substrate or well tap with its pin down to the supply channel."""
    block = Block("tap", -0.80, height + 0.60, well)
    pcell = block.pcell("ntap1" if well else "ptap1", {"w": "1u", "l": fmt(height)})
    m1 = shapes_of(pcell, "m1")[0]
    x = (m1[0] + m1[2]) / 2
    block.box("m1", x - 0.105, -0.30, x + 0.105, m1[1] + 0.1)
    block.box("m1", x - 0.3, -0.66, x + 0.3, -0.30)
    block.box("m2", x - PIN_W / 2, -0.80, x + PIN_W / 2, -0.335)
    block.vias("via1", x - 0.095, -0.575, x + 0.095, -0.385)
    block.pin(net, x, PIN_W, "down")
    return block


def rppd_terminals(device, refusal):
    """Terminals and size of an rppd whose body is the substrate VSS."""
    if device.model != "rppd":
        raise LayoutError(f"{device.path}: {refusal}")
    first, second, body = device.nets
    if body != "VSS":
        raise LayoutError(f"{device.path}: rppd body {body} is not the substrate VSS")
    return first, second, device.um("w"), device.um("l")


def resistor(device, tag):
    """A kit rppd as drawn by its PCell: first terminal on the bottom head, second on the top."""
    first, second, width, length = rppd_terminals(
        device, f"no generic layout for model {device.model}")
    block = Block(tag, -0.80, length + 0.80)
    block.device = device.path
    block.pcell("rppd", {"w": fmt(width), "l": fmt(length)})
    count = max(1, int(width // 1.5))
    xs = [width * (k + 0.5) / count for k in range(count)]
    for x in xs:
        block.box("m2", x - PIN_W / 2, -0.80, x + PIN_W / 2, -0.135)
        block.vias("via1", x - 0.095, -0.375, x + 0.095, -0.185)
        block.pin(first, x, PIN_W, "down")
        block.box("m2", x - PIN_W / 2, length + 0.135, x + PIN_W / 2, block.yhi)
        block.vias("via1", x - 0.095, length + 0.185, x + 0.095, length + 0.375)
        block.pin(second, x, PIN_W, "up")
    return block


# ---------------------------------------------------------------- rows

TAP_SPAN = 24.0
PIECE_MAX = 23.0


class Row:
    """Blocks side by side on one baseline; odd rows are mirrored so that rows share channels."""

    def __init__(self, kind, tap_height=1.0):
        self.kind = kind
        self.tap_height = tap_height
        self.items = []
        self.cursor = 0.0
        self.last_tap = None

    def well(self):
        return None if self.kind == "n" else self.kind

    def add_tap(self):
        block = tap(self.well() or "VSS", self.well(), self.tap_height)
        self.put(block)
        self.last_tap = self.cursor

    def put(self, block):
        left, right = block.extent()
        self.items.append((block, self.cursor - left))
        self.cursor += right - left + GAP

    def fits(self, block):
        left, right = block.extent()
        return self.cursor + (right - left) + 2.2 <= ROW_WIDTH

    def add(self, block):
        left, right = block.extent()
        if self.last_tap is None:
            self.add_tap()
        elif self.cursor + (right - left) - self.last_tap > TAP_SPAN:
            self.add_tap()
        self.put(block)

    def close(self):
        if self.last_tap is None or self.cursor - self.last_tap > 1.0:
            self.add_tap()


def pieces(device):
    """Split a MOS into PCells of at most PIECE_MAX um, all in parallel."""
    ng = int(device.params.get("ng", 1))
    pitch = device.um("l") + 0.38
    most = max(1, int((PIECE_MAX - 0.3) // pitch))
    count = math.ceil(ng / most)
    sizes = [ng // count + (1 if k < ng % count else 0) for k in range(count)]
    name = device.path.replace(".", "_")
    return [mos_piece(device, size, f"{name}_{k}") for k, size in enumerate(sizes)]


def is_decap(device):
    if device.model != "sg13_lv_nmos":
        return False
    drain, gate, source, body = device.nets
    return drain == source == body


def stages_of(devices):
    """The devices that drive each net, in netlist order.

    A device whose output is only a stack node of another device joins that device's stage.
    """
    def output(d):
        drain, gate, source, body = d.nets
        return source if drain in SUPPLIES else drain

    stage_of = {}
    for d in devices:
        stage_of[id(d)] = output(d)
    changed = True
    while changed:
        changed = False
        for d in devices:
            for e in devices:
                if e is not d and stage_of[id(d)] != stage_of[id(e)] and \
                        stage_of[id(d)] in (e.nets[0], e.nets[2]) and output(e) != stage_of[id(d)]:
                    stage_of[id(d)] = stage_of[id(e)]
                    changed = True
    stages = {}
    for d in devices:
        stages.setdefault(stage_of[id(d)], []).append(d)
    return stages


def driver_lines(devices):
    """Each tree of stages as one line of columns, the line that drives g last.

    The main path runs left to right from the input stage, each side branch leads off to the
    left of it in reverse, and a stage with an input of its own (r1_n) sits just left of the
    first stage it drives. Every net then spans its own column and the next one or two.
    """
    stages = stages_of(devices)
    children = {n: [m for m in stages if m != n and any(d.nets[1] == n for d in stages[m])]
                for n in stages}

    def size(n, seen=()):
        if n in seen:
            return 0.0
        own = sum(d.params.get("w", 0) for d in stages[n])
        return own + sum(size(m, seen + (n,)) for m in children[n])

    # trees: stages joined through gates
    tree = {n: n for n in stages}

    def root_of(n):
        while tree[n] != n:
            n = tree[n]
        return n

    for n in stages:
        for m in children[n]:
            tree[root_of(m)] = root_of(n)
    members = {}
    for n in stages:
        members.setdefault(root_of(n), []).append(n)

    lines = []
    for group in members.values():
        driven = {m for n in group for m in children[n]}
        roots = sorted((n for n in group if n not in driven), key=lambda n: -size(n))

        def follow(n, taken):
            chain = [n]
            while True:
                free = [m for m in children[chain[-1]] if m not in taken and m not in chain]
                if not free:
                    return chain
                chain.append(max(free, key=size))

        line = follow(roots[0], ())
        for n in list(line):
            for m in sorted(children[n], key=size, reverse=True):
                if m not in line:
                    line = follow(m, line)[::-1] + line
        rest = [n for n in group if n not in line]
        while rest:
            for n in rest:
                loads = [line.index(m) for m in children[n] if m in line]
                drivers = [line.index(m) for m in line if n in children[m]]
                if loads:
                    line.insert(min(loads), n)
                elif drivers:
                    line.insert(max(drivers) + 1, n)
                else:
                    continue
                rest.remove(n)
                break
            else:
                raise LayoutError(f"driver stage {rest[0]} joins no line")
        lines.append([stages[n] for n in line])

    # g's line on top, next to hp_sw and hp_dis: range 0 and the core bench run on it
    lines.sort(key=lambda line: any(d.nets[0] == "g" or d.nets[2] == "g"
                                    for stage in line for d in stage))
    return lines


def driver_rows(devices):
    """Decap rows first, then one pair of logic rows a line (NMOS and PMOS facing one channel)."""
    decap = [d for d in devices if is_decap(d) or d.model == "rppd"]
    logic = [d for d in devices if d not in decap]

    rows = []
    blocks = []
    for device in decap:
        blocks += pieces(device) if device.model != "rppd" else \
            [resistor(device, device.path.replace(".", "_"))]

    # the decaps' fingers are tens of um long: taps as tall as the row keep every part of
    # them within reach of the columns beside them
    height = max([d.um("w") / int(d.params.get("ng", 1)) for d in decap if d.model != "rppd"],
                 default=1.0)
    row = Row("n", height)
    for block in blocks:
        if not row.fits(block):
            row.close()
            rows.append(row)
            row = Row("n", height)
        row.add(block)
    if row.items:
        row.close()
        rows.append(row)
    if len(rows) % 2:
        row = Row("n")
        row.add_tap()
        rows.append(row)

    # one column a stage, PMOS over NMOS, so that a stage's output meets the next stage's gates
    for k, line in enumerate(driver_lines(logic)):
        pair = {"n": Row("n"), "VDDD": Row("VDDD")}
        for stage in line:
            blocks = {"n": [], "VDDD": []}
            for device in stage:
                well = device.nets[3] if device.model == "sg13_lv_pmos" else "n"
                if well not in ("n", "VDDD"):
                    raise LayoutError(f"{device.path}: driver PMOS body {well} is not VDDD")
                blocks[well] += pieces(device)

            # taps between columns, not inside one, to keep the stage's output short
            for well, row in pair.items():
                width = sum(b.extent()[1] - b.extent()[0] + GAP for b in blocks[well])
                if blocks[well] and row.last_tap is not None and \
                        row.cursor + width - row.last_tap > TAP_SPAN:
                    row.add_tap()
                for block in blocks[well]:
                    row.add(block)
            cursor = max(pair["n"].cursor, pair["VDDD"].cursor)
            pair["n"].cursor = pair["VDDD"].cursor = cursor
        for r in pair.values():
            r.close()
            if r.cursor > ROW_WIDTH:
                raise LayoutError(f"a driver line needs {r.cursor:.1f} um, more than the row")
        rows += [pair["n"], pair["VDDD"]] if k % 2 == 0 else [pair["VDDD"], pair["n"]]
    return rows


# ---------------------------------------------------------------- hand blocks

def resistor_string(device, tag):
    """A charging resistor as unit rppd in series, with a shorted dummy at each end."""
    first, second, width, length = rppd_terminals(device, "a charging resistor must be an rppd")
    units = max(2, round(length / RESISTOR_UNIT_UM))
    unit = length / units
    block = Block(tag, -0.80, unit + 0.80)
    block.device = device.path
    pitch = width + 1.0
    xs = [0.6 + k * pitch for k in range(units + 2)]
    for x in xs:
        block.pcell("rppd", {"w": fmt(width), "l": fmt(unit)}, x, 0.0)
    heads = {"bottom": (-0.43, -0.13), "top": (unit + 0.13, unit + 0.43)}

    def link(k, side):
        y1, y2 = heads[side]
        block.box("m1", xs[k] + 0.02, y1, xs[k + 1] + width - 0.02, y2)

    # series units alternate their links between the bottom and the top heads
    for k in range(1, units):
        link(k, "bottom" if k % 2 else "top")
    free = {1: "top", units: "top" if (units - 1) % 2 == 1 else "bottom"}

    # end dummies: heads tied together and to the neighbouring terminal
    for k, side in ((0, free[1]), (units + 1, free[units])):
        outer = xs[k] - 0.5 if k == 0 else xs[k] + width + 0.2
        block.box("m1", outer, heads["bottom"][0], outer + 0.3, heads["top"][1])
        for y1, y2 in heads.values():
            block.box("m1", min(outer, xs[k] + 0.02), y1,
                      max(outer + 0.3, xs[k] + width - 0.02), y2)
        link(0 if k == 0 else units, side)

    # terminal pins
    for k, net in ((1, first), (units, second)):
        x = xs[k] + width / 2
        if free[k] == "top":
            block.box("m2", x - PIN_W / 2, unit + 0.135, x + PIN_W / 2, block.yhi)
            block.vias("via1", x - 0.095, unit + 0.185, x + 0.095, unit + 0.375)
            block.pin(net, x, PIN_W, "up")
        else:
            block.box("m2", x - PIN_W / 2, -0.80, x + PIN_W / 2, -0.135)
            block.vias("via1", x - 0.095, -0.375, x + 0.095, -0.185)
            block.pin(net, x, PIN_W, "down")
    return block


def gate_pads(block, xs, y_bar, width=0.30):
    """Poly pads with one contact each at y_bar (bottom of a 0.30 pad)."""
    for x in xs:
        block.box("poly", x - width / 2, y_bar, x + width / 2, y_bar + 0.30)
        block.box("cont", x - 0.08, y_bar + 0.07, x + 0.08, y_bar + 0.23)


def strip_stack(block, strips, nets, top):
    """Source and drain strips up to Metal2, a net's neighbouring strips merged into one run."""
    centre = [(s[0] + s[2]) / 2 for s in strips]
    for c in centre:
        block.box("m1", c - 0.13, 0.0, c + 0.13, top)
        block.vias("via1", c - 0.095, 0.08, c + 0.095, top - 0.05)
    runs = []
    k = 0
    while k < len(centre):
        j = k
        while j + 1 < len(centre) and nets[j + 1] == nets[k]:
            j += 1
        runs.append((nets[k], centre[k] - 0.13, centre[j] + 0.13))
        block.box("m2", centre[k] - 0.13, 0.03, centre[j] + 0.13, top)
        k = j + 1
    return runs


def strap(block, runs, net, y1, y2):
    """A Metal3 bar from y1 to y2 across the strips, joined to the runs of one net."""
    block.box("m3", runs[0][1], y1, runs[-1][2], y2)
    for run_net, x1, x2 in runs:
        if run_net == net:
            block.vias("via2", x1 + 0.035, y1 + 0.05, x2 - 0.035, y2 - 0.05)


def discharge(devices):
    """hp_dis: each segment interdigitated with its half-size dummy, (seg, dummy, seg) units."""
    by_path = {d.path: d for d in devices}
    regions = []
    for seg_path, dummy_path in DIS_PAIRS:
        if seg_path not in by_path or dummy_path not in by_path:
            raise LayoutError(f"discharge pair {seg_path}, {dummy_path} not in the schematic")
        seg, dummy = by_path[seg_path], by_path[dummy_path]
        drain, gate, source, body = seg.nets
        if {drain, source} != {"vs", "VSS"} or body != "VSS":
            raise LayoutError(f"{seg.path}: a discharge segment must join vs and VSS")
        if dummy.nets[0] != "vs" or dummy.nets[2] != "vs":
            raise LayoutError(f"{dummy.path}: a dummy must have drain and source on vs")
        ng_seg, ng_dummy = int(seg.params.get("ng", 1)), int(dummy.params.get("ng", 1))
        if ng_seg != 2 * ng_dummy:
            raise LayoutError(f"{seg.path}: {ng_seg} fingers against {ng_dummy} of its dummy")
        for d in (seg, dummy):
            if abs(d.um("l") - seg.um("l")) > 1e-6:
                raise LayoutError(f"{d.path}: length differs from its pair")
        regions.append((gate, dummy.nets[1], ng_dummy, seg.um("w") / ng_seg,
                        dummy.um("w") / ng_dummy))
    finger = regions[0][3]
    length = by_path[DIS_PAIRS[0][0]].um("l")
    for r in regions:
        if abs(r[3] - finger) > 1e-6 or abs(r[4] - finger) > 1e-6:
            raise LayoutError("discharge segments and dummies must share one finger width")

    # the base segment in the middle of the range-1 segment's units
    base, wide = regions[0], regions[1]
    left = wide[2] // 2
    order = [(wide[0], wide[1])] * left + [(base[0], base[1])] * base[2] + \
        [(wide[0], wide[1])] * (wide[2] - left)
    fingers = 3 * len(order)
    block = Block("dis", -1.30, finger + 0.5, flippable=False)
    pcell = block.pcell("nmos", {"w": fmt(finger * fingers), "l": fmt(length), "ng": fingers})
    strips = shapes_of(pcell, "m1")
    polys = shapes_of(pcell, "poly")
    if len(strips) != fingers + 1:
        raise LayoutError("discharge PCell strip count")
    top = strips[0][3]
    centre = [(p[0] + p[2]) / 2 for p in polys]

    # device of each finger, for the tap check
    owner = {}
    for (seg_path, dummy_path), region in zip(DIS_PAIRS, regions):
        owner[region[0]], owner[region[1]] = seg_path, dummy_path
    bounds = [-math.inf] + [(s[0] + s[2]) / 2 for s in strips[1:-1]] + [math.inf]
    for u, (seg_gate, dummy_gate) in enumerate(order):
        for f, gate in enumerate((seg_gate, dummy_gate, seg_gate)):
            k = 3 * u + f
            block.parts.append((bounds[k], bounds[k + 1], owner[gate]))

    # gates: segments on contacted pads, dummies on a poly bar below them
    gate_pads(block, [centre[3 * u + f] for u in range(len(order)) for f in (0, 2)], -0.48)
    for u in range(len(order)):
        p = polys[3 * u + 1]
        block.box("poly", p[0], -0.70, p[2], -0.18)
    runs = []
    for u, nets in enumerate(order):
        if runs and runs[-1][0] == nets:
            runs[-1][2] = u
        else:
            runs.append([nets, u, u])
    for (seg_gate, dummy_gate), u1, u2 in runs:
        x1, x2 = centre[3 * u1] - 0.15, centre[3 * u2 + 2] + 0.15
        block.box("m1", x1, -0.46, x2, -0.20)
        d1, d2 = centre[3 * u1 + 1] - 0.15, centre[3 * u2 + 1] + 0.15
        block.box("poly", d1, -1.00, d2, -0.70)
        block.box("m1", d1, -0.98, d2, -0.72)
        block.vias("cont", d1 + 0.07, -0.93, d2 - 0.07, -0.77)
        for u in range(u1, u2 + 1, 2):
            x = centre[3 * u]
            block.box("m2", x - PIN_W / 2, -1.30, x + PIN_W / 2, -0.185)
            block.vias("via1", x - 0.095, -0.425, x + 0.095, -0.235)
            block.pin(seg_gate, x, PIN_W, "down")
            x = centre[3 * u + 1]
            block.box("m2", x - PIN_W / 2, -1.30, x + PIN_W / 2, -0.705)
            block.vias("via1", x - 0.095, -0.945, x + 0.095, -0.755)
            block.pin(dummy_gate, x, PIN_W, "down")

    # strips: VSS at unit edges, vs inside; VSS above the middle, vs below it up to Metal5
    nets = ["VSS" if k % 3 == 0 else "vs" for k in range(fingers + 1)]
    runs = strip_stack(block, strips, nets, top)
    x1, x2 = runs[0][1], runs[-1][2]
    strap(block, runs, "vs", 0.03, top / 2 - 0.2)
    strap(block, runs, "VSS", top / 2 + 0.2, top)
    block.via_stack("m3", "m5", x1, 0.0, x2, top / 2 - 0.2)
    block.via_stack("m3", "m4", x1, top / 2 + 0.2, x2, top)
    block.side_pins += [("vs", 0.0, top / 2 - 0.2, x2), ("VSS", top / 2 + 0.2, top, x2)]
    block.vs_m5 = (x1, 0.0, x2, top / 2 - 0.2)

    # substrate tap along the whole device, since the row's end taps leave its middle out of
    # reach; it is tied to the VSS Metal4 above the strips
    y_tap = top + 0.8
    tap_cell = block.pcell("ptap1", {"w": fmt(x2 - x1), "l": "1u"}, x1, y_tap)
    m1 = shapes_of(tap_cell, "m1")[0]
    block.via_stack("m1", "m4", x1 + m1[0], y_tap + m1[1], x1 + m1[2], y_tap + m1[3])
    block.box("m3", x1, top / 2 + 0.2, x2, y_tap + m1[3])
    block.box("m4", x1, top / 2 + 0.2, x2, y_tap + m1[3])
    block.yhi = y_tap + 1.5
    block.vss_m4 = (x1, top / 2 + 0.2, x2, y_tap + m1[3])
    return block


def bank_switch(device):
    """The bottom-plate switch: gate below, VSS strips to Metal4, bp strips to Metal3 above."""
    drain, gate, source, body = device.nets
    if device.model != "sg13_lv_nmos" or body != "VSS" or source != "VSS":
        raise LayoutError(f"{device.path}: the bank switch must be an NMOS with its source on VSS")
    ng = int(device.params.get("ng", 1))
    finger = device.um("w") / ng
    block = Block("bank_switch", -1.30, finger + 0.5, flippable=False)
    block.device = device.path
    pcell = block.pcell("nmos", {"w": fmt(device.um("w")), "l": fmt(device.um("l")), "ng": ng})
    strips = shapes_of(pcell, "m1")
    polys = shapes_of(pcell, "poly")
    top = strips[0][3]
    x1, x2 = polys[0][0], polys[-1][2]
    x1 = min(x1, (strips[0][0] + strips[0][2]) / 2 - 0.15)
    x2 = max(x2, (strips[-1][0] + strips[-1][2]) / 2 + 0.15)
    block.box("poly", x1, -0.48, x2, -0.18)
    block.box("m1", x1, -0.46, x2, -0.20)
    block.vias("cont", x1 + 0.07, -0.41, x2 - 0.07, -0.25)
    centre = [(s[0] + s[2]) / 2 for s in strips]
    for x in centre[0::2]:
        block.box("m2", x - PIN_W / 2, -1.30, x + PIN_W / 2, -0.185)
        block.vias("via1", x - 0.095, -0.425, x + 0.095, -0.235)
        block.pin(gate, x, PIN_W, "down")
    nets = [source if k % 2 == 0 else drain for k in range(ng + 1)]
    runs = strip_stack(block, strips, nets, top)
    s1, s2 = runs[0][1], runs[-1][2]
    strap(block, runs, source, 0.03, top / 2 - 0.2)
    strap(block, runs, drain, top / 2 + 0.2, top)
    block.via_stack("m3", "m4", s1, 0.0, s2, top / 2 - 0.2)
    block.box("m4", s1, top / 2 - 0.2, s2, top)
    block.bp_m3 = (s1, top / 2 + 0.2, s2, top)
    block.vss_m4 = (s1, 0.0, s2, top)
    return block


def bank(top, devices, x0, y0):
    """Ce0 and Ce1 units in a checkerboard; bottom plates down to Metal4 strips, two a column."""
    caps = [d for d in devices if d.model == "cap_cmim"]
    others = [d for d in devices if d.model != "cap_cmim" and d.path != BANK_SWITCH]
    if others:
        raise LayoutError(f"{others[0].path}: no place for it in the bank")
    nets = sorted({d.nets[1] for d in caps}, key=lambda n: n != "VSS")
    if len(nets) != 2 or nets[0] != "VSS" or any(d.nets[0] != "vs" for d in caps):
        raise LayoutError("the bank must be units from vs to VSS and from vs to one switched plate")
    groups = [[d for d in caps if d.nets[1] == n] for n in nets]
    if len(groups[0]) != len(groups[1]) or len(caps) % 2:
        raise LayoutError("the bank interleaves equal numbers of Ce0 and Ce1 units only")
    sizes = {(round(d.um("w"), 4), round(d.um("l"), 4)) for d in caps}
    if len(sizes) != 1:
        raise LayoutError("the bank's units must all be the same size")
    width, length = sizes.pop()
    cols = len(caps) // 2
    plate_w, plate_h = width + 1.2, length + 1.2
    pitch_x, pitch_y = plate_w + 0.6, plate_h + 0.6
    strip = min(6.0, plate_w / 2 - 0.3)

    for i in range(cols):
        px = x0 + i * pitch_x
        left = (px, px + strip)
        right = (px + plate_w - strip, px + plate_w)
        for j in range(2):
            py = y0 + j * pitch_y
            on_vss = (i + j) % 2 == 0
            top.pcell("cmim", {"w": fmt(width), "l": fmt(length)}, px + 0.6, py + 0.6)
            # ring vias over the plate's own strip
            if on_vss:
                top.vias("via4", px + 0.205, py + 0.6, px + 0.395, py + plate_h - 0.6)
                xs = (px + 0.6, left[1] - 0.05)
            else:
                top.vias("via4", px + plate_w - 0.395, py + 0.6, px + plate_w - 0.205,
                         py + plate_h - 0.6)
                xs = (right[0] + 0.05, px + plate_w - 0.6)
            top.vias("via4", xs[0], py + 0.205, xs[1], py + 0.395)
            top.vias("via4", xs[0], py + plate_h - 0.395, xs[1], py + plate_h - 0.205)
        # VSS strip down to the bus below the bank, bp strip onto the Metal3 bus
        top.box("m4", left[0], y0 - 3.0, left[1], y0 + pitch_y + plate_h)
        top.box("m4", right[0], y0, right[1], y0 + pitch_y + plate_h)
        top.vias("via3", right[0] + 0.05, y0 + 0.55, right[1] - 0.05, y0 + 3.45)

    x1, x2 = x0, x0 + cols * pitch_x - 0.6
    top.box("m3", x1, y0 + 0.5, x2, y0 + 3.5)
    top.box("m4", x1, y0 - 3.0, x2, y0 - 0.6)
    # one top-plate sheet; it reaches down over the discharge device
    return {"x1": x1, "x2": x2, "y1": y0, "y2": y0 + pitch_y + plate_h,
            "tm1": (x0 + 0.65, x0 + cols * pitch_x - 0.6 - 0.65), "bp": nets[1]}


# ---------------------------------------------------------------- routing

TRACK = {"VSS": 1.2, "VDDD": 1.2, "VDDA": 0.8, "g": 0.6, "gx": 0.6, "gb": 0.4, "gxb": 0.4}
TRUNK = {"VSS": 3.0, "VDDD": 3.0, "VDDA": 1.5, "vs": 1.5}
TRUNK_ORDER = ("vs", "VSS", "VDDD", "VDDA", "r1", "r1_n", "a")
JUMPER = {"g": 0.8, "gx": 0.8, "gb": 0.5, "gxb": 0.5}
SPACE = 0.3
END_SPACE = 0.4


class Channel:
    """Metal3 tracks between two rows; Metal2 risers from below, Metal4 from above.

    Nets whose spans do not overlap share a track, so a channel is as high as its busiest point.
    """

    def __init__(self):
        self.below = {}
        self.above = {}
        self.spans = {}
        self.slots = []
        self.tracks = {}
        self.local = set()

    def nets(self):
        return set(self.below) | set(self.above)

    def span(self, net):
        """The x range of a net's pins."""
        pins = self.below.get(net, []) + self.above.get(net, [])
        x1 = min(p.x - p.width / 2 for p in pins) - 0.05
        x2 = max(p.x + p.width / 2 for p in pins) + 0.05
        return x1, x2

    def pack(self, spans):
        """Nets led mostly from below take the lower tracks, to keep the risers short."""
        self.spans = spans
        order = sorted(self.nets(), key=lambda n: (len(self.above.get(n, [])) -
                                                    len(self.below.get(n, [])), n))
        self.slots = []
        for net in order:
            x1, x2 = spans[net]
            for slot in self.slots:
                if all(x2 + END_SPACE <= spans[m][0] or x1 >= spans[m][1] + END_SPACE
                       for m in slot):
                    slot.append(net)
                    break
            else:
                self.slots.append([net])

    def height(self):
        if not self.slots:
            return 1.0
        return 0.3 + sum(max(TRACK.get(n, 0.3) for n in slot) for slot in self.slots) + \
            SPACE * (len(self.slots) - 1) + 0.3 + 0.7

    def draw(self, top, y_lo, y_hi):
        y = y_lo + 0.3
        for slot in self.slots:
            for net in slot:
                width = TRACK.get(net, 0.3)
                x1, x2 = self.spans[net]
                self.tracks[net] = [x1, x2, y, y + width]
                top.box("m3", x1, y, x2, y + width)
            y += max(TRACK.get(n, 0.3) for n in slot) + SPACE
        for net, pins in self.below.items():
            t = self.tracks[net]
            for p in pins:
                top.box("m2", p.x - p.width / 2, y_lo, p.x + p.width / 2, t[3])
                top.vias("via2", p.x - 0.095, t[2] + (t[3] - t[2]) / 2 - 0.095,
                         p.x + 0.095, t[2] + (t[3] - t[2]) / 2 + 0.095)
        for net, pins in self.above.items():
            t = self.tracks[net]
            for p in pins:
                x1, x2 = p.x - p.width / 2, p.x + p.width / 2
                top.box("m2", x1, y_hi - 0.65, x2, y_hi)
                top.box("m3", x1, y_hi - 0.65, x2, y_hi - 0.05)
                top.vias("via2", p.x - 0.095, y_hi - 0.445, p.x + 0.095, y_hi - 0.255)
                top.vias("via3", p.x - 0.095, y_hi - 0.445, p.x + 0.095, y_hi - 0.255)
                top.box("m4", x1, t[2], x2, y_hi - 0.05)
                yc = (t[2] + t[3]) / 2
                top.vias("via3", p.x - 0.095, yc - 0.095, p.x + 0.095, yc + 0.095)


def plan_routes(channels, sides, left, right):
    """Track spans, trunks and jumpers, all decided in x before the rows are stacked.

    Supplies and ports get a Metal4 trunk at the side, as the level above meets them there. Every
    other net that reaches more than one channel gets a Metal4 jumper straight up through the
    rows, near its pins, so that the driver's outputs run the shortest way to their loads.
    """
    spans = [{net: channel.span(net) for net in channel.nets()} for channel in channels]
    reach = {}
    for k, channel in enumerate(channels):
        for net in channel.nets():
            reach.setdefault(net, []).append(k)

    # a supply that only ties a few gates in a signal channel drops to its own supply channel
    # next door, so that no supply track runs the length of the signal channel
    local = []
    for net in SUPPLIES:
        for k in reach.get(net, []):
            width = spans[k][net][1] - spans[k][net][0]
            nearby = [j for j in (k - 1, k + 1) if j in reach[net] and
                      spans[j][net][1] - spans[j][net][0] > 2 * width]
            if nearby and width < 0.4 * (right - left):
                j = max(nearby, key=lambda j: spans[j][net][1] - spans[j][net][0])
                local.append((net, min(j, k), max(j, k), k))
    dropped = {(net, k) for net, _, _, k in local}
    for net, _, _, k in local:
        channels[k].local.add(net)

    # trunks, each on the side nearer its pins; the hand row's side pins lead right
    side_nets = set(sides)
    trunk_nets = [n for n in set(reach) | side_nets if n in PORTS]
    trunk_nets.sort(key=lambda n: (TRUNK_ORDER.index(n) if n in TRUNK_ORDER else 99, n))
    middle = (left + right) / 2
    edge = {"left": left - 1.0, "right": right + 1.0}
    trunks = {}
    for net in trunk_nets:
        centres = [sum(spans[k][net]) / 2 for k in reach.get(net, [])]
        centre = sum(centres) / len(centres) if centres else right
        side = "right" if net in side_nets or centre >= middle else "left"
        width = TRUNK.get(net, 0.5)
        if side == "right":
            trunks[net] = (edge["right"], edge["right"] + width)
            edge["right"] += width + 0.6
        else:
            trunks[net] = (edge["left"] - width, edge["left"])
            edge["left"] -= width + 0.6
        for k in reach.get(net, []):
            if (net, k) not in dropped:
                x1, x2 = spans[k][net]
                spans[k][net] = (min(x1, trunks[net][0]), max(x2, trunks[net][1]))

    # jumpers: the place that adds least track, clear of the Metal4 risers in their way
    wanted = [(net, reach[net][0], reach[net][-1], None) for net in sorted(reach)
              if net not in trunks and len(reach[net]) > 1]
    jumpers = []
    for net, k1, k2, tied in wanted + local:
        half = JUMPER.get(net, 0.4) / 2
        margin = half + 0.3
        blocked = []
        for k in range(k1, k2 + 1):
            for pins in channels[k].above.values():
                blocked += [(p.x - p.width / 2 - margin, p.x + p.width / 2 + margin) for p in pins]
        for _, x, w, j1, j2 in jumpers:
            if j1 <= k2 and k1 <= j2:
                blocked.append((x - w / 2 - margin, x + w / 2 + margin))
        joined = [k for k in reach[net] if k1 <= k <= k2]
        # a supply's jumper is placed by its few pins alone; its other end lands on a long track
        placed_by = [tied] if tied is not None else joined

        def cost(x):
            return sum(max(0.0, spans[k][net][0] - x + half, x + half - spans[k][net][1])
                       for k in placed_by)

        steps = int((right - left) / 0.05)
        candidates = sorted((left + 0.05 * i for i in range(steps + 1)), key=lambda x: (cost(x), x))
        for x in candidates:
            if all(x <= b1 or x >= b2 for b1, b2 in blocked):
                break
        else:
            raise LayoutError(f"no room for the jumper of {net}")
        x = snap(x) / 1000
        jumpers.append((net, x, 2 * half, k1, k2))
        for k in joined:
            x1, x2 = spans[k][net]
            spans[k][net] = (min(x1, x - half), max(x2, x + half))

    for k, channel in enumerate(channels):
        for net, (x1, x2) in spans[k].items():
            if x2 - x1 < 0.6:
                spans[k][net] = ((x1 + x2) / 2 - 0.3, (x1 + x2) / 2 + 0.3)
        channel.pack(spans[k])
    return trunks, jumpers


def assemble(devices):
    drv = [d for d in devices if d.block == "hp_drv"]
    sw = [d for d in devices if d.block == "hp_sw"]
    dis = [d for d in devices if d.block == "hp_dis"]
    bank_devices = [d for d in devices if d.block == "hp_bank"]
    known = set(map(id, drv + sw + dis + bank_devices))
    for d in devices:
        if id(d) not in known:
            raise LayoutError(f"{d.path}: block {d.block} has no place in the floorplan")

    rows = driver_rows(drv)

    # charging switches over their resistor strings
    strings, switches = Row("n"), Row("VDDA")
    for device in sw:
        if device.path in CHARGE_RESISTORS:
            strings.add(resistor_string(device, device.path.replace(".", "_")))
        elif device.model == "sg13_lv_pmos" and device.nets[3] == "VDDA":
            for block in pieces(device):
                switches.add(block)
        else:
            raise LayoutError(f"{device.path}: no place for it among the charging switches")
    strings.close()
    switches.close()
    rows += [strings, switches]

    # the discharge device and the bank switch under the bank
    by_path = {d.path: d for d in devices}
    used = {p for pair in DIS_PAIRS for p in pair}
    for d in dis:
        if d.path not in used:
            raise LayoutError(f"{d.path}: hp_dis holds only the listed segments and dummies")
    if BANK_SWITCH not in by_path:
        raise LayoutError(f"{BANK_SWITCH} is not in the schematic")
    switch_block = bank_switch(by_path[BANK_SWITCH])
    dis_block = discharge(dis)
    hand = Row("n")
    hand.add(switch_block)
    hand.add(dis_block)
    hand.close()
    if len(rows) % 2:
        raise LayoutError("the hand row must fall on an even row")
    rows.append(hand)

    top = Cell(TOP)

    # orientation and channels
    channels = [Channel() for _ in range(len(rows) + 1)]
    for k, row in enumerate(rows):
        row.mirrored = k % 2 == 1
        for block, x in row.items:
            flip = row.mirrored and block.flippable
            if row.mirrored and not block.flippable:
                raise LayoutError(f"{block.cell.name} cannot be mirrored")
            for pin in block.pins:
                side = pin.side if not flip else ("down" if pin.side == "up" else "up")
                channel = channels[k] if side == "down" else channels[k + 1]
                where = channel.above if side == "down" else channel.below
                where.setdefault(pin.net, []).append(Pin(pin.net, x + pin.x, pin.width, side))
    last = len(rows)
    if channels[last].nets():
        raise LayoutError("pins above the hand row would run into the bank")

    # routes in x
    hand_row = rows[-1]
    sides = [net for block, _ in hand_row.items for net, *_ in block.side_pins]
    left = min(x + b.extent()[0] for row in rows for b, x in row.items)
    right = max(x + b.extent()[1] for row in rows for b, x in row.items)
    trunks, jumpers = plan_routes(channels[:last], sides, left, right)

    # rows upward
    y = 0.0
    for k, row in enumerate(rows):
        y_lo = y
        y += channels[k].height()
        channels[k].y = (y_lo, y)
        # each block against its signal side of the band: short pins where load matters
        height = max(b.yhi - b.ylo for b, _ in row.items)
        row.band = (y, y + height)
        row.bases = []
        for block, x in row.items:
            flip = row.mirrored and block.flippable
            signal_up = any(p.side == "up" and p.net not in SUPPLIES for p in block.pins)
            offset = height - block.yhi if signal_up else -block.ylo
            base = y + height - offset if flip else y + offset
            row.bases.append(base)
            top.place(block, x, base, mirror=flip)
            for pin in block.pins:
                edge = block.yhi if pin.side == "up" else block.ylo
                g_edge = base - edge if flip else base + edge
                up = (pin.side == "up") != flip
                band_edge = row.band[1] if up else row.band[0]
                if abs(band_edge - g_edge) > 1e-6:
                    top.box("m2", x + pin.x - pin.width / 2, g_edge, x + pin.x + pin.width / 2,
                            band_edge)
        y = row.band[1]
        if row.well():
            x1 = min(x + b.extent()[0] for b, x in row.items)
            x2 = max(x + b.extent()[1] for b, x in row.items)
            top.box("nwell", x1, row.band[0] - 0.1, x2, row.band[1] + 0.1)
    for k in range(last):
        channels[k].draw(top, channels[k].y[0], channels[k].y[1])

    # trunks at the side, joined to their tracks by the tracks themselves
    groups = {}
    for channel in channels[:last]:
        for net in channel.nets() - channel.local:
            groups.setdefault(net, []).append(channel.tracks[net])
    for (block, x), base in zip(hand_row.items, hand_row.bases):
        for net, y1, y2, x_from in block.side_pins:
            groups.setdefault(net, []).append([x + x_from, x + x_from, base + y1, base + y2])
    for net, (t1, t2) in trunks.items():
        ys = []
        for seg in groups[net]:
            top.box("m3", min(seg[0], t1), seg[2], max(seg[1], t2), seg[3])
            top.vias("via3", t1 + 0.05, seg[2] + 0.05, t2 - 0.05, seg[3] - 0.05)
            ys += [seg[2], seg[3]]
        top.box("m4", t1, min(ys), t2, max(ys))
        if net in PORTS and net != "vs":
            top.label("m4", (t1 + t2) / 2, max(ys) - 0.2, net)

    # jumpers up through the rows
    for net, x, width, k1, k2 in jumpers:
        segs = [channels[k].tracks[net] for k in range(k1, k2 + 1) if net in channels[k].tracks]
        top.box("m4", x - width / 2, min(s[2] for s in segs), x + width / 2,
                max(s[3] for s in segs))
        for s in segs:
            top.vias("via3", x - width / 2 + 0.05, s[2] + 0.05, x + width / 2 - 0.05, s[3] - 0.05)

    # bank and the discharge loop
    y0 = hand_row.band[1] + 4.0
    info = bank(top, bank_devices, 0.0, y0)
    for (block, x), base in zip(hand_row.items, hand_row.bases):
        if block is dis_block:
            x1, y1, x2, y2 = block.vss_m4
            top.box("m4", x + x1, base + y2 - 0.5, x + x2, y0 - 2.9)
            x1, y1, x2, y2 = block.vs_m5
            top.vias("topvia1", x + x1 + 0.1, base + y1 + 0.1, x + x2 - 0.1, base + y2 - 0.1)
            tm1_bottom = base + y1 - 0.5
        if block is switch_block:
            x1, y1, x2, y2 = block.vss_m4
            top.box("m4", x + x1, base + y2 - 0.5, x + x2, y0 - 2.9)
            x1, y1, x2, y2 = block.bp_m3
            top.box("m3", x + x1, base + y2 - 0.5, x + x2, y0 + 3.4)
    t1, t2 = info["tm1"]
    top.box("tm1", t1, tm1_bottom, t2, info["y2"] - 0.65)
    top.label("tm1", (t1 + t2) / 2, info["y2"] - 3.0, "vs")
    return top


# ---------------------------------------------------------------- taps

TAP_REACH = 20.0
TOLERANCE = 0.005
TAPS = {"ptap1": "p", "ntap1": "n"}
BODIES = {"nmos": ("activ", "p"), "pmos": ("activ", "n"), "rppd": ("polyres", "p")}
POLYRES = LAYOUT.layer(128, 0)


def drawn_parts(top):
    """Device bodies and tap diffusions of the flattened core, as boxes in um.

    Devices are (box, tap kind, holder, transform); taps are (box, tap kind).
    """
    devices, taps = [], []

    def walk(cell, trans):
        for inst in cell.each_inst():
            child = LAYOUT.cell(inst.cell_index)
            where = trans * inst.cplx_trans
            if inst.cell_index in CELLS:
                walk(child, where)
                continue
            name = child.basic_name()
            if name in TAPS:
                layer = LAYERS["activ"]
            elif name in BODIES:
                layer = POLYRES if BODIES[name][0] == "polyres" else LAYERS["activ"]
            else:
                continue
            region = db.Region(child.begin_shapes_rec(layer)).merged()
            for polygon in region.each():
                box = polygon.bbox().transformed(where)
                um = (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                if name in TAPS:
                    taps.append((um, TAPS[name]))
                else:
                    devices.append((um, BODIES[name][1], CELLS[cell.cell_index()], where))

    walk(top.cell, db.ICplxTrans())
    return devices, taps


def box_distance(x, y, box):
    dx = max(box[0] - x, 0.0, x - box[2])
    dy = max(box[1] - y, 0.0, y - box[3])
    return math.hypot(dx, dy)


def farthest_point(box, taps):
    """The point of a box farthest from its nearest tap, and that distance, within TOLERANCE.

    Branch and bound on halves of the box: a part can be no farther from a tap than its
    farthest corner is, so a part is split only while that bound beats the best point found.
    """
    def corners(x1, y1, x2, y2):
        return ((x1, y1), (x1, y2), (x2, y1), (x2, y2))

    reach = min(max(box_distance(x, y, t) for x, y in corners(*box)) for t in taps)
    near = [t for t in taps if max(t[0] - box[2], 0.0, box[0] - t[2]) <= reach and
            max(t[1] - box[3], 0.0, box[1] - t[3]) <= reach]

    def bound(part):
        return min(max(box_distance(x, y, t) for x, y in corners(*part)) for t in near)

    best = max((min(box_distance(x, y, t) for t in near), x, y) for x, y in corners(*box))
    queue = [(-bound(box), box)]
    while queue:
        limit, part = heapq.heappop(queue)
        if -limit <= best[0] + TOLERANCE:
            break
        x1, y1, x2, y2 = part
        if x2 - x1 >= y2 - y1:
            middle = (x1 + x2) / 2
            halves = ((x1, y1, middle, y2), (middle, y1, x2, y2))
        else:
            middle = (y1 + y2) / 2
            halves = ((x1, y1, x2, middle), (x1, middle, x2, y2))
        for half in halves:
            for x, y in corners(*half):
                best = max(best, (min(box_distance(x, y, t) for t in near), x, y))
            limit = bound(half)
            if limit > best[0] + TOLERANCE:
                heapq.heappush(queue, (-limit, half))
    return best


def tap_distances(top):
    """Every device's largest distance to a tap of its kind, largest first.

    A PMOS counts only the n-well taps in its own well, since each well is its own supply.
    """
    devices, taps = drawn_parts(top)
    wells = db.Region(top.cell.begin_shapes_rec(LAYERS["nwell"])).merged()
    results = []
    for box, kind, holder, where in devices:
        candidates = [t for t, k in taps if k == kind]
        if kind == "n":
            probe = db.Region(dbox(*box))
            well = wells.interacting(probe)
            candidates = [t for t in candidates if not db.Region(dbox(*t)).inside(well).is_empty()]
        if not candidates:
            raise LayoutError(f"{holder.device}: no {kind}-type tap for it at all")
        distance, x, y = farthest_point(box, candidates)
        local = where.inverted() * db.Point(round(x * 1000), round(y * 1000))
        name = holder.device
        for x1, x2, path in holder.parts:
            if x1 <= local.x / 1000 <= x2:
                name = path
        results.append((distance, name, x, y))
    return sorted(results, reverse=True)


def main():
    devices = read_core()
    top = assemble(devices)
    distances = tap_distances(top)
    worst, name, x, y = distances[0]
    print(f"{TOP}: farthest device point from its tap {worst:.2f} um ({name} at {x:.2f}, {y:.2f})")
    over = [r for r in distances if r[0] > TAP_REACH]
    if over:
        names = ", ".join(sorted({r[1] for r in over}))
        raise LayoutError(f"{names} more than {TAP_REACH:g} um from a tap (up to {worst:.2f} um "
                          f"at {x:.2f}, {y:.2f})")
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    LAYOUT.write(OUTPUT)
    box = top.cell.bbox()
    print(f"{TOP}: {len(devices)} devices, {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um"
          f" -> {OUTPUT}")


if __name__ == "__main__":
    try:
        main()
    except LayoutError as error:
        sys.exit(f"hp_core layout: {error}")
