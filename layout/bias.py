# ----------------------------------------------------------------------------
# bias.py   Beta-multiplier bias layout from circuits/
# ----------------------------------------------------------------------------

import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import (CUT_SPACE, IMPLANT, LICON, PIN, RES_HEAD, RES_SPACE, Part, Pin, array, channel_height,
                     cuts, dummy, frame, mos, place, read, rect, res_high_po, row)

WELL_GAP = 2.0              # vdd well to vr well, clears nwell.2a with the well overhangs
LADDER_GAP = 1.5            # PMOS rows to the resistor ladder and its strips
TAP_WIDTH = 0.41            # ladder end taps, licon and 0.12 each side


# ----------------------------------------------------------------------------
# Netlist groups
# ----------------------------------------------------------------------------


def stacks(circuit):
    # MOS in series through nodes that nothing else touches, top device first
    devices = [d for d in circuit.devices.values() if "fet" in d.model]
    uses = Counter(node for d in devices for node in d.nodes)
    inner = {node for node, count in uses.items() if count == 2 and node not in circuit.ports}
    chains = []
    for first in devices:
        if first.nodes[0] in inner or first.nodes[2] not in inner:
            continue
        chain = [first]
        while chain[-1].nodes[2] in inner:
            chain.append(next(d for d in devices if d.nodes[0] == chain[-1].nodes[2]))
        chains.append(chain)
    return chains


def series(circuit):
    # resistors from the supply end to the far end
    resistors = [d for d in circuit.devices.values() if "res" in d.model]
    ends = {r.nodes[1] for r in resistors}
    chain = [next(r for r in resistors if r.nodes[0] not in ends)]
    while len(chain) < len(resistors):
        chain.append(next(r for r in resistors if r.nodes[0] == chain[-1].nodes[1]))
    return chain


def stack(chain, name):
    # one diffusion, shared gate, inner nodes uncontacted
    unit = chain[0]
    assert all((d.model, d.w, d.l, d.nodes[1]) == (unit.model, unit.w, unit.l, unit.nodes[1]) for d in chain)
    diffusions = [unit.nodes[0]] + [None] * (len(chain) - 1) + [chain[-1].nodes[2]]
    return array(unit.model, unit.w, unit.l, [unit.nodes[1]] * len(chain), diffusions, name)


# ----------------------------------------------------------------------------
# Resistor ladder: segments joined at alternate ends, a dummy at each side
# ----------------------------------------------------------------------------


def end_tap(cell, x0, y0, y1):
    # substrate tap up the ladder end, li only, so that met1 may cross it
    x1 = x0 + TAP_WIDTH
    rect(cell, "tap", x0, y0, x1, y1)
    middle = (x0 + x1) / 2
    cuts(cell, "licon", middle - LICON / 2, y0 + 0.12, middle + LICON / 2, y1 - 0.12, LICON, CUT_SPACE["licon"])
    rect(cell, "li", middle - 0.165, y0 + 0.04, middle + 0.165, y1 - 0.04)


def draw_ladder(resistors, depth):
    # body from y = -depth down; the two ends come up as met1 pins at y = 0
    first, last = resistors[0], resistors[-1]
    w, l = first.w, first.l
    assert all((r.model, r.w, r.l) == (first.model, w, l) for r in resistors)
    assert len(resistors) % 2 == 0, "both ends of the ladder must be on the left"
    part = Part("bias_ladder")
    cell = part.cell

    # strips: far end outermost, so that the near end's link crosses nothing
    far_x, near_x = PIN / 2, PIN / 2 + 0.5
    tap_x = near_x + PIN / 2 + 0.3
    head_x = tap_x + TAP_WIDTH + RES_SPACE
    segments = res_high_po(w, l, len(resistors) + 2, "bias_resistor")
    x, y = head_x + RES_HEAD, -depth - segments.bounds()[3]
    place(cell, segments, x, y)
    heads = [(y + hy, x + left, x + right) for hy, left, right in segments.heads]
    dummies, active = [heads[0], heads[-1]], heads[1:-1]

    # end taps, with the dummies' heads on them through li
    low, high = heads[-1][0] - w / 2, heads[0][0] + w / 2
    left_tap, right_tap = tap_x, x + l + RES_HEAD + RES_SPACE
    for tx in (left_tap, right_tap):
        end_tap(cell, tx, low, high)
    rect(cell, "psdm", left_tap - IMPLANT, low - IMPLANT, right_tap + TAP_WIDTH + IMPLANT, high + IMPLANT)
    for hy, left, right in dummies:
        rect(cell, "li", left_tap + 0.04, hy - w / 2, left, hy + w / 2)
        rect(cell, "li", right, hy - w / 2, right_tap + TAP_WIDTH - 0.04, hy + w / 2)

    # series links at alternate ends
    for i in range(len(active) - 1):
        (y0, left, right), (y1, _, _) = active[i], active[i + 1]
        hx = right if i % 2 == 0 else left
        rect(cell, "met1", hx - 0.3, y1 - 0.125, hx + 0.3, y0 + 0.125)

    # ends to the pins
    for (hy, left, _), sx, net in ((active[0], near_x, first.nodes[0]), (active[-1], far_x, last.nodes[1])):
        rect(cell, "met1", sx - PIN / 2, hy - PIN / 2, sx + PIN / 2, 0)
        rect(cell, "met1", sx - PIN / 2, hy - PIN / 2, left, hy + PIN / 2)
        part.pins.append(Pin(net, sx, 0))
    return part


# ----------------------------------------------------------------------------
# Bias block: NMOS row, channel, PMOS rows, ladder over them
# ----------------------------------------------------------------------------


def draw_bias(clearance=0.0):
    # clearance: height over the block's bottom edge that the ladder must clear
    circuit = read("bias")
    mirror, pull, lift = circuit["XMS3"], circuit["XMS1"], circuit["XMS2"]
    vdd, vss = lift.nodes[3], mirror.nodes[3]
    chains = stacks(circuit)
    nfet = mirror.model

    # unit NMOS stacks interdigitated, vbp sinks and vbn diodes in turn, the start-up mirror mid-row
    vbn = circuit.ports[0]
    sinks = [stack(chain, "bias_sink") for chain in chains if "nfet" in chain[0].model and chain[0].nodes[0] != vbn]
    diodes = [stack(chain, "bias_diode_n") for chain in chains if "nfet" in chain[0].model and chain[0].nodes[0] == vbn]
    assert len(sinks) == len(diodes), "each vbp sink stack pairs with a vbn diode stack"
    unit = next(chain[0] for chain in chains if "nfet" in chain[0].model)
    left, right = (dummy(nfet, unit.w, unit.l, vss, "bias_dummy_n") for _ in range(2))
    middle = [part for pair in zip(sinks, diodes) for part in pair]
    middle.insert(len(middle) // 2, mos(mirror))
    bottom = row("bias_n", [left] + middle + [right, mos(pull)], "p", vss)

    # vr units in their own well, one diffusion with a dummy at each end
    units = [d for d in circuit.devices.values() if "pfet" in d.model and d.nodes[3] != vdd]
    unit = units[0]
    drain, gate, source = unit.nodes[:3]
    assert all(d.nodes[:4] == unit.nodes[:4] and (d.w, d.l) == (unit.w, unit.l) for d in units)
    assert len(units) % 2 == 0, "each dummy must sit between two source diffusions"
    gates = [source] + [gate] * len(units) + [source]
    diffusions = [source, source] + [drain if i % 2 == 0 else source for i in range(len(units))] + [source]
    degenerated = array(unit.model, unit.w, unit.l, gates, diffusions, "bias_units")
    diode_p = [stack(chain, "bias_diode_p") for chain in chains if "pfet" in chain[0].model]
    supply_row = row("bias_p", diode_p + [mos(lift)], "n", vdd)
    vr_row = row("bias_p_vr", [degenerated], "n", unit.nodes[3])

    # ladder deep enough to clear the PMOS rows here and the other blocks in the core
    resistors = series(circuit)
    nets = {pin.net for part in (bottom, supply_row, vr_row) for pin in part.pins}
    height = channel_height(nets)
    rows = max(-supply_row.bounds()[1], -vr_row.bounds()[1])
    depth = max(rows + LADDER_GAP, clearance - height + bottom.bounds()[1])
    ladder = draw_ladder(resistors, depth)

    start = max(pin.x for pin in ladder.pins) + LADDER_GAP
    tops = [(ladder, 0.0), (supply_row, start), (vr_row, start + supply_row.length + WELL_GAP)]
    block = frame("bias", bottom, tops, circuit.ports, [vss])
    block.right = max(bottom.length, start + supply_row.length + WELL_GAP + vr_row.length)
    return block
