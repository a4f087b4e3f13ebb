# ----------------------------------------------------------------------------
# core.py   Converter core layout from circuits/
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bias import draw_bias
from devices import PIN, TRACK, Device, Part, Pin, array, dummy, frame, label, mim, mos, place, read, rect, row, via, write


# ----------------------------------------------------------------------------
# Integrator: MIM on vint with its reset switch
# ----------------------------------------------------------------------------


def draw_integrator():
    circuit = read("integrator")
    vdd, vss = circuit["XM4"].nodes[3], circuit["XM1"].nodes[3]
    bottom = row("integrator_n", [mos(circuit[name]) for name in ("XM3", "XM1", "XM2")] + [mim(circuit["XC1"])],
                 "p", vss)
    top = row("integrator_p", [mos(circuit["XM4"])], "n", vdd)

    # vss keeps a track between vint and the reset lines
    order = ["vint", "vss", "rstb", "rst", "vdd"]
    return frame("integrator", bottom, [(top, 0.0)], ["vint", "vss", "rst", "vdd"], order)


# ----------------------------------------------------------------------------
# Trim array: unit cells about a common centroid
# ----------------------------------------------------------------------------

# weight of the unit in each place, two rows of eight
# The 8s lie on a checkerboard and the 4s and 2s in mirrored pairs, so that
# the three largest weights share the array's centroid; 0 is the fixed unit.
TRIM_PLACES = [[8, 4, 8, 2, 8, 4, 8, 1],
               [0, 8, 4, 8, 2, 8, 4, 8]]
SWITCH_DEPTH = 5.2          # switch's pin edge under the cell's, clear of the MIM's tab


def trim_cell(unit, switch):
    # switch under its MIM, the bottom plate's strip running straight down to the drain
    part = Part(f"trim_cell_{unit.name}")
    capacitor = mim(unit)
    bottom_pin = capacitor.pins[1]
    x0 = capacitor.bounds()[0]
    if switch is None:
        part.pins = place(part.cell, capacitor, 0.0, 0.0)
        part.capacitor_left = x0
        return part
    device = mos(switch)
    gate, source, drain = sorted(device.pins, key=lambda pin: pin.x)
    assert drain.net == bottom_pin.net
    mx = drain.x - bottom_pin.x
    capacitor_pins = place(part.cell, capacitor, mx, 0.0)
    switch_pins = place(part.cell, device, 0.0, -SWITCH_DEPTH)
    for pin in switch_pins:
        rect(part.cell, "met1", pin.x - PIN / 2, pin.y, pin.x + PIN / 2, 0.0 if pin.net != drain.net else -1.0)
    assert mx + x0 > source.x + PIN, "the gate and source strips pass beside the MIM"
    part.pins = [pin for pin in capacitor_pins if pin.net != drain.net]
    part.pins += [Pin(pin.net, pin.x, 0.0) for pin in switch_pins if pin.net != drain.net]
    part.capacitor_left = mx + x0
    return part


def draw_trim():
    circuit = read("trim")
    cells = {}
    for device in circuit.devices.values():
        if "cap_mim" in device.model:
            weight = 0 if device.nodes[1] == "vss" else int(re.sub(r"[a-z]$", "", device.nodes[1][6:]))
            switch = next((d for d in circuit.devices.values() if d.nodes[0] == device.nodes[1]), None)
            cells.setdefault(weight, []).append((device, switch))
    vss = circuit.ports[-1]
    rows = []
    for places in TRIM_PLACES:
        parts = [trim_cell(*cells[weight].pop(0)) for weight in places]

        # the fixed unit keeps its MIM where a cell's would be, so that the places keep one pitch
        unit = next(part for part in parts if len(part.pins) == 3)
        ux0, _, ux1, _ = unit.bounds()
        spaced = []
        for part in parts:
            x0, _, x1, _ = part.bounds()
            offset = part.capacitor_left - x0 - (unit.capacitor_left - ux0)
            spaced += [part] if len(part.pins) == 3 else [-offset, part, ux1 - ux0 + offset - (x1 - x0)]
        parts = spaced
        rows.append(row("trim_row", parts, "p", vss))
    assert not any(cells.values()), "every unit has a place"

    # the upper row faces the lower one half a place along, so that no pin meets another net's
    lower = sorted(pin.x for pin in rows[0].pins if pin.net == circuit.ports[0])
    shift = (lower[1] - lower[0]) / 2

    # vss keeps a track between vint and the switches' gates
    preference = ["vint", "vss"] + circuit.ports[1:5]
    return frame("trim", rows[0], [(rows[1], shift)], circuit.ports, preference)


# ----------------------------------------------------------------------------
# Comparator: input pair in its own well, interdigitated mirror
# ----------------------------------------------------------------------------


def draw_comparator():
    circuit = read("comparator")
    nfet = circuit["XM3A"].model

    # input pair, common centroid ABBA ABBA with a dummy at each end
    pair1, pair2 = circuit["XM1"], circuit["XM2"]
    assert (pair1.w, pair1.l) == (pair2.w, pair2.l)
    inp, inn, a, b, tail = pair1.nodes[1], pair2.nodes[1], pair1.nodes[0], pair2.nodes[0], pair1.nodes[2]
    gates = [tail, inp, inp, inn, inn, inn, inn, inp, inp, tail]
    diffusions = [tail, tail, a, tail, b, tail, b, tail, a, tail, tail]
    pair = array(pair1.model, pair1.w / 4, pair1.l, gates, diffusions, "comparator_pair")
    pair_row = row("comparator_p_tail", [pair], "n", tail)

    # rising-trip mirror, one finger an island, ABBA with dummies
    mirror_a, mirror_b = circuit["XM3A"], circuit["XM4B"]
    half_a = Device("XM3A", nfet, mirror_a.nodes, {"w": mirror_a.w / 2, "l": mirror_a.l})
    half_b = Device("XM4B", nfet, mirror_b.nodes, {"w": mirror_b.w / 2, "l": mirror_b.l})
    vss = mirror_a.nodes[2]
    mirror = [dummy(nfet, half_a.w, half_a.l, vss, "comparator_dummy"),
              mos(half_a), mos(half_b), mos(half_b), mos(half_a),
              dummy(nfet, half_a.w, half_a.l, vss, "comparator_dummy")]

    bottom = row("comparator_n", mirror + [mos(circuit["XM3B"]), mos(circuit["XM4A"]),
                                           mos(circuit["XM5"], 2), mos(circuit["XM8"])], "p", vss)
    supply_row = row("comparator_p", [mos(circuit["XMT1"]), mos(circuit["XMT2"]), mos(circuit["XM6"]),
                                      mos(circuit["XM7"])], "n", circuit["XM7"].nodes[3])
    # input capacitor at the right end, beside the supply row
    capacitor = mim(circuit["XC1"])
    tops = [(pair_row, 0.0), (supply_row, pair_row.length + 2.0),
            (capacitor, bottom.length - capacitor.bounds()[2] - 0.8)]

    # the input's track has free tracks beside it, as it carries the integrating node
    preference = ["vss", "free_1", inp, "free_2", inn]
    return frame("comparator", bottom, tops, circuit.ports, preference)


# ----------------------------------------------------------------------------
# One-shot: reset logic, timing node and its MIM
# ----------------------------------------------------------------------------


def draw_oneshot():
    circuit = read("oneshot")
    pmos = [name for name, device in circuit.devices.items() if "pfet" in device.model]
    nmos = [name for name, device in circuit.devices.items() if "nfet" in device.model]
    vdd, vss = circuit["XM1"].nodes[3], circuit["XM2"].nodes[3]
    fingers = {"XMD": 2}
    bottom = row("oneshot_n", [mos(circuit[name], fingers.get(name, 1)) for name in nmos] + [mim(circuit["XC1"])],
                 "p", vss)
    top = row("oneshot_p", [mos(circuit[name]) for name in pmos], "n", vdd)
    return frame("oneshot", bottom, [(top, 0.0)], circuit.ports)


# ----------------------------------------------------------------------------
# Core: blocks side by side, a met2 channel under them and one over them
# ----------------------------------------------------------------------------

SPACE = 2.0                 # between blocks, clears a MIM's bottom plate by 1.2 um
LADDER_CLEARANCE = 1.0
BELOW = ["isense", "vss", "vref", "trig", "vbp", "vbn", "vdd", "trim3", "trim2", "trim1", "trim0"]
ABOVE = ["rst_n", "rst"]    # rst runs over the blocks, away from the integrating node
# Turned half a turn, so that vint meets the comparator's input and the
# integrator's channel lies next to the tracks below rather than over its MIM.
# The trim array is turned too, so that its vint column is next to the
# integrator's.
TURNED = {"trim", "integrator"}


def draw_blocks():
    # the bias's resistor ladder runs over the other blocks, so it must clear the tallest
    blocks = {"trim": draw_trim(), "integrator": draw_integrator(), "comparator": draw_comparator(),
              "oneshot": draw_oneshot()}
    boxes = [block.cell.bounding_box() for block in blocks.values()]
    tallest = max(y1 - y0 for (_, y0), (_, y1) in boxes)
    blocks["bias"] = draw_bias(tallest + LADDER_CLEARANCE)
    return blocks


def draw_core():
    circuit = read("core")
    core = gdstk.Cell("core")
    blocks = draw_blocks()
    columns = {}
    x, height = 0.0, 0.0
    for instance in circuit.devices.values():
        if instance.model not in blocks:
            continue
        block = blocks[instance.model]
        nets = dict(zip(read(instance.model).ports, instance.nodes))
        (x0, y0), (x1, y1) = block.cell.bounding_box()
        if block.right is not None:
            x1 = block.right
        sign = -1 if instance.model in TURNED else 1
        if sign < 0:
            x0, x1, y0, y1 = -x1, -x0, -y1, -y0
        origin = (round(x - x0, 3), round(-y0, 3))
        core.add(gdstk.Reference(block.cell, origin, rotation=math.pi if sign < 0 else 0))
        for port, (px, py) in block.ports.items():
            columns.setdefault(nets[port], []).append((origin[0] + sign * px, origin[1] + sign * py))
        x += x1 - x0 + SPACE
        height = max(height, y1 - y0)

    # met3 from each port column to its net's track
    tracks = {net: -1.0 - i * TRACK for i, net in enumerate(BELOW)}
    tracks.update({net: height + 1.0 + i * TRACK for i, net in enumerate(ABOVE)})
    for net, points in columns.items():
        ty = tracks[net]
        for px, py in points:
            rect(core, "met3", px - 0.2, py, px + 0.2, ty)
            via(core, px, ty, "met2", "met3")
        xs = [px for px, _ in points]
        left = min(xs) - 1.0
        rect(core, "met2", left, ty - 0.13, max(xs) + 0.2, ty + 0.13)
        label(core, "met2", net, left + 0.2, ty)
    return core


# ----------------------------------------------------------------------------
# Standalone blocks for checks, and the core
# ----------------------------------------------------------------------------


def standalone(name, path):
    block = {"trim": draw_trim, "integrator": draw_integrator, "comparator": draw_comparator,
             "oneshot": draw_oneshot, "bias": draw_bias}[name]()
    for net, (x, y) in block.ports.items():
        label(block.cell, "met3", net, x, y)
    write(block.cell, path)


if __name__ == "__main__":
    if len(sys.argv) == 3:
        standalone(sys.argv[2], sys.argv[1])
    else:
        write(draw_core(), sys.argv[1])
