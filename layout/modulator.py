# ----------------------------------------------------------------------------
# modulator.py   Backscatter modulator layout from circuits/
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import (CUT, CUT_SPACE, EDGE, IMPLANT, LICON, PIN, RES_HEAD, array, box, contact_stack, cuts, frame, label,
                     mos, place, read, rect, res_high_po, row, write)

FINGERS = 2                 # 3.5 um each; LVS merges them into the schematic's 7 um
STRIP = 0.97                # switch source and drain strips, three columns of contacts
COLUMNS = 3
SPACE = 1.5                 # driver rows to the switch
TAP_CLEAR = 0.55            # tap strip to the switch diffusion, implants and poly end included
STRAP = 1.0                 # piezo strap over the drains
RES_CLEAR = 0.8             # switch implant to the resistor's
RES_SLOTS = 3               # head contacts across 1.41 um, as the kit's generator places them


# ----------------------------------------------------------------------------
# Switch: fingers with drains strapped above and sources below
# ----------------------------------------------------------------------------


def source_strip(cell, x, y0, y1, plate):
    # contacts and met1 from the diffusion down to the plate
    left, right, _, high = contact_stack(cell, x, y0, y1, COLUMNS)
    rect(cell, "met1", left - PIN / 2, plate, right + PIN / 2, high + 0.06)


def draw_switch(cell, switch, x, bottom, plate):
    # diffusion from (x, bottom); returns the drain strap's x range, top of the drain stubs and the gate stub
    drain, gate = switch.nodes[:2]
    width = switch.w / FINGERS
    diffusions = [None if i % 2 == 0 else drain for i in range(FINGERS + 1)]
    fingers = array(switch.model, width, switch.l, [gate] * FINGERS, diffusions, "modulator_switch",
                    STRIP, COLUMNS)
    top = bottom + width + EDGE
    pins = place(cell, fingers, x, top)
    pitch = STRIP + switch.l
    for i in range(0, FINGERS + 1, 2):
        source_strip(cell, x + i * pitch + STRIP / 2, bottom, bottom + width, plate)
    drains = [pin.x for pin in pins if pin.net == drain]
    stub = next(pin for pin in pins if pin.net == gate)
    half = (COLUMNS - 1) * (LICON + CUT_SPACE["licon"]) / 2 + PIN / 2
    return min(drains) - half, max(drains) + half, top, stub


# ----------------------------------------------------------------------------
# Modulator: driver rows and channel, switch and Rm beside them
# ----------------------------------------------------------------------------


def draw_modulator():
    circuit = read("modulator")
    switch, matching = circuit["XN3"], circuit["XR1"]
    piezo, gate, vss = switch.nodes[0], switch.nodes[1], switch.nodes[2]
    vdd = circuit["XP1"].nodes[3]
    data = circuit["XN1"].nodes[1]
    assert matching.nodes[:2] == [piezo, vss]

    # driver: two inverters, the gate track running out to the right
    bottom = row("modulator_n", [mos(circuit["XN1"]), mos(circuit["XN2"])], "p", vss)
    top = row("modulator_p", [mos(circuit["XP1"]), mos(circuit["XP2"])], "n", vdd)
    x = max(bottom.length, top.length) + SPACE
    block = frame("modulator", bottom, [(top, 0.0)], [data, vdd], [vss], {gate: [x - 0.3]})
    cell = block.cell

    # switch above the driver's tap strip, continued under it
    tap_low, tap_high = bottom.tap
    diffusion = tap_high + TAP_CLEAR
    plate = diffusion - 0.2
    left, right, stubs, stub = draw_switch(cell, switch, x, diffusion, plate)
    width = switch.w / FINGERS
    length = FINGERS * (STRIP + switch.l) + STRIP

    # gate stub up or down to its track
    track = block.tracks[gate]
    rect(cell, "met1", stub.x - PIN / 2, min(stub.y, track - 0.16), stub.x + PIN / 2, max(stub.y, track + 0.16))
    box(cell, "via", stub.x, track, CUT["via"], CUT["via"])
    box(cell, "met2", stub.x, track, 0.32, 0.26)

    # Rm beside the switch, centred on its diffusion
    resistor = res_high_po(matching.w, matching.l, 1, "modulator_rm", RES_SLOTS)
    rx = x + length + IMPLANT + RES_CLEAR + RES_HEAD + 0.2
    ry = diffusion + width / 2
    place(cell, resistor, rx, ry)
    _, near, far = resistor.heads[0]
    near, far = rx + near, rx + far
    head = RES_HEAD / 2 - 0.03

    # substrate tap and vss plate from the driver to Rm's far head
    end = far + head
    rect(cell, "tap", bottom.length - 0.5, tap_low, end, tap_high)
    rect(cell, "psdm", bottom.length - 0.5, tap_low - IMPLANT, end + IMPLANT, tap_high + IMPLANT)
    middle = (tap_low + tap_high) / 2
    cuts(cell, "licon", bottom.length + 0.05, middle - 0.085, end - 0.15, middle + 0.085, LICON, 0.17)
    rect(cell, "li", bottom.length - 0.5, middle - 0.085, end, middle + 0.085)
    cuts(cell, "mcon", bottom.length + 0.1, middle - 0.085, end - 0.1, middle + 0.085, CUT["mcon"], 0.19)
    rect(cell, "met1", bottom.length - 0.5, middle - 0.145, end, plate)
    rect(cell, "met1", far - head, plate - 0.1, far + head, ry)

    # piezo strap over the drain stubs, out to Rm's near head
    strap = stubs + STRAP
    rect(cell, "met1", left, stubs - 0.1, near + head, strap)
    rect(cell, "met1", near - head, ry, near + head, strap)

    # ports on metal
    for net, (px, py) in block.ports.items():
        label(cell, "met3", net, px, py)
    label(cell, "met1", piezo, (left + right) / 2, strap - STRAP / 2)
    label(cell, "met1", vss, x + length / 2, middle)
    return cell


if __name__ == "__main__":
    write(draw_modulator(), sys.argv[1])
