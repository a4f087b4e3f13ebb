# ----------------------------------------------------------------------------
# ring.py   Gated current-starved ring layout from circuits/
# ----------------------------------------------------------------------------

import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import (Part, Pin, array, channel_height, frame, label, mos, order_tracks, place, read, row, snap,
                     write)

SHIFT = 0.1                 # step of the search for a top-row offset the channel can order
SEARCH = 200                # offsets tried each way
WELL_GAP = 2.0              # NMOS row to the capacitors' well
MIN_WIDTH = 0.42


# ----------------------------------------------------------------------------
# Netlist groups
# ----------------------------------------------------------------------------


def is_capacitor(device):
    drain, _, source, body = device.nodes[:4]
    return "fet" in device.model and drain == source == body


def mirror_group(pmos, vdd):
    # the largest set of PMOS of one size on one gate with sources on vdd: stage sources and diode
    def key(device):
        return device.model, device.nodes[1], device.nodes[2], device.w, device.l

    sources = [d for d in pmos if d.nodes[2] == vdd and not is_capacitor(d)]
    common, _ = Counter(key(d) for d in sources).most_common(1)[0]
    return [d for d in sources if key(d) == common]


def pairs(units):
    # units of one drain two by two, in netlist order
    drains = list(dict.fromkeys(d.nodes[0] for d in units))
    result = []
    for drain in drains:
        own = [d for d in units if d.nodes[0] == drain]
        result += [own[i:i + 2] for i in range(0, len(own), 2)]
    return result


def arrange(group, centre):
    # diode pairs in the middle, the other pairs dealt left and right in turn
    inner = [pair for pair in pairs(group) if pair[0].nodes[0] in centre]
    outer = [pair for pair in pairs(group) if pair[0].nodes[0] not in centre]
    return outer[0::2][::-1] + inner + outer[1::2]


# ----------------------------------------------------------------------------
# Matched arrays
# ----------------------------------------------------------------------------


def mirror_array(arranged, vdd):
    # one finger a unit, each pair around its own drain, shared sources, a dummy at each end
    unit = arranged[0][0]
    split = any(len(pair) == 1 for pair in arranged)
    width = unit.w / 2 if split else unit.w
    assert width >= MIN_WIDTH, f"a unit of {unit.w} um cannot be split around its drain"
    gates = [vdd]
    diffusions = [vdd, vdd]
    for pair in arranged:
        fingers = pair * 2 if split else pair
        for first, second in zip(fingers[0::2], fingers[1::2]):
            gates += [first.nodes[1], second.nodes[1]]
            diffusions += [first.nodes[0], vdd]
    gates.append(vdd)
    diffusions.append(vdd)
    return array(unit.model, width, unit.l, gates, diffusions, "ring_mirror")


def parallel(devices):
    # copies on the same nodes as one diffusion, sources and drains alternating
    first = devices[0]
    drain, gate, source = first.nodes[:3]
    diffusions = [source if i % 2 == 0 else drain for i in range(len(devices) + 1)]
    return array(first.model, first.w, first.l, [gate] * len(devices), diffusions, first.name)


def parts(devices):
    # one part a set of copies, in netlist order
    groups = {}
    for device in devices:
        groups.setdefault((device.model, tuple(device.nodes), device.w, device.l), []).append(device)
    return [mos(copies[0]) if len(copies) == 1 else parallel(copies) for copies in groups.values()]


def capacitor_array(devices):
    # one diffusion on the plate net, a dummy gate at each end
    unit = devices[0]
    plate = unit.nodes[0]
    assert all((d.model, d.w, d.l, d.nodes[0]) == (unit.model, unit.w, unit.l, plate) for d in devices)
    gates = [plate] + [d.nodes[1] for d in devices] + [plate]
    return array(unit.model, unit.w, unit.l, gates, [plate] * (len(gates) + 1), "ring_capacitors")


# ----------------------------------------------------------------------------
# Ring: NMOS row and capacitors, channel, PMOS row above
# ----------------------------------------------------------------------------


def beside(name, first, second):
    # two rows side by side, wells apart
    part = Part(name)
    part.pins = place(part.cell, first, 0, 0) + place(part.cell, second, first.length + WELL_GAP, 0)
    part.length = first.length + WELL_GAP + second.length
    return part


def spread(pins, net):
    xs = [pin.x for pin in pins if pin.net == net]
    return max(xs) - min(xs) if xs else 0.0


def placed_pins(bottom, tops, height):
    # the pins as frame() will place them, snapped alike
    pins = [Pin(p.net, snap(p.x), snap(p.y), p.direction) for p in bottom.pins]
    for part, x in tops:
        pins += [Pin(p.net, snap(x + p.x), snap(height - p.y), -p.direction) for p in part.pins]
    return pins


def draw_ring():
    circuit = read("ring")
    ports = circuit.ports
    devices = list(circuit.devices.values())
    pmos = [d for d in devices if "pfet" in d.model]
    nmos = [d for d in devices if "nfet" in d.model]
    vdd = next(d.nodes[3] for d in pmos)
    vss = next(d.nodes[3] for d in nmos)
    assert all(d.nodes[3] == vdd for d in pmos) and all(d.nodes[3] == vss for d in nmos), "one well, one substrate"

    # stage sources around the diode, whose drain goes down to the sink
    group = mirror_group(pmos, vdd)
    sinks = {node for d in nmos for node in d.nodes[:3]}
    mirror = mirror_array(arrange(group, sinks), vdd)

    # NMOS and the capacitors' own well below, the other PMOS and the mirror above
    capacitors = [d for d in pmos if is_capacitor(d)]
    others = parts([d for d in pmos if d not in group and d not in capacitors])
    loads = row("ring_p_loads", [capacitor_array(capacitors)], "n", vdd)
    bottom = beside("ring_bottom", row("ring_n", parts(nmos), "p", vss), loads)
    top = row("ring_p", others + [mirror], "n", vdd)

    # top row at the offset with the shortest tracks that the channel can order
    # The bias tracks lie next to vss with a free track above them. Beside clk
    # and the enable nets, vbn took 3.5 fF of their swing, and each packet
    # moved the conversion under way by 0.1%.
    quiet = [net for net in ("vbn", "vbp") if net in ports]
    preference = [vss] + quiet + ["free_bias"] + [net for net in ports if net != vss and net not in quiet]
    nets = {p.net for p in bottom.pins + top.pins} | set(preference)
    height = channel_height(nets)
    best = None
    for step in range(-SEARCH, SEARCH + 1):
        tops = [(top, round(step * SHIFT, 3))]
        pins = placed_pins(bottom, tops, height)
        try:
            order_tracks(pins, preference)
        except AssertionError:
            continue
        length = round(sum(spread(pins, net) for net in sorted(nets)), 3)
        if best is None or length < best[0]:
            best = (length, tops)
    assert best, "no offset of the top row gives tracks that can be ordered"
    tops = best[1]
    block = frame("ring", bottom, tops, ports, preference)
    for net, (x, y) in block.ports.items():
        label(block.cell, "met3", net, x, y)
    return block.cell


if __name__ == "__main__":
    write(draw_ring(), sys.argv[1])
