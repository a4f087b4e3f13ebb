# ----------------------------------------------------------------------------
# convergence.py   Tolerance sets against a tight reference in packet_path
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import hashlib
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Option sets
# ----------------------------------------------------------------------------

REFERENCE = "reference"

SETS = {
    REFERENCE:         "method=gear reltol=1e-6 abstol=1e-15 chgtol=1e-18",
    "gear_1e-4_1e-16": "method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16",
    "gear_1e-4_1e-15": "method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-15",
    "gear_1e-4_1e-14": "method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-14",
    "gear_3e-4_1e-16": "method=gear reltol=3e-4 abstol=1e-15 chgtol=1e-16",
    "gear_1e-3_1e-16": "method=gear reltol=1e-3 abstol=1e-15 chgtol=1e-16",
    "gear_1e-5_1e-17": "method=gear reltol=1e-5 abstol=1e-15 chgtol=1e-17",
}

# Configurations and corners whose packet_path decks are studied. The
# crossing ff_passives_high comes from its own configuration.
PREPARED = [
    ("signoff/piatik.toml",    ["tt", "ss", "ff"]),
    ("signoff/crossings.toml", ["ff_passives_high"]),
]
SOURCES = [1.62, 1.98]

EDGE_WINDOW = 50e-12
CHARGE_SHARE = 0.1

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
FLIP_FLOP = "sky130_fd_sc_hd__dfrtp_1"

# storage nodes of the master and slave latches in the kit's netlist
LATCH_NODES = ["a_543_47#", "a_761_289#", "a_1108_47#", "a_1283_21#"]


class StudyError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks from signoff
# ----------------------------------------------------------------------------

def prepare(out, jobs, reuse):
    """Run signoff sim once per configuration so that each case leaves its run.sp."""
    cases = {}
    for config, corners in PREPARED:
        folder = out / "decks" / Path(config).stem
        if not (reuse and any(folder.glob("spec/packet_path/*/run.sp"))):
            command = ["signoff", "sim", config, "packet_path", "--corner", ",".join(corners),
                       "--at", "vdd=" + ",".join(str(source) for source in SOURCES),
                       "--samples", "0", "-j", str(jobs), "--out", str(folder)]
            print("prepare:", " ".join(command), flush=True)
            subprocess.run(command, check=False, stdout=subprocess.DEVNULL)
        for corner in corners:
            for source in SOURCES:
                found = sorted(folder.glob(f"spec/packet_path/{corner}_vdd_{source}/run.sp"))
                if len(found) != 1:
                    raise StudyError(f"no packet_path deck for {corner} at {source} V under {folder}")
                cases[f"{corner}_{source}"] = found[0]
    return cases


def packetizer_probes(deck_text):
    """Probe names for the clock pins' flip-flops and the packetizer outputs."""
    subckt = re.search(r"^\.subckt packetizer (.*)$", deck_text, re.M)
    instance = re.search(r"^Xpkt\s+(.*)$", deck_text, re.M)
    if not subckt or not instance:
        raise StudyError("deck holds no packetizer subcircuit or Xpkt instance")
    ports = subckt.group(1).split()
    nets = instance.group(1).split()[:len(ports)]
    outside = dict(zip(ports, nets))

    def probe(net):
        return f"v({outside[net]})" if net in outside else f"v(xpkt.{net})"

    flops = []
    body = deck_text[subckt.start():deck_text.index(".ends", subckt.start())]
    for line in body.splitlines():
        words = line.split()
        if words and words[-1] == FLIP_FLOP:
            clock, data, q = words[1], words[2], words[8]
            flops.append({"clock": clock, "d": probe(data), "q": probe(q), "name": q})
    if not flops:
        raise StudyError("packetizer holds no flip-flops")
    return flops


def rewrite(deck_text, options, probes):
    """The deck with another option line, every probe saved and written, and full rusage."""
    replaced = []

    def swap(pattern, new, text):
        text, count = re.subn(pattern, lambda match: new, text, flags=re.M)
        replaced.append(count)
        return text

    text = deck_text
    seed = re.search(r"^\.option seed=(\d+) ", text, re.M)
    if not seed:
        raise StudyError("deck has no option line with a seed")
    text = swap(r"^\.option seed=\d+ .*$", f".option seed={seed.group(1)} {options}", text)
    text = swap(r"^\.save .*$", ".save " + " ".join(probes), text)
    text = swap(r"^wrdata packet_path\.txt .*$", "wrdata packet_path.txt " + " ".join(probes), text)
    text = swap(r"^rusage(\s+all)?\s*$", "rusage all", text)
    if replaced != [1, 1, 1, 1]:
        raise StudyError(f"deck lines to replace found {replaced} times, once each expected")
    return text


# ----------------------------------------------------------------------------
# One ngspice run
# ----------------------------------------------------------------------------

RUSAGE = {
    "accepted": r"^Accepted timepoints = (\d+)",
    "rejected": r"^Rejected timepoints = (\d+)",
    "iterations": r"^Transient iterations = (\d+)",
    "analysis_s": r"^Transient analysis time = (\S+)",
}


def simulate(folder, deck_text, cells, spice_dir):
    """Run a deck in its own folder, or reuse a finished run of the same inputs."""
    folder.mkdir(parents=True, exist_ok=True)
    cells_text = cells.read_text()
    key = hashlib.sha256((deck_text + cells_text).encode()).hexdigest()
    stamp = folder / "inputs.sha256"
    log = folder / "run.log"
    if not (stamp.exists() and stamp.read_text().strip() == key and log.exists()):
        stamp.unlink(missing_ok=True)
        (folder / "run.sp").write_text(deck_text)
        (folder / "cells.spice").write_text(cells_text)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice_dir), PDK="sky130A")
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                                       stderr=subprocess.STDOUT, env=environment)
            _, status, usage = os.wait4(process.pid, 0)
        code = os.waitstatus_to_exitcode(status)
        with open(log, "a") as output:
            output.write(f"\nprocess cpu = {usage.ru_utime + usage.ru_stime:.3f}\nexit code = {code}\n")
        stamp.write_text(key + "\n")
    return read_run(folder)


def read_run(folder):
    text = (folder / "run.log").read_text()
    figures = {}
    for name, pattern in RUSAGE.items():
        found = re.findall(pattern, text, re.M)
        if len(found) != 1:
            raise StudyError(f"{folder}: run.log has {len(found)} '{name}' lines, one expected")
        figures[name] = float(found[0])
    code = re.search(r"^exit code = (-?\d+)$", text, re.M)
    cpu = re.search(r"^process cpu = (\S+)$", text, re.M)
    if not code or int(code.group(1)) != 0:
        raise StudyError(f"{folder}: ngspice did not exit cleanly")
    if re.search(r"Timestep too small|simulation\(s\) aborted|^Error", text, re.M):
        raise StudyError(f"{folder}: ngspice reported an error")
    figures["cpu_s"] = float(cpu.group(1))
    figures["record"] = read_record(folder / "packet_path.txt")
    return figures


def read_record(path):
    """A wrdata table in which repeated times are allowed and the later row kept.

    ngspice prints ten digits, and at reltol 1e-6 steps of a few femtoseconds
    late in the record print as equal times.
    """
    lines = path.read_text().splitlines() if path.exists() else []
    if len(lines) < 3:
        raise StudyError(f"{path}: missing or empty record")
    names = lines[0].split()
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise StudyError(f"{path}: unreadable row") from None
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise StudyError(f"{path}: rows do not match the {len(names)} names of its header")
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise StudyError(f"{path}: time decreases")
    keep = np.append(steps > 0, True)
    return {name: table[keep, index] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Edges and their comparison
# ----------------------------------------------------------------------------

def column(record, probe):
    for name, values in record.items():
        if name.lower() == probe.lower():
            return values
    raise StudyError(f"record has no column {probe}")


def edges(time, signal, rail):
    """Crossings of half the rail as (time, +1 rising or -1 falling)."""
    above = signal > 0.5 * rail
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        left = signal[index] - 0.5 * rail[index]
        right = signal[index + 1] - 0.5 * rail[index + 1]
        fraction = left / (left - right)
        found.append((time[index] + fraction * (time[index + 1] - time[index]), 1 if above[index + 1] else -1))
    return found


def signal_edges(record, probes):
    time = column(record, "time")
    rail = column(record, "v(vdd)")
    return {probe: edges(time, column(record, probe), rail) for probe in probes}


def compare(reference, candidate):
    """Whether every signal has the reference's edges in count and sense, and the worst offset."""
    same = True
    worst = 0.0
    for probe, wanted in reference.items():
        got = candidate[probe]
        if len(got) != len(wanted) or any(a[1] != b[1] for a, b in zip(got, wanted)):
            same = False
            continue
        for (t_got, _), (t_want, _) in zip(got, wanted):
            worst = max(worst, abs(t_got - t_want))
    return same, worst


def clock_relative(reference, candidate, window=50e-9):
    """Worst offset of the logic edges after their own clock rise is taken out, and the worst period error.

    An edge within the window after a clk rise of the reference is measured
    against that rise's own offset, so the ring's integrated phase drops out.
    Periods are rise to rise within a packet.
    """
    clock_wanted = [t for t, sense in reference["v(clk)"] if sense > 0]
    clock_got = [t for t, sense in candidate["v(clk)"] if sense > 0]
    if len(clock_wanted) != len(clock_got):
        return math.inf, math.inf
    shift = np.array(clock_got) - np.array(clock_wanted)
    worst = 0.0
    for probe, wanted in reference.items():
        got = candidate[probe]
        if probe == "v(clk)" or len(got) != len(wanted):
            continue
        for (t_got, _), (t_want, _) in zip(got, wanted):
            cause = [index for index, rise in enumerate(clock_wanted) if 0 <= t_want - rise < window]
            offset = t_got - t_want - (shift[cause[-1]] if cause else 0.0)
            worst = max(worst, abs(offset))
    period_wanted = np.diff(clock_wanted)
    period_got = np.diff(clock_got)
    inside = period_wanted < 5e-6
    error = np.abs(period_got[inside] / period_wanted[inside] - 1)
    return worst, float(np.max(error)) if error.size else 0.0


def chgtol(options):
    found = re.search(r"chgtol=(\S+)", options)
    return float(found.group(1)) if found else 1e-14


# ----------------------------------------------------------------------------
# Latch node charge
# ----------------------------------------------------------------------------

def cell_body(name):
    text = (KIT / "spice/sky130_fd_sc_hd.spice").read_text()
    found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    if not found:
        raise StudyError(f"kit netlist has no {name}")
    return found.group(0)


def latch_capacitance(header, folder, spice_dir, frequency=100e6):
    """Lowest capacitance of each internal node of the flip-flop at its operating points.

    A 1 A AC current into the node gives its admittance, and C = Im(Y)/omega.
    Each node is brought out as a port of its own copy of the cell, with
    the clock low and high, D low and high, and reset released.
    """
    body = cell_body(FLIP_FLOP)
    nodes = sorted(set(re.findall(r"a_\d+_\d+#", body)))
    lines = [header]
    probes = []
    for index, node in enumerate(nodes):
        copy = body.replace(f".subckt {FLIP_FLOP} CLK D RESET_B VGND VNB VPB VPWR Q",
                            f".subckt probe{index} CLK D RESET_B VGND VNB VPB VPWR Q P")
        copy = copy.replace(f".ends", f".ends probe{index}")
        copy = re.sub(rf"(?<![\w#]){re.escape(node)}", "P", copy)
        lines.append(copy)
        for clock in (0, 1):
            for data in (0, 1):
                tag = f"n{index}c{clock}d{data}"
                lines.append(f"X{tag} c{clock} d{data} rail 0 0 rail rail q{tag} p{tag} probe{index}")
                lines.append(f"I{tag} 0 p{tag} dc 0 ac 1")
                probes.append((node, clock, data, f"p{tag}"))
    lines += ["Vrail rail 0 {vdd}", "Vc0 c0 0 0", "Vc1 c1 0 {vdd}", "Vd0 d0 0 0", "Vd1 d1 0 {vdd}",
              ".control", f"ac lin 1 {frequency} {frequency}"]
    for _, _, _, net in probes:
        lines.append(f"let y_{net} = imag(1/v({net}))")
        lines.append(f'echo "cap {net} = $&y_{net}"')
    lines += [".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("* latch node capacitance\n" + "\n".join(lines) + "\n")
    log = folder / "run.log"
    with open(log, "w") as output:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                       env=dict(os.environ, SPICE_USERINIT_DIR=str(spice_dir), PDK="sky130A"), check=False)
    text = log.read_text()
    values = dict(re.findall(r"^cap (\S+) = (\S+)", text, re.M))
    if len(values) != len(probes):
        raise StudyError(f"{folder}: {len(values)} of {len(probes)} capacitances printed")
    omega = 2 * math.pi * frequency
    capacitance = {}
    for node, clock, data, net in probes:
        value = float(values[net]) / omega
        capacitance[node] = min(capacitance.get(node, value), value)
    return capacitance


# ----------------------------------------------------------------------------
# Frame register timing against the kit's Liberty
# ----------------------------------------------------------------------------

def liberty_file(process, source, temperature):
    """The kit's Liberty of the same process, nearest in voltage, then in temperature."""
    best = None
    for path in sorted((KIT / "lib").glob(f"sky130_fd_sc_hd__{process}_*C_*v*.lib")):
        found = re.match(r".*__\w+?_(n?)(\d+)C_(\d)v(\d+)\.lib$", path.name)
        if not found:
            continue
        temp = -int(found.group(2)) if found.group(1) else int(found.group(2))
        volts = float(f"{found.group(3)}.{found.group(4)}")
        rank = (round(abs(volts - source), 3), abs(temp - temperature))
        if best is None or rank < best[0]:
            best = (rank, path)
    if best is None:
        raise StudyError(f"no Liberty for process {process}")
    return best[1]


def liberty_constraints(path):
    """Largest setup, hold and clock pulse widths of the flip-flop, in seconds."""
    text = path.read_text()
    start = text.find(f'cell ("{FLIP_FLOP}")')
    if start < 0:
        raise StudyError(f"{path.name}: no cell {FLIP_FLOP}")
    end = text.find("cell (", start + 10)
    cell = text[start:end if end > 0 else len(text)]
    figures = {}
    for timing in re.finditer(r"timing \(\) \{(.*?)timing_type : \"(\w+)\"", cell, re.S):
        block, kind = timing.group(1), timing.group(2)
        tables = re.findall(r"(rise|fall)_constraint \(\"\w+\"\) \{.*?values\((.*?)\);", block, re.S)
        for sense, values in tables:
            numbers = [float(value) for value in re.findall(r"-?\d+\.\d+(?:[eE][-+]?\d+)?", values)]
            figures[f"{kind}_{sense}"] = max(numbers) * 1e-9
    wanted = ["setup_rising_rise", "setup_rising_fall", "hold_rising_rise", "hold_rising_fall",
              "min_pulse_width_rise", "min_pulse_width_fall"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise StudyError(f"{path.name}: no {', '.join(missing)} for {FLIP_FLOP}")
    return figures


def frame_timing(record, flops):
    """Set-up and hold times of every clock-pin flip-flop, and the narrowest clock pulses."""
    time = column(record, "time")
    rail = column(record, "v(vdd)")
    clock = edges(time, column(record, "v(clk)"), rail)
    rises = [t for t, sense in clock if sense > 0]
    high = [b[0] - a[0] for a, b in zip(clock, clock[1:]) if a[1] > 0]
    low = [b[0] - a[0] for a, b in zip(clock, clock[1:]) if a[1] < 0 and b[0] - a[0] < 5e-6]
    setup = []
    hold = []
    for flop in flops:
        if flop["clock"] != "clk":
            continue
        changes = [t for t, _ in edges(time, column(record, flop["d"]), rail)]
        for rise in rises:
            before = [t for t in changes if t <= rise]
            after = [t for t in changes if t > rise]
            if before:
                setup.append((rise - before[-1], flop["name"], rise))
            if after:
                hold.append((after[0] - rise, flop["name"], rise))
    return {"setup": min(setup), "hold": min(hold), "high": min(high), "low": min(low), "rises": len(rises)}


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

CORNER_CONDITIONS = {"tt": ("tt", 27), "ss": ("ss", 0), "ff": ("ff", 70), "ff_passives_high": ("ff", 70)}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/signoff/convergence"))
    parser.add_argument("--csv", type=Path, default=Path("doc/convergence.csv"))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="keep decks that signoff sim left before")
    parser.add_argument("--sets", default=",".join(SETS), help="comma-separated set names")
    parser.add_argument("--runs-only", action="store_true", help="run the sets named and judge nothing")
    parser.add_argument("--cases", default="", help="comma-separated cases such as ff_1.98, in order")
    options = parser.parse_args(arguments)
    chosen = [name for name in options.sets.split(",") if name]
    unknown = [name for name in chosen if name not in SETS]
    if unknown:
        parser.error(f"unknown sets {', '.join(unknown)}")
    if REFERENCE not in chosen and not options.runs_only:
        chosen.insert(0, REFERENCE)

    try:
        return study(options, chosen)
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


def study(options, chosen):
    out = options.out.resolve()
    cases = prepare(out, options.jobs, options.reuse)
    if options.cases:
        unknown = [case for case in options.cases.split(",") if case not in cases]
        if unknown:
            raise StudyError(f"unknown cases {', '.join(unknown)}")
        cases = {case: cases[case] for case in options.cases.split(",")}

    # runs of every set at every case
    work = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        for name in chosen:
            for case, deck in cases.items():
                text = deck.read_text()
                flops = packetizer_probes(text)
                probes = ["v(vdd)", "v(clk)", "v(data)", "v(ring_en)"]
                probes += [flop["q"] for flop in flops] + [flop["d"] for flop in flops if flop["clock"] == "clk"]
                probes = list(dict.fromkeys(probes))
                folder = out / "runs" / name / case
                work[name, case] = (pool.submit(simulate, folder, rewrite(text, SETS[name], probes),
                                                deck.parent / "cells.spice", deck.parents[3] / "spice"), flops)
        results = {}
        for (name, case), (future, flops) in work.items():
            try:
                results[name, case] = (future.result(), flops)
            except StudyError as error:
                # A candidate that ngspice cannot finish is unsound; the reference must finish.
                if name == REFERENCE:
                    raise
                print(f"note: {error}")
                results[name, case] = (None, flops)
    if options.runs_only:
        return 0

    # latch node charge at the lowest source of each device corner, on the
    # lowest rail that the reference run reached there
    charges = {}
    for case, deck in cases.items():
        if not case.endswith(f"_{min(SOURCES)}"):
            continue
        header = deck.read_text().split(".include cells.spice")[0]
        capacitance = latch_capacitance(header, out / "latch" / case, deck.parents[3] / "spice")
        rail = float(np.min(column(results[REFERENCE, case][0]["record"], "v(vdd)")[1:]))
        charges[case] = (capacitance, rail)
    smallest = min((capacitance[node] * rail, node, case, capacitance[node], rail)
                   for case, (capacitance, rail) in charges.items() for node in LATCH_NODES)

    print("\nLatch node capacitance of sky130_fd_sc_hd__dfrtp_1 (fF), lowest over clock and D states")
    print(f"{'node':<12}" + "".join(f"{case:>22}" for case in charges))
    for node in sorted(next(iter(charges.values()))[0]):
        mark = " latch" if node in LATCH_NODES else ""
        print(f"{node:<12}" + "".join(f"{charges[case][0][node] * 1e15:>22.3f}" for case in charges) + mark)
    print(f"smallest latch node charge = {smallest[0] * 1e15:.3f} fC ({smallest[1]} at {smallest[2]}, "
          f"{smallest[3] * 1e15:.3f} fF x {smallest[4]:.3f} V)")

    # each set against the reference
    rows = []
    reference_edges = {}
    for case in cases:
        record = results[REFERENCE, case][0]["record"]
        flops = results[REFERENCE, case][1]
        probes = ["v(clk)", "v(data)", "v(ring_en)"] + [flop["q"] for flop in flops]
        reference_edges[case] = (signal_edges(record, list(dict.fromkeys(probes))))
    for name in chosen:
        for case in cases:
            figures = results[name, case][0]
            if figures is None:
                rows.append({"set": name, "options": SETS[name], "case": case, "same_edges": 0, "edges": 0,
                             "worst_offset_ps": math.inf, "logic_offset_ps": math.inf,
                             "period_error_pct": math.inf, "accepted": 0, "rejected": 0, "iterations": 0,
                             "analysis_s": 0.0, "cpu_s": 0.0})
                continue
            got = signal_edges(figures["record"], list(reference_edges[case]))
            same, worst = compare(reference_edges[case], got)
            logic, period = clock_relative(reference_edges[case], got)
            if not same:
                worst = logic = period = math.inf
            count = sum(len(found) for found in got.values())
            rows.append({"set": name, "options": SETS[name], "case": case, "same_edges": int(same),
                         "edges": count, "worst_offset_ps": round(worst * 1e12, 2),
                         "logic_offset_ps": round(logic * 1e12, 2), "period_error_pct": round(period * 100, 5),
                         "accepted": int(figures["accepted"]), "rejected": int(figures["rejected"]),
                         "iterations": int(figures["iterations"]),
                         "analysis_s": round(figures["analysis_s"], 2), "cpu_s": round(figures["cpu_s"], 2)})

    print("\nEach set against the reference (edges of clk, data, ring_en and every flip-flop output)")
    print(f"{'set':<18}{'case':<22}{'same':>6}{'edges':>7}{'worst ps':>10}{'logic ps':>10}{'period %':>10}"
          f"{'accepted':>10}{'rejected':>10}{'cpu s':>9}")
    for row in rows:
        print(f"{row['set']:<18}{row['case']:<22}{'yes' if row['same_edges'] else 'NO':>6}{row['edges']:>7}"
              f"{row['worst_offset_ps']:>10.2f}{row['logic_offset_ps']:>10.2f}{row['period_error_pct']:>10.4f}"
              f"{row['accepted']:>10}{row['rejected']:>10}{row['cpu_s']:>9.1f}")

    print("\nSets over every case")
    print(f"{'set':<18}{'edges':>7}{'worst ps':>10}{'logic ps':>10}{'period %':>10}{'chgtol/Q':>10}"
          f"{'accepted':>10}{'cpu s':>9}  verdict")
    for name in chosen:
        mine = [row for row in rows if row["set"] == name]
        same = all(row["same_edges"] for row in mine)
        worst = max(row["worst_offset_ps"] for row in mine)
        logic = max(row["logic_offset_ps"] for row in mine)
        period = max(row["period_error_pct"] for row in mine)
        share = chgtol(SETS[name]) / smallest[0]
        sound = same and worst <= EDGE_WINDOW * 1e12 and share < CHARGE_SHARE
        verdict = "sound" if sound else ("lost edges" if not same else "offset" if worst > EDGE_WINDOW * 1e12
                                         else "chgtol too large")
        if name == REFERENCE:
            verdict = "reference"
        print(f"{name:<18}{'all' if same else 'differ':>7}{worst:>10.2f}{logic:>10.2f}{period:>10.4f}{share:>10.3g}"
              f"{sum(row['accepted'] for row in mine):>10}{sum(row['cpu_s'] for row in mine):>9.1f}  {verdict}")

    # frame register against the kit's Liberty, at the reference set
    print("\nFrame register at the reference set against the kit's Liberty (largest table entry), ns")
    print(f"{'case':<22}{'Liberty':<34}{'setup':>8}{'need':>7}{'hold':>8}{'need':>7}"
          f"{'high':>8}{'need':>7}{'low':>8}{'need':>7}")
    for case in cases:
        corner, source = case.rsplit("_", 1)
        process, temperature = CORNER_CONDITIONS[corner]
        library = liberty_file(process, float(source), temperature)
        need = liberty_constraints(library)
        timing = frame_timing(results[REFERENCE, case][0]["record"], results[REFERENCE, case][1])
        setup_need = max(need["setup_rising_rise"], need["setup_rising_fall"])
        hold_need = max(need["hold_rising_rise"], need["hold_rising_fall"])
        print(f"{case:<22}{library.name[16:]:<34}{timing['setup'][0] * 1e9:>8.2f}{setup_need * 1e9:>7.3f}"
              f"{timing['hold'][0] * 1e9:>8.3f}{hold_need * 1e9:>7.3f}{timing['high'] * 1e9:>8.1f}"
              f"{need['min_pulse_width_rise'] * 1e9:>7.3f}{timing['low'] * 1e9:>8.1f}"
              f"{need['min_pulse_width_fall'] * 1e9:>7.3f}")
        print(f"{'':<22}closest set-up {timing['setup'][1]} at {timing['setup'][2] * 1e6:.4f} us, "
              f"closest hold {timing['hold'][1]} at {timing['hold'][2] * 1e6:.4f} us, {timing['rises']} rises")

    options.csv.parent.mkdir(parents=True, exist_ok=True)
    with open(options.csv, "w", newline="") as table:
        table.write("# generated by python3 -m piatik.convergence (make convergence); packet_path runs\n")
        writer = csv.DictWriter(table, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"\nwrote {options.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
