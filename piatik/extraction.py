# ----------------------------------------------------------------------------
# extraction.py   Extracted core less Magic's second count of MIM plates
# ----------------------------------------------------------------------------

import re
import sys

MIM = "sky130_fd_pr__cap_mim_m3_1"

# Magic treats met4 over met3 inside a MIM's outline as plain metal overlap.
# The capm top plate lies between them at met4's potential, and the kit's
# model already holds the plate's area and edge terms, so that coupling is
# taken out again. The values are fitted to lone MIMs of 3.5 to 13 um drawn
# as the core draws them (met4 0.2 um inside capm) and extracted by Magic,
# within 0.4 aF. Its constant of 0.12 fF, the top plate's lead across the
# bottom plate's margin, is real and stays.
PLATE_INSET = 0.2           # um, met4 inside capm on every side
AREA_AF = 84.14             # aF/um2 of met4 plate
EDGE_AF = 25.91             # aF/um of met4 plate edge

NUMBER = r"[-+0-9.eE]+"


def plate_coupling(w, l):
    """Magic's met4 to met3 coupling inside one MIM's outline, in farads."""
    width, length = w - 2 * PLATE_INSET, l - 2 * PLATE_INSET
    return (AREA_AF * width * length + EDGE_AF * 2 * (width + length)) * 1e-18


def parameters(words):
    return {key.lower(): float(value) for key, value in (word.split("=") for word in words if "=" in word)}


def correct(text):
    """Returns the netlist less each MIM's plate coupling, and the farads taken out."""
    lines = text.splitlines()

    # plate coupling owed by each pair of nets
    owed = {}
    for line in lines:
        words = line.split()
        if len(words) > 3 and words[0][0] in "Xx" and words[3] == MIM:
            size = parameters(words[4:])
            pair = frozenset(words[1:3])
            owed[pair] = owed.get(pair, 0.0) + plate_coupling(size["w"], size["l"]) * size.get("m", 1.0)

    # taken from the wiring capacitor between the same nets
    removed = 0.0
    result = []
    for line in lines:
        match = re.fullmatch(rf"(C\S*)\s+(\S+)\s+(\S+)\s+({NUMBER})\s*", line)
        pair = frozenset(match.group(2, 3)) if match else None
        if pair in owed:
            value = float(match.group(4))
            cut = owed.pop(pair)
            if cut > value:
                raise ValueError(f"{line}: less than the {cut * 1e15:.3f} fF of MIM plate coupling")
            removed += cut
            line = f"{match.group(1)} {match.group(2)} {match.group(3)} {value - cut:.6g}"
        result.append(line)
    if owed:
        nets = ", ".join(" ".join(sorted(pair)) for pair in owed)
        raise ValueError(f"no wiring capacitor between the plates of {nets}")
    return "\n".join(result) + "\n", removed


def main(source, target):
    with open(source) as netlist:
        text, removed = correct(netlist.read())
    header = f"* less {removed * 1e15:.3f} fF of MIM plate coupling counted twice (piatik.extraction)\n"
    with open(target, "w") as netlist:
        netlist.write(header + text)
    print(f"{target}: {removed * 1e15:.3f} fF of MIM plate coupling taken out")


if __name__ == "__main__":
    main(*sys.argv[1:])
