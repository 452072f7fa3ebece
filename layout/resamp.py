"""Residue amplifier layout from the SG13_dev PCells, written to build/gds/resamp.gds."""

import os
import re
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "resamp.spice"
GDS = ROOT / "build" / "gds" / "resamp.gds"
TECHNOLOGY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"

ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
LABEL = 25

# spacings in nm
CUT = 190
GAP = 600          # between neighbouring items of one kind
WELL_GAP = 3600    # between wells of different nets, clear of the derived nBuLay
KIND_GAP = 2400    # between an NWell and NMOS, resistors or capacitors
TRACK = 200
POWER_TRACK = 600
SPACE = 250        # metal edge to edge in the channels
POWER = {"VDDA", "VDDD", "VSS"}
PAIRS = [("GP", "GN"), ("BOTP", "BOTN"), ("VSHP", "VSHN"), ("DP", "DN"), ("SP", "SN"), ("OUTP", "OUTN"),
         ("BGP", "BGN")]
HOLD_TRACKS = ("GP", "HOLD", "GN")
TAP_REACH = 12000  # latch-up rules ask for a tie within 20 um


def grid(value):
    return value // 10 * 10


def um(value):
    return int(round(float(value) * 1000))


def si(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


# schematic

def read_schematic():
    devices, ports = {}, []
    inside = False
    for raw in SCHEMATIC.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line.lower().startswith(".subckt resamp"):
            inside, ports = True, line.split()[2:]
            continue
        if line.lower().startswith(".ends"):
            inside = False
        if not inside or not line or line[0] in "*+" or line[0] not in "xX":
            continue
        words = line.split()
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        nets = [word.upper() for word in words[1:] if "=" not in word]
        devices[words[0].upper()] = (nets.pop().lower(), nets, params)
    return devices, ports


DEVICES, PORTS = read_schematic()


# kit cells

class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.cache = {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cache[key]

    def boxes(self, cell, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        found = set()
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_box() or shapes.shape().is_polygon():
                box = shapes.shape().bbox().transformed(shapes.trans())
                found.add((box.left, box.bottom, box.right, box.top))
            shapes.next()
        return sorted(found)


# macros: shapes in local coordinates, pins as (net, x, y) where a Metal2 riser starts

class Macro:
    def __init__(self, kind, name=""):
        self.kind, self.name = kind, name
        self.shapes, self.cells, self.pins = [], [], []
        self.extent = pya.Box()
        self.body = None

    def box(self, layer, x0, y0, x1, y1):
        box = pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.shapes.append((layer, box))
        self.extent += box

    def place(self, cell, trans=pya.Trans()):
        self.cells.append((cell, trans))
        self.extent += cell.bbox().transformed(trans)

    def cut(self, layer, x, y, size=CUT):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def pad(self, layer, x, y, wide=290, high=290):
        self.box(layer, x - wide // 2, y - high // 2, x + wide // 2, y + high // 2)

    def pin(self, net, x, y, lower=M1):
        """A Via1 onto Metal1 at (x, y), or a stack up from Metal5, where the net's riser starts."""
        if lower == M1:
            self.cut(V1, x, y)
        else:
            for metal in (M4, M3):
                self.pad(metal, x, y, 300, 500)
            for via in (V4, V3, V2):
                self.cut(via, x, y)
        self.pad(M2, x, y, 200, 290)
        self.pins.append((net, x, y))


def mos(kit, name, nets=None, w=None, ng=None):
    model, (drain, gate, source, body), params = DEVICES[name]
    drain, gate, source = nets or (drain, gate, source)
    width = w or params["w"]
    fingers = ng or params.get("ng", "1")
    kind = "pmos" if "pmos" in model else "nmos"
    cell = kit.cell(kind, w=width, l=params["l"], ng=str(fingers))
    macro = Macro(kind, name)
    macro.body = body
    macro.place(cell)

    active = pya.Box()
    for box in kit.boxes(cell, ACTIV):
        active += pya.Box(*box)
    strips = [box for box in kit.boxes(cell, M1) if box[3] - box[1] > 200]
    gates = kit.boxes(cell, POLY)
    top = max(box[3] for box in strips)
    bottom = min(box[1] for box in strips)
    gate_top = max(box[3] for box in gates)

    # gate bar over the finger ends
    contact_y = max(gate_top + 70, active.top + 140)
    bar_left, bar_right = gates[0][0] - 100, gates[-1][2] + 100
    macro.box(POLY, bar_left, gate_top, bar_right, contact_y + 230)
    count = max(1, (bar_right - bar_left - 300) // 340 + 1)
    first = grid((bar_left + bar_right) // 2) - (count - 1) * 170
    for index in range(count):
        x = first + index * 340
        macro.box(CONT, x - 80, contact_y, x + 80, contact_y + 160)
    metal_bottom = max(top + 180, contact_y - 50)
    metal_top = contact_y + 210
    gate_pin = active.left - 455
    macro.box(M1, active.left - 600, metal_bottom, bar_right, metal_top)
    level = grid((metal_bottom + metal_top) // 2)
    macro.pin(gate, gate_pin, level)

    # sources: strips down to a bar, then a riser on the right
    source_top = bottom - 200
    riser = strips[-1][2] + 300
    for box in strips[0::2]:
        macro.box(M1, box[0], source_top - 260, box[2], box[3])
    macro.box(M1, strips[0][0], source_top - 260, riser + 290, source_top)
    macro.box(M1, riser, source_top - 260, riser + 290, metal_top)
    macro.pin(source, riser + 145, level)

    # drains: Metal2 strap across the middle
    middle = grid((top + bottom) // 2)
    drains = strips[1::2]
    for box in drains:
        x = grid((box[0] + box[2]) // 2)
        if top - bottom > 600:
            macro.box(M1, x - 155, middle - 105, x + 155, middle + 105)
        else:
            macro.box(M1, x - 180, bottom, x + 180, top)  # a short strip needs the area (M1.d)
        macro.cut(V1, x, middle)
    centres = [grid((box[0] + box[2]) // 2) for box in drains]
    macro.box(M2, centres[0] - 145, middle - 130, centres[-1] + 145, middle + 130)
    centre = (active.left + active.right) // 2
    x = min(centres, key=lambda value: abs(value - centre))
    macro.pins.append((drain, x, middle))
    return macro


def rppd(kit, name=None, w="2u", l="2.2u", nets=("VSS", "VSS")):
    """Resistor with its first net on the upper contact; a dummy has both ends on one net."""
    if name:
        _, (upper, lower, _), params = DEVICES[name]
        w, l, nets = params["w"], params["l"], (upper, lower)
    cell = kit.cell("rppd", w=w, l=l, b="0")
    macro = Macro("res", name or "dummy")
    macro.place(cell)
    width, length = um(si(w) * 1e6), um(si(l) * 1e6)
    riser = width + 300
    macro.box(M1, width - 20, -430, riser + 290, -130)
    macro.box(M1, riser, -430, riser + 290, length + 430)
    level = length + 280
    if nets[0] == nets[1]:
        macro.box(M1, width - 20, length + 130, riser + 290, length + 430)
        macro.pin(nets[0], grid(width // 2), level)
    else:
        macro.pin(nets[0], grid(width // 2), level)
        macro.pin(nets[1], riser + 145, level)
    return macro


def tap(kit, net, kind, height=1000):
    macro = Macro(kind)
    macro.body = net
    if kind == "ptap":
        macro.place(kit.cell("ptap1", w="1u", l=f"{height / 1000:g}u"))
    else:
        # drawn by hand: ntap1 adds an nBuLay square that leaves slivers against the nBuLay that the
        # rules derive from every wide NWell (NBL.a)
        macro.box(ACTIV, 0, 0, 1000, 1000)
        macro.box(NWELL, -240, -240, 1240, 1240)
        macro.box(M1, 80, 30, 920, 970)
        for x in (80, 420, 760):
            for y in (80, 420, 760):
                macro.box(CONT, x, y, x + 160, y + 160)
    macro.pin(net, 500, 500)
    return macro


def cmim(kit, name):
    _, (upper, lower), params = DEVICES[name]
    cell = kit.cell("cmim", w=params["w"], l=params["l"])
    width, length = um(si(params["w"]) * 1e6), um(si(params["l"]) * 1e6)
    macro = Macro("cap", name)
    macro.place(cell)

    # bottom plate: a Metal5 tab at the left of the upper edge
    x = 1000
    macro.box(M5, x - 400, length + 500, x + 400, length + 1500)
    macro.pin(lower, x, length + 1150, lower=M5)

    # top plate: a TopMetal1 tab down to a Metal5 island at the right
    x = width - 1600
    macro.box(TM1, x - 820, length - 1000, x + 820, length + 2900)
    macro.box(M5, x - 600, length + 1600, x + 1300, length + 2800)
    macro.cut(TV1, x, length + 2200, 420)
    macro.pin(upper, x + 900, length + 2200, lower=M5)
    return macro


# rows

class Row:
    """Items left to right, centred on the axis x = 0."""

    def __init__(self, items):
        self.items, self.x = items, []

    def place(self):
        x, previous = 0, None
        for macro, _ in self.items:
            if previous is not None:
                x += spacing(previous, macro)
            self.x.append(x)
            x += macro.extent.width()
            previous = macro
        self.x = [value + grid(-x // 2) for value in self.x]

    def placed(self, base):
        """Items hang from the top of the row, which keeps the risers of short ones short."""
        top = base + self.height()
        for (macro, mirrored), x in zip(self.items, self.x):
            box = macro.extent
            if mirrored:
                yield macro, pya.Trans(pya.Trans.M90, x + box.right, top - box.top)
            else:
                yield macro, pya.Trans(x - box.left, top - box.top)

    def height(self):
        return grid(max(macro.extent.height() for macro, _ in self.items) + 9)


def mirror_name(name):
    return re.sub(r"P(\d*)$", r"N\1", name)


def with_taps(kit, items):
    """Ties for every run of NMOS (substrate) and of PMOS on one body (well), at both ends and
    within reach of every device."""
    result, run = [], []

    def tie(first):
        if first.kind == "nmos":
            height = max(macro.extent.height() for macro, _ in run) - 1200
            return tap(kit, "VSS", "ptap", max(1000, min(height, 50000) // 10 * 10)), False
        return tap(kit, first.body, "ntap"), False

    def close():
        if not run:
            return
        result.append(tie(run[0][0]))
        reach = 0
        for macro, mirrored in run:
            if reach > TAP_REACH:
                result.append(tie(run[0][0]))
                reach = 0
            result.append((macro, mirrored))
            reach += macro.extent.width() + GAP
        result.append(tie(run[0][0]))
        run.clear()

    for macro, mirrored in items:
        if run and (macro.kind, macro.body) != (run[0][0].kind, run[0][0].body):
            close()
        if macro.kind in ("nmos", "pmos"):
            run.append((macro, mirrored))
        else:
            result.append((macro, mirrored))
    close()
    return result


def spacing(left, right):
    if left.kind in ("pmos", "ntap") and right.kind in ("pmos", "ntap"):
        return GAP if left.body == right.body else WELL_GAP
    if left.kind in ("pmos", "ntap") or right.kind in ("pmos", "ntap"):
        return KIND_GAP
    if left.kind != right.kind and "cap" in (left.kind, right.kind):
        return KIND_GAP
    if left.kind == "cap":
        return 3000
    return GAP


# channels: each row's risers end on Metal3 tracks in the channel above it, and a net that reaches
# several channels is joined by a Metal4 trunk

def width_of(net):
    return POWER_TRACK if net in POWER else TRACK


def pins_of(row, base):
    found = []
    for macro, trans in row.placed(base):
        for net, x, y in macro.pins:
            point = trans * pya.Point(x, y)
            found.append((net, point.x, point.y))
    return found


def twin(net):
    """The other side's net, for the nets that are wired as mirror images."""
    pairs = dict(PAIRS)
    pairs.update((n, p) for p, n in PAIRS)
    return pairs.get(net)


def choose_trunks(rows):
    """Metal4 columns for the nets that reach more than one channel. A column keeps clear of other
    columns and of the capacitors in the rows that it crosses; mirrored pairs get mirrored columns."""
    channels, columns = {}, {}
    for index, row in enumerate(rows):
        for net, x, _ in pins_of(row, 0):
            channels.setdefault(net, set()).add(index)
            columns.setdefault(net, []).append(x)
    blocked = []
    for index, row in enumerate(rows):
        for macro, trans in row.placed(0):
            if macro.kind == "cap":
                box = macro.extent.transformed(trans)
                blocked.append((box.left - 1000, box.right + 1000, index))

    trunks, taken = {}, []

    def free(x, width, low, high):
        for other, other_width, other_low, other_high in taken:
            near = abs(x - other) < (width + other_width) // 2 + SPACE
            if near and other_low <= high and low <= other_high:
                return False
        return not any(left <= x <= right and low < index <= high for left, right, index in blocked)

    for net in sorted(channels, key=lambda net: (net not in POWER, net != "HOLD", twin(net) is None, net)):
        low, high = min(channels[net]), max(channels[net])
        if low == high or net in trunks:
            continue
        xs = sorted(columns[net])
        target, width = grid(xs[len(xs) // 2]), width_of(net)
        other = twin(net) if twin(net) in channels else None
        if other:
            low, high = min(low, *channels[other]), max(high, *channels[other])

        # HOLD runs on the axis and its track lies between the gate tracks, so that its fall puts
        # the same charge on GP and GN. With the column 0.21 um off the axis and the track next to
        # GP's alone, GP got 0.6 fF more of HOLD than GN, and the output 9 mV of offset.
        if net == "HOLD":
            if not free(0, width, low, high):
                raise SystemExit("resamp: the axis is taken where HOLD needs its column")
            taken.append((0, width, low, high))
            trunks[net] = (0, low, high)
            continue
        for step in range(4000):
            x = target + (step + 1) // 2 * 450 * (1 if step % 2 else -1)
            if other and (abs(x) < width + SPACE or not free(-x, width, low, high)):
                continue
            if free(x, width, low, high):
                break
        taken.append((x, width, low, high))
        trunks[net] = (x, low, high)
        if other:
            taken.append((-x, width, low, high))
            trunks[other] = (-x, low, high)
    return trunks


def tracks_for(pins, trunks):
    """Each net's span in the channel and its track, by the left-edge rule; supplies first."""
    spans = {}
    for net, x, _ in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (x, low, high) in trunks.items():
        if net in spans:
            spans[net] = (min(spans[net][0], x), max(spans[net][1], x))
    for net, (left, right) in list(spans.items()):
        other = spans.get(twin(net))
        if other:
            spans[net] = (min(left, -other[1]), max(right, -other[0]))
    for net, (left, right) in spans.items():
        if right - left < 520:
            middle = grid((left + right) // 2)
            spans[net] = (middle - 260, middle + 260)

    # HOLD between the gate tracks
    first = HOLD_TRACKS if set(HOLD_TRACKS) <= set(spans) else ()
    tracks, where = [], {}
    order = sorted(spans, key=lambda net: (net not in POWER, net not in first,
                                           first.index(net) if net in first else 0, spans[net][0], net))
    for net in order:
        left, right = spans[net]
        for number, (width, end) in enumerate(tracks):
            if net not in POWER and net not in first and width == TRACK and end + SPACE + 300 < left:
                tracks[number] = (width, right)
                where[net] = number
                break
        else:
            tracks.append((width_of(net), right))
            where[net] = len(tracks) - 1
    return spans, [width for width, _ in tracks], where


def well_box(kit, macro, trans):
    found = pya.Box()
    for cell, local in macro.cells:
        for box in kit.boxes(cell, NWELL):
            found += pya.Box(*box).transformed(trans * local)
    for layer, box in macro.shapes:
        if layer == NWELL:
            found += box.transformed(trans)
    return found


# floorplan, bottom row first

def floorplan(kit):
    def make(name, mirrored=False):
        model = DEVICES[name][0]
        return {"rppd": rppd, "cap_cmim": cmim}.get(model, mos)(kit, name), mirrored

    def pair(left, middle=()):
        """The left half, then its mirror image with the P names turned into N ones."""
        items = [make(name) for name in left] + [(macro, False) for macro in middle]
        return items + [make(mirror_name(name), True) for name in reversed(left)]

    def dummy(w, l):
        return rppd(kit, None, w, l), False

    def load_dummy():
        return dummy(DEVICES["XRDP"][2]["w"], DEVICES["XRDP"][2]["l"])

    def quarter(name, nets, mirrored=False):
        return mos(kit, name, nets, w="40u", ng="16"), mirrored

    # trim resistors: P and N branches of each bit interleaved, dummies between the bits
    trim = [dummy("2u", "2.2u")]
    for bit in range(5):
        names = sorted(name for name in DEVICES if re.fullmatch(rf"XR{bit}P\d\d", name))
        for index, name in enumerate(names):
            both = [make(name), make(mirror_name(name))]
            trim += both if index % 2 == 0 else both[::-1]
        trim.append(dummy("2u", "2.2u"))

    # switch drive and trim inverters
    # Each PMOS sits right above its NMOS to keep the nets between stages short. The delay chain on
    # SMPX and SMPD is long-channel and slows down with every femtofarad of wire.
    drivers = sorted((name for name in DEVICES if re.fullmatch(r"XM[DVW]\d+", name)),
                     key=lambda name: (name[2] != "D", int(name[3:])))
    nmos_drivers = [name for name in drivers if "nmos" in DEVICES[name][0]]
    pmos_drivers = [name for name in drivers if "pmos" in DEVICES[name][0]]
    bias_pmos = ["XMTQ", "XMPD", "XMPR", "XMPRC", "XMPS", "XMPSC", "XMPQ", "XMTB", "XMTE", "XMTG", "XMQ1",
                 "XMQ2", "XMQ1C", "XMQ2C", "XMRC", "XMRCC", "XMRE", "XMREC", "XMRG", "XMRGC", "XMTH", "XMRH", "XMRHC"]
    bias_nmos = ["XCEQ", "XMN1", "XMN2", "XMNE", "XMND", "XMNB", "XMSU", "XMSD", "XMNC", "XMLD", "XMGD"]
    rows = [
        # switch drive, bootstraps and plate switches
        Row([make(name) for name in nmos_drivers]),
        Row([make(name) for name in pmos_drivers]),
        Row(pair(["XCBP", "XBBP", "XBEP", "XBGP", "XBUP"])),
        Row(pair(["XBAP", "XBCP", "XBKP", "XBFP", "XBHP", "XBJP", "XBLP", "XBTP", "XBSP"])),

        # coupling capacitors side by side, gate hold above them
        Row(pair(["XCCP"])),
        Row(pair(["XMHP"], [make("XMEQ")[0]])),

        # input pair as a cross-coupled quad, gate contacts on the inner ends
        Row([quarter("XMIP", ("DP", "GP", "SP"), True), quarter("XMIN", ("DN", "GN", "SN"))]),
        Row([quarter("XMIN", ("DN", "GN", "SN"), True), quarter("XMIP", ("DP", "GP", "SP"))]),

        # tails and trim switches, degeneration, trim
        Row(pair(["XMTP"], [make(f"XMTS{bit}")[0] for bit in range(5)])),
        Row([dummy("2u", "3.6u"), make("XRS0"), make("XRS1"), dummy("2u", "3.6u"), make("XRS2", True),
             make("XRS3", True), dummy("2u", "3.6u")]),
        Row(trim),

        # cascodes, bleed, loads and CMFB
        Row(pair(["XMCP"])),
        Row(pair(["XMBLP"])),
        Row(pair(["XMLP", "XMKP"])),
        Row([load_dummy(), make("XRDP"), load_dummy(), make("XRDN", True), load_dummy()]),
        Row([make(name) for name in ("XMF3", "XMF4", "XMF5", "XMF0", "XMF1", "XMF2", "XMF6")]),

        # servo and bias, with the servo's compensation capacitor
        Row([make(name) for name in bias_pmos]),
        Row([make(name) for name in bias_nmos]),
        Row([make(name) for name in ("XRR", "XRTC", "XRC", "XCGM", "XCCS", "XCPQ")]),
    ]
    for row in rows:
        row.items = with_taps(kit, row.items)
    return rows


def draw_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("resamp")
    kit = Kit(layout)
    rows = floorplan(kit)

    drawn = [name for row in rows for macro, _ in row.items for name in [macro.name] if name in DEVICES]
    missing = sorted(set(DEVICES) - set(drawn))
    if missing:
        raise SystemExit(f"not placed: {', '.join(missing)}")

    def draw(layer, box):
        top.shapes(layout.layer(*layer)).insert(box)

    # tracks, then the rows stacked with their channels
    for row in rows:
        row.place()
    trunks = choose_trunks(rows)
    y, row_y, track_y, plans = 0, [], [], []
    for index, row in enumerate(rows):
        row_y.append(y)
        spans, widths, where = tracks_for(pins_of(row, y), trunks)
        plans.append((spans, widths, where))
        y += row.height() + 700
        levels = []
        for width in widths:
            levels.append(y + width // 2)
            y += width + SPACE
        track_y.append(levels)
        y += max(700, 4000 - len(widths) * 450)

    # items and wells
    for row, base in zip(rows, row_y):
        run, body = pya.Box(), None
        for macro, trans in row.placed(base):
            for cell, local in macro.cells:
                top.insert(pya.CellInstArray(cell.cell_index(), trans * local))
            for layer, box in macro.shapes:
                draw(layer, box.transformed(trans))
            well = macro.body if macro.kind in ("pmos", "ntap") else None
            if well != body and body is not None:
                draw(NWELL, run)
                run = pya.Box()
            body = well
            if well is not None:
                run += well_box(kit, macro, trans)
        if body is not None:
            draw(NWELL, run)

    # risers, tracks and trunks
    for index, row in enumerate(rows):
        spans, widths, where = plans[index]
        for net, x, py in pins_of(row, row_y[index]):
            ty = track_y[index][where[net]]
            draw(M2, pya.Box(x - 100, py - 145, x + 100, ty + 145))
            draw(V2, pya.Box(x - 95, ty - 95, x + 95, ty + 95))
        for net, (left, right) in spans.items():
            ty, half = track_y[index][where[net]], width_of(net) // 2
            draw(M3, pya.Box(left - 145, ty - half, right + 145, ty + half))
    for net, (x, low, high) in trunks.items():
        half = width_of(net) // 2
        ys = [track_y[index][plans[index][2][net]]
              for index in range(low, high + 1) if net in plans[index][2]]
        draw(M4, pya.Box(x - half, min(ys) - 145, x + half, max(ys) + 145))
        for ty in ys:
            draw(V3, pya.Box(x - 95, ty - 95, x + 95, ty + 95))

    # port labels on Metal3
    for port in PORTS:
        index = next(index for index, plan in enumerate(plans) if port in plan[0])
        left, _ = plans[index][0][port]
        ty = track_y[index][plans[index][2][port]]
        top.shapes(layout.layer(M3[0], LABEL)).insert(pya.Text(port, pya.Trans(left, ty)))
    return layout, top


def picture(path):
    """A small view of the drawn cell for the notes."""
    view = pya.LayoutView()
    view.load_layout(str(GDS), "sg13g2")
    view.load_layer_props(str(TECHNOLOGY / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 520, 1200)


def main():
    if pya.Library.library_by_name("SG13_dev") is None:
        raise SystemExit("resamp: no SG13_dev library; set KLAYOUT_PATH to the kit's libs.tech/klayout")
    layout, top = draw_layout()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    box = top.dbbox()
    print(f"resamp: {box.width():.1f} um x {box.height():.1f} um, {len(DEVICES)} devices, {GDS}")

    # klayout -zz -rd picture_path=doc/resamp_layout.png -r layout/resamp.py
    if globals().get("picture_path"):
        picture(ROOT / globals()["picture_path"])


if __name__ == "__main__":
    main()
