# ----------------------------------------------------------------------------
# ring.py   Gated current-starved ring layout from circuits/
# ----------------------------------------------------------------------------

import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import array, channel_height, frame, label, mos, order_tracks, read, row, write

SHIFT = 0.1                 # step of the search for a top-row offset the channel can order
MIN_WIDTH = 0.42


# ----------------------------------------------------------------------------
# Netlist groups
# ----------------------------------------------------------------------------


def is_capacitor(device):
    drain, _, source, body = device.nodes[:4]
    return "fet" in device.model and drain == source == body


def mirror_group(circuit, pmos, vdd):
    # the largest set of PMOS of one size on one gate with sources on vdd: stage sources and diode
    sizes = Counter((d.model, d.nodes[1], d.w, d.l) for d in pmos if d.nodes[2] == vdd and not is_capacitor(d))
    key, _ = sizes.most_common(1)[0]
    return [d for d in pmos if (d.model, d.nodes[1], d.w, d.l) == key and d.nodes[2] == vdd
            and not is_capacitor(d)]


def centroid(units, centre):
    # units mirrored about the centre ones; a drain with an odd count puts its last unit left and right in turn
    drains = list(dict.fromkeys(d.nodes[0] for d in units))
    left, right = [], []
    for i, drain in enumerate(drains):
        own = [d for d in units if d.nodes[0] == drain]
        half = len(own) // 2 + (len(own) % 2 if i % 2 == 0 else 0)
        left += own[:half]
        right += own[half:]
    return left[::-1] + centre + right


# ----------------------------------------------------------------------------
# Matched arrays
# ----------------------------------------------------------------------------


def mirror_array(devices, vdd):
    # each unit as two fingers around its own drain, shared sources, a dummy at each end
    unit = devices[0]
    width = unit.w / 2
    assert width >= MIN_WIDTH, f"a unit of {unit.w} um cannot be split around its drain"
    gates = [vdd]
    diffusions = [vdd, vdd]
    for device in devices:
        gates += [device.nodes[1]] * 2
        diffusions += [device.nodes[0], vdd]
    gates.append(vdd)
    diffusions.append(vdd)
    return array(unit.model, width, unit.l, gates, diffusions, "ring_mirror")


def capacitor_array(devices):
    # one diffusion on the plate net, a dummy gate at each end
    unit = devices[0]
    plate = unit.nodes[0]
    assert all((d.model, d.w, d.l, d.nodes[0]) == (unit.model, unit.w, unit.l, plate) for d in devices)
    gates = [plate] + [d.nodes[1] for d in devices] + [plate]
    return array(unit.model, unit.w, unit.l, gates, [plate] * (len(gates) + 1), "ring_capacitors")


# ----------------------------------------------------------------------------
# Ring: NMOS row, channel, PMOS rows above
# ----------------------------------------------------------------------------


def placed_pins(bottom, tops, height):
    pins = list(bottom.pins)
    for part, x in tops:
        pins += [type(p)(p.net, x + p.x, height - p.y, -p.direction) for p in part.pins]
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
    group = mirror_group(circuit, pmos, vdd)
    sinks = {node for d in nmos for node in d.nodes[:3]}
    centre = [d for d in group if d.nodes[0] in sinks]
    mirror = mirror_array(centroid([d for d in group if d not in centre], centre), vdd)

    capacitors = [d for d in pmos if is_capacitor(d)]
    others = [d for d in pmos if d not in group and d not in capacitors]
    bottom = row("ring_n", [mos(d) for d in nmos], "p", vss)
    logic = row("ring_p", [mos(d) for d in others[:len(others) // 2]] + [mirror], "n", vdd)
    loads = row("ring_p_loads", [capacitor_array(capacitors)] + [mos(d) for d in others[len(others) // 2:]],
                "n", vdd)

    # top rows shifted until the channel's tracks can be ordered
    preference = [vss] + [net for net in ports if net != vss]
    nets = {p.net for p in bottom.pins + logic.pins + loads.pins} | set(preference)
    height = channel_height(nets)
    gap = 2.0
    for step in range(200):
        shift = step * SHIFT
        tops = [(logic, shift), (loads, shift + logic.length + gap)]
        try:
            order_tracks(placed_pins(bottom, tops, height), preference)
        except AssertionError:
            continue
        break
    block = frame("ring", bottom, tops, ports, preference)
    for net, (x, y) in block.ports.items():
        label(block.cell, "met3", net, x, y)
    return block.cell


if __name__ == "__main__":
    write(draw_ring(), sys.argv[1])
