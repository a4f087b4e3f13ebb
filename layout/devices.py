# ----------------------------------------------------------------------------
# devices.py   SKY130 primitives, netlist reader and track wiring
# ----------------------------------------------------------------------------
#
#   read(block)                                   -> Circuit (.ports, [name] -> Device)
#   Device(name, model, nodes, params)            -> .w, .l from params
#   mos(device, fingers=1, name=None)             -> Part, pins face +y at y = 0
#   array(model, w, l, gates, diffusions, name)   -> Part, one diffusion, gate per finger (sd, columns)
#   tap(kind, length, net, reach, name)           -> Part, "n" or "p" strip, pins at both ends
#   mim(device, name=None)                        -> Part, top plate met4, bottom met3, pins on met1
#   res_high_po(w, l, count, name, slots)         -> Part of segments along x, .heads [(y, x_left, x_right)]
#   place(cell, part, x, y, mirror=False)         -> pins in cell coordinates
#   row(name, parts, kind, net, gap=0.7)          -> Part of parts side by side with a tap strip, .tap (y0, y1)
#   channel(cell, pins, y, preference, reach)     -> {net: track y}, top of the channel
#   rect(cell, layer, x0, y0, x1, y1)
#   via(cell, x, y, low, high)                    -> stack of cuts and pads centred on x, y
#   label(cell, layer, text, x, y)
#   dummy(model, w, l, net, name)                 -> Part, every terminal on net
#   frame(name, bottom, tops, ports, preference)  -> Block: row facing up, channel, rows above
#   write(cell, path)                             -> GDS of the cell and everything under it

import re
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# ----------------------------------------------------------------------------
# Layers (sky130A.map: drawing, label)
# ----------------------------------------------------------------------------

LAYER = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via":   (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "via3":  (70, 44),
    "met4":  (71, 20),
    "capm":  (89, 44),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
    "npc":   (95, 20),
    "lvtn":  (125, 44),
    "rpm":   (86, 20),
    "polyres": (66, 13),
}

TEXT = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

METALS = ["li", "met1", "met2", "met3", "met4"]

# ----------------------------------------------------------------------------
# Rule values (sky130A_mr.drc, sky130A.tech)
# ----------------------------------------------------------------------------

CUT = {"mcon": 0.17, "via": 0.15, "via2": 0.2, "via3": 0.2}
CUT_SPACE = {"licon": 0.17, "mcon": 0.19, "via": 0.17, "via2": 0.2, "via3": 0.2}

# pad sizes around each cut, (x, y) with the long side along y
PAD = {
    ("mcon", "li"):   (0.17, 0.33),
    ("mcon", "met1"): (0.26, 0.32),
    ("via", "met1"):  (0.26, 0.32),
    ("via", "met2"):  (0.32, 0.26),
    ("via2", "met2"): (0.28, 0.37),
    ("via2", "met3"): (0.5, 0.5),
    ("via3", "met3"): (0.5, 0.5),
    ("via3", "met4"): (0.5, 0.5),
}

LICON = 0.17
SD = 0.29                   # source/drain strip: licon plus 0.06 to each gate
PIN = 0.26                  # met1 pin strip, wide enough for a via
GATE_GAP = 0.15             # diffusion edge to poly bar
EDGE = 0.58                 # diffusion top to the pin edge
TRACK = 0.5                 # met2 track pitch
IMPLANT = 0.125
WELL = 0.18
LVT = 0.18

# ----------------------------------------------------------------------------
# Netlist reader
# ----------------------------------------------------------------------------


class Device:
    def __init__(self, name, model, nodes, params):
        self.name = name
        self.model = model
        self.nodes = nodes
        self.params = params

    @property
    def w(self):
        return self.params["w"]

    @property
    def l(self):
        return self.params["l"]

    def __repr__(self):
        return f"{self.name} {self.model} {' '.join(self.nodes)} {self.params}"


class Circuit:
    def __init__(self, name, ports, devices):
        self.name = name
        self.ports = ports
        self.devices = devices

    def __getitem__(self, name):
        return self.devices[name]


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read(block):
    text = (ROOT / "circuits" / f"{block}.spice").read_text()
    ports, devices, inside = [], {}, False
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == block:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            # the model or subcircuit is the last word ahead of the parameters
            position = next((i for i, word in enumerate(words) if "=" in word), len(words)) - 1
            params = {}
            for word in words[position + 1:]:
                key, value = word.split("=")
                params[key.lower()] = number(value)
            devices[words[0]] = Device(words[0], words[position], words[1:position], params)
    return Circuit(block, ports, devices)


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    number, kind = LAYER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=number, datatype=kind))


def box(cell, layer, x, y, width, height):
    # centre on the grid first, so that both edges move together
    x, y = snap(x), snap(y)
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, layer, text, x, y):
    number, kind = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    # as many cuts as fit in the box, centred
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    xs = snap((x0 + x1) / 2 - (nx - 1) * pitch / 2)
    ys = snap((y0 + y1) / 2 - (ny - 1) * pitch / 2)
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, xs + i * pitch, ys + j * pitch, size, size)
    return ys - size / 2, ys + (ny - 1) * pitch + size / 2


def via(cell, x, y, low, high):
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for lower, upper in zip(levels, levels[1:]):
        cut = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}[lower]
        box(cell, cut, x, y, CUT[cut], CUT[cut])
        box(cell, lower, x, y, *PAD[(cut, lower)])
        box(cell, upper, x, y, *PAD[(cut, upper)])


# ----------------------------------------------------------------------------
# Parts and pins
# ----------------------------------------------------------------------------


class Pin:
    def __init__(self, net, x, y, direction=1):
        self.net = net
        self.x = x
        self.y = y
        self.direction = direction      # +1: the strip continues up, -1: down

    def __repr__(self):
        return f"Pin({self.net}, {self.x:.3f}, {self.y:.3f}, {self.direction:+d})"


class Part:
    names = set()

    def __init__(self, name):
        base, count = name, 1
        while name in Part.names:
            count += 1
            name = f"{base}_{count}"
        Part.names.add(name)
        self.cell = gdstk.Cell(name)
        self.pins = []

    def bounds(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1


def place(cell, part, x, y, mirror=False):
    cell.add(gdstk.Reference(part.cell, (snap(x), snap(y)), x_reflection=mirror))
    sign = -1 if mirror else 1
    return [Pin(p.net, snap(x + p.x), snap(y + sign * p.y), sign * p.direction) for p in part.pins]


def strip(cell, pin, y):
    # met1 from the pin to y, ending with room for a via
    end = y + 0.16 * pin.direction
    rect(cell, "met1", pin.x - PIN / 2, pin.y, pin.x + PIN / 2, end)


# ----------------------------------------------------------------------------
# MOS
# ----------------------------------------------------------------------------


def kind_of(model):
    return "p" if "pfet" in model else "n"


def contact_stack(cell, x, y0, y1, columns=1):
    # licon columns on a diffusion strip, li over them and mcons on the li
    pitch = LICON + CUT_SPACE["licon"]
    n = max(1, int((y1 - y0 - 0.12 - LICON) / pitch + 1e-6) + 1)
    first = snap((y0 + y1) / 2 - (n - 1) * pitch / 2)
    li0 = first - LICON / 2 - 0.08
    li1 = first + (n - 1) * pitch + LICON / 2 + 0.08
    offsets = [(j - (columns - 1) / 2) * pitch for j in range(columns)]
    for offset in offsets:
        for i in range(n):
            box(cell, "licon", x + offset, first + i * pitch, LICON, LICON)
    rect(cell, "li", x + offsets[0] - 0.085, li0, x + offsets[-1] + 0.085, li1)
    low, high = cuts(cell, "mcon", x + offsets[0] - 0.085, li0, x + offsets[-1] + 0.085, li1,
                     CUT["mcon"], CUT_SPACE["mcon"])
    return x + offsets[0], x + offsets[-1], low, high


def sd_strip(cell, x, y0, y1, net, part, columns=1):
    # contacts and met1 up to the pin edge at y = 0
    x = snap(x)
    left, right, low, _ = contact_stack(cell, x, y0, y1, columns)
    rect(cell, "met1", left - PIN / 2, low - 0.06, right + PIN / 2, 0)
    part.pins.append(Pin(net, x, 0))


def gate_contact(cell, x, y, net, part):
    # poly head, licon, li, mcon and met1 pin; y is the licon centre
    x, y = snap(x), snap(y)
    box(cell, "poly", x, y, 0.33, 0.33)
    box(cell, "licon", x, y, LICON, LICON)
    box(cell, "npc", x, y, 0.37, 0.37)
    box(cell, "li", x, y, 0.17, 0.33)
    box(cell, "mcon", x, y, 0.17, 0.17)
    rect(cell, "met1", x - PIN / 2, y - 0.145, x + PIN / 2, 0)
    part.pins.append(Pin(net, x, 0))


def array(model, w, l, gates, diffusions, name=None, sd=SD, columns=1):
    # sd: width of each source and drain strip, with that many columns of contacts
    assert len(diffusions) == len(gates) + 1
    assert sd >= SD + (columns - 1) * (LICON + CUT_SPACE["licon"]) - 1e-6
    for value in (w, l):
        assert abs(value / GRID - round(value / GRID)) < 1e-6, f"{value} is off the 5 nm grid"
    part = Part(name or "mos")
    cell = part.cell
    kind = kind_of(model)
    pitch = sd + l
    length = len(gates) * pitch + sd
    top = -EDGE
    bottom = top - w
    shared = len(set(gates)) == 1

    rect(cell, "diff", 0, bottom, length, top)
    rect(cell, "nsdm" if kind == "n" else "psdm",
         -IMPLANT, bottom - IMPLANT, length + IMPLANT, top + IMPLANT)
    if kind == "p":
        rect(cell, "nwell", -WELL, bottom - WELL, length + WELL, top + WELL)

    # gates
    bar = top + GATE_GAP
    for i, net in enumerate(gates):
        x0 = sd + i * pitch
        if shared:
            rect(cell, "poly", x0, bottom - 0.13, x0 + l, bar + 0.33)
        else:
            assert l >= 0.33, "a gate contact on each finger needs l >= 0.33"
            rect(cell, "poly", x0, bottom - 0.13, x0 + l, top + 0.25)
            gate_contact(cell, x0 + l / 2, top + 0.32, net, part)
    if shared:
        rect(cell, "poly", -0.465, bar, length - sd, bar + 0.33)
        gate_contact(cell, -0.3, bar + 0.165, gates[0], part)
    else:
        rect(cell, "npc", sd + l / 2 - 0.185, top + 0.135, length - sd - l / 2 + 0.185, top + 0.505)
    if "lvt" in model:
        rect(cell, "lvtn", sd - LVT, bottom - LVT, length - sd + LVT, top + LVT)

    # sources and drains; None is an inner node of a series stack, left without contact
    for i, net in enumerate(diffusions):
        if net is not None:
            sd_strip(cell, i * pitch + sd / 2, bottom, top, net, part, columns)
    return part


def mos(device, fingers=1, name=None):
    drain, gate, source = device.nodes[:3]
    w = device.w / fingers
    diffusions = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
    return array(device.model, w, device.l, [gate] * fingers, diffusions, name or device.name)


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------


def tap(kind, length, net, reach, name=None):
    # strip below y = -reach, with a met1 pin up to y = 0 at each end
    part = Part(name or f"tap_{net}")
    cell = part.cell
    y1 = -reach
    y0 = y1 - SD
    rect(cell, "tap", 0, y0, length, y1)
    rect(cell, "psdm" if kind == "p" else "nsdm",
         -IMPLANT, y0 - IMPLANT, length + IMPLANT, y1 + IMPLANT)
    if kind == "n":
        rect(cell, "nwell", -WELL, y0 - WELL, length + WELL, y1 + WELL)
    middle = (y0 + y1) / 2
    cuts(cell, "licon", 0.15, middle - 0.085, length - 0.15, middle + 0.085, LICON, 0.17)
    rect(cell, "li", 0, middle - 0.085, length, middle + 0.085)
    cuts(cell, "mcon", 0.1, middle - 0.085, length - 0.1, middle + 0.085, CUT["mcon"], 0.19)
    rect(cell, "met1", 0, middle - 0.145, length, middle + 0.145)
    for x in (PIN / 2, length - PIN / 2):
        rect(cell, "met1", x - PIN / 2, middle, x + PIN / 2, 0)
        part.pins.append(Pin(net, x, 0))
    return part


# ----------------------------------------------------------------------------
# MIM capacitor
# ----------------------------------------------------------------------------


def mim(device, name=None):
    # capm from (0, -EDGE - l) to (w, -EDGE); met1 pins for both plates at y = 0
    top_net, bottom_net = device.nodes[:2]
    w, l = device.w, device.params["l"]
    part = Part(name or device.name)
    cell = part.cell
    y1 = -EDGE - 1.9
    y0 = y1 - l
    rect(cell, "capm", 0, y0, w, y1)
    rect(cell, "met3", -0.2, y0 - 0.2, w + 0.2, y1 + 0.2)
    cuts(cell, "via3", 0.37, y0 + 0.37, w - 0.37, y1 - 0.37, 0.2, 0.2)
    rect(cell, "met4", 0.2, y0 + 0.2, w - 0.2, y1 - 0.2)

    # top plate out on met4 to a stack 1.2 um clear of the bottom plate
    x = w / 2
    rect(cell, "met4", x - 0.25, y1 - 0.2, x + 0.25, -0.5)
    via(cell, x, -0.5, "met1", "met4")
    rect(cell, "met1", x - PIN / 2, -0.5, x + PIN / 2, 0)
    part.pins.append(Pin(top_net, x, 0))

    # bottom plate through a met3 tab at the lower right corner
    rect(cell, "met3", w - 0.3, y0 - 0.9, w + 0.2, y0)
    via(cell, w - 0.05, y0 - 0.65, "met1", "met3")
    rect(cell, "met1", w - 0.05 - PIN / 2, y0 - 0.65, w - 0.05 + PIN / 2, 0)
    part.pins.append(Pin(bottom_net, w - 0.05, 0))
    return part


# ----------------------------------------------------------------------------
# High-resistance poly (res_high_po)
# ----------------------------------------------------------------------------

RES_CONTACT = 2.0           # licon length on a head (licon.1c)
RES_HEAD = 2.16             # poly head: the contact and 0.08 at each end
RES_SPACE = 0.48            # segment to segment, as the kit's generator draws them
RES_SLOT_PITCH = 0.36       # head contacts across a wide segment, licon and 0.17


def res_high_po(w, l, count, name=None, slots=1):
    # segments along x, body from x = 0 to l, the first centred on y = 0 and the rest below
    assert abs(w / GRID - round(w / GRID)) < 1e-6 and abs(l / GRID - round(l / GRID)) < 1e-6
    part = Part(name or "res_high_po")
    cell = part.cell
    pitch = w + RES_SPACE
    x0, x1 = -RES_HEAD, l + RES_HEAD
    y0, y1 = -(count - 1) * pitch - w / 2, w / 2
    rect(cell, "rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    rect(cell, "psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    rect(cell, "npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)

    # the extracted length is that of the polyres marker, which ends on the contacts
    part.heads = []
    for i in range(count):
        y = -i * pitch
        rect(cell, "poly", x0, y - w / 2, x1, y + w / 2)
        rect(cell, "polyres", 0, y - w / 2, l, y + w / 2)
        offsets = [(j - (slots - 1) / 2) * RES_SLOT_PITCH for j in range(slots)]
        for start in (x0 + 0.08, l + 0.08):
            for offset in offsets:
                rect(cell, "licon", start, y + offset - 0.095, start + RES_CONTACT, y + offset + 0.095)
            rect(cell, "li", start - 0.08, y - w / 2, start + RES_CONTACT + 0.08, y + w / 2)
            for offset in offsets:
                cuts(cell, "mcon", start, y + offset - 0.085, start + RES_CONTACT, y + offset + 0.085,
                     CUT["mcon"], CUT_SPACE["mcon"])
            rect(cell, "met1", start - 0.05, y + offsets[0] - 0.125,
                 start + RES_CONTACT + 0.05, y + offsets[-1] + 0.125)
        part.heads.append((y, x0 + RES_HEAD / 2, x1 - RES_HEAD / 2))
    return part


# ----------------------------------------------------------------------------
# Rows and channels
# ----------------------------------------------------------------------------


def row(name, parts, kind, net, gap=0.7, margin=0.8):
    # parts side by side with their pin edges on y = 0, a tap strip under the deepest
    result = Part(name)
    x = margin
    pins = []
    depth = 0
    for part in parts:
        if isinstance(part, (int, float)):
            x += part
            continue
        x0, y0, x1, y1 = part.bounds()
        pins += place(result.cell, part, x - x0, 0)
        depth = min(depth, y0)
        x += x1 - x0 + gap
    length = x - gap + margin
    strip_part = tap(kind, length, net, -depth + 0.4, f"{name}_tap")
    pins += place(result.cell, strip_part, 0, 0)
    result.tap = (depth - 0.4 - SD, depth - 0.4)
    if kind == "n":
        rect(result.cell, "nwell", -WELL, depth - 0.4, length + WELL, 0.0)
    result.pins = pins
    result.length = length
    return result


def order_tracks(pins, preference=()):
    # a pin from above must cross no track lower than its own next to a pin from below
    nets = list(dict.fromkeys(list(preference) + [p.net for p in pins]))
    above = {net: set() for net in nets}
    downs = [p for p in pins if p.direction < 0]
    ups = [p for p in pins if p.direction > 0]
    for down in downs:
        for up in ups:
            if down.net != up.net and abs(down.x - up.x) < PIN + 0.14:
                above[down.net].add(up.net)
    order, done = [], set()

    def visit(net, stack):
        if net in done:
            return
        assert net not in stack, f"tracks cannot be ordered: {' > '.join(stack + [net])}"
        for lower in sorted(above[net], key=nets.index):
            visit(lower, stack + [net])
        done.add(net)
        order.append(net)

    for net in nets:
        visit(net, [])
    return order                    # bottom track first


def channel(cell, pins, y, preference=(), reach=None):
    # one met2 track a net, from y up; pins below face up, pins above face down
    order = order_tracks(pins, preference)
    tracks = {net: y + 0.3 + i * TRACK for i, net in enumerate(order)}
    reach = reach or {}
    for net, ty in tracks.items():
        xs = [p.x for p in pins if p.net == net] + list(reach.get(net, []))
        if xs:                      # a net named in the preference alone keeps its track free
            rect(cell, "met2", min(xs) - 0.16, ty - 0.13, max(xs) + 0.16, ty + 0.13)
    last = {}
    for pin in sorted(pins, key=lambda p: p.x):
        ty = tracks[pin.net]
        if pin.direction > 0:
            rect(cell, "met1", pin.x - PIN / 2, pin.y, pin.x + PIN / 2, ty + 0.16)
        else:
            rect(cell, "met1", pin.x - PIN / 2, ty - 0.16, pin.x + PIN / 2, pin.y)
        # pins of one net from both sides that nearly meet share a patch and one via
        if pin.net in last and pin.x - last[pin.net] < PIN + 0.14:
            rect(cell, "met1", last[pin.net] - PIN / 2, ty - 0.16, pin.x + PIN / 2, ty + 0.16)
            continue
        box(cell, "via", pin.x, ty, CUT["via"], CUT["via"])
        last[pin.net] = pin.x
    top = y + 0.3 + (len(order) - 1) * TRACK + 0.3
    return tracks, top


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

COLUMN = 0.8                # pitch of the met3 port columns
GAP = 0.2                   # pin edge to the first track's strip


class Block:
    # a cell with its ports as met2/met3 via points {net: (x, y)} left of its rows
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.ports = {}
        self.right = None           # where the next block may start, if not at the bounding box


def dummy(model, w, l, net, name):
    return mos(Device(name, model, [net] * 4, {"w": w, "l": l}))


# ----------------------------------------------------------------------------
# Block frame: NMOS row, channel, PMOS rows above
# ----------------------------------------------------------------------------


def channel_height(nets):
    return GAP + 0.3 + (len(nets) - 1) * TRACK + 0.3 + GAP


def frame(name, bottom, tops, ports, preference=(), reach=None):
    # bottom: Part facing up at y = 0; tops: [(Part, x)] mirrored to face down; reach: {net: [x]} more track ends
    block = Block(name)
    cell = block.cell
    pins = place(cell, bottom, 0, 0)
    top_pins = [pin for part, _ in tops for pin in part.pins]
    height = channel_height({pin.net for pin in pins + top_pins} | set(preference))
    for part, x in tops:
        pins += place(cell, part, x, height, mirror=True)
    columns = {net: -1.0 - i * COLUMN for i, net in enumerate(ports)}
    ends = {net: list(xs) for net, xs in (reach or {}).items()}
    for net, x in columns.items():
        ends.setdefault(net, []).append(x)
    tracks, _ = channel(cell, pins, GAP, preference, ends)
    for net, x in columns.items():
        via(cell, x, tracks[net], "met2", "met3")
        block.ports[net] = (x, tracks[net])
    block.tracks = tracks
    return block


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------


def write(cell, path):
    library = gdstk.Library()
    library.add(cell, *cell.dependencies(True))
    library.write_gds(path)
