# ----------------------------------------------------------------------------
# sigma.py   Ring period sigma from threshold sensitivities
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from piatik.model import ModelError, ROOT, need, simulate

OFFSET = 2e-3
WORKERS = int(os.environ.get("SIGMA_WORKERS", "3"))

# Pelgrom threshold coefficients of the kit's mismatch models, V um
PELGROM = {
    "sky130_fd_pr__nfet_01v8":     3.356e-3,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
    "sky130_fd_pr__pfet_01v8":     5.856e-3,
    "sky130_fd_pr__pfet_01v8_lvt": 10.89e-3,
}

# device groups: cell, name pattern
GROUPS = [
    ("bias_pmos_diode",   "bias", r"XMP1\w*$"),
    ("bias_pmos_units",   "bias", r"XMP[2-5]\w*$"),
    ("bias_nmos_diode",   "bias", r"XMN2\w*$"),
    ("bias_nmos_mirror",  "bias", r"XMN1\w*$"),
    ("ring_sink",         "ring", r"XMS1\w*$"),
    ("ring_pmos_diode",   "ring", r"XMS3\w*$"),
    ("stage1_source",     "ring", r"XMP11\w*$"),
    ("stage2_source",     "ring", r"XMP21\w*$"),
    ("stage3_source",     "ring", r"XMP31\w*$"),
    ("sense_source",      "ring", r"XMP41\w*$"),
    ("stage_nmos",        "ring", r"XMN[1-4]1$"),
    ("stage_capacitors",  "ring", r"XC\d$"),
    ("trigger_driver",    "ring", r"XM[PN][56]\d$"),
]


def devices(text):
    """(cell, name, model, w, l) of every MOS line, by subcircuit."""
    found, cell = [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].upper().startswith("X") and len(words) > 5 and words[5] in PELGROM:
            size = dict(word.split("=") for word in words[6:] if "=" in word)
            found.append((cell, words[0], words[5], float(size["w"]), float(size["l"])))
    return found


def sigma_vt(model, w, l):
    # nfet size factors scale the mismatch term in these models
    sigma = PELGROM[model] / math.sqrt(w * l)
    if model == "sky130_fd_pr__nfet_01v8":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


def shifted(text, cell, names, offset):
    """The netlist with every named device's gate moved by offset."""
    lines, inside, added = [], None, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1]
        if inside == cell and words and words[0] in names:
            gate = f"{words[2]}__{words[0]}"
            added.append(f"V{words[0]}off {gate} {words[2]} {offset:.6g}")
            words[2] = gate
            line = " ".join(words)
        if words and words[0].lower() == ".ends" and inside == cell:
            lines += added
            added = []
        lines.append(line)
    return "\n".join(lines) + "\n"


def period(folder, header, netlist_text, name):
    path = folder / name
    path.mkdir(exist_ok=True)
    netlist = path / "cells.spice"
    netlist.write_text(netlist_text)
    figures, _ = simulate(ROOT / "benches" / "ring.sp", path, header, netlist)
    return need(figures, "period_us", "ring.sp")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found = devices(text)

    # nominal and one run each way for each group
    jobs = {"nominal": text}
    members = {}
    for group, cell, pattern in GROUPS:
        chosen = [d for d in found if d[0] == cell and re.match(pattern, d[1])]
        if not chosen:
            raise ModelError(f"no device in group {group}")
        members[group] = chosen
        names = {d[1] for d in chosen}
        jobs[f"{group}_up"] = shifted(text, cell, names, OFFSET)
        jobs[f"{group}_down"] = shifted(text, cell, names, -OFFSET)
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = dict(zip(jobs, pool.map(lambda item: period(folder, header, item[1], item[0]), jobs.items())))

    # each device carries its group's slope over its count, with its own Pelgrom sigma
    nominal = runs["nominal"]
    variance = {}
    for group, chosen in members.items():
        slope = (runs[f"{group}_up"] - runs[f"{group}_down"]) / (2 * OFFSET) / nominal
        variance[group] = sum((slope / len(chosen) * sigma_vt(d[2], d[3], d[4])) ** 2 for d in chosen)
        print(f"slope_{group}_pct_per_mv = {slope * 1e-3 * 100:.5g}")
    total = sum(variance.values())
    print(f"period_us = {nominal:.6g}")
    print(f"sigma_pct = {math.sqrt(total) * 100:.5g}")
    for group, value in variance.items():
        print(f"sigma_{group}_pct = {math.sqrt(value) * 100:.5g}")
        print(f"share_{group}_pct = {value / total * 100:.4g}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"error: {error}")
        sys.exit(1)
