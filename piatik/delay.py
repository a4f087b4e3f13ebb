# ----------------------------------------------------------------------------
# delay.py   Delay table of the starved ring stage from ngspice
# ----------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import subprocess
import tempfile

CURRENTS_UA = [0.3, 0.4, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0]
LOADS_FF = [100, 200, 300]
MIM_FF_PER_UM2 = 2.0
MIM_EDGE_UM = 0.15
VDD = 1.8
STAGES = 3


def mos(name, drain, gate, source, body, device, width, length):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return ("X%s %s %s %s %s sky130_fd_pr__%s w=%g l=%g ad=%.4g as=%.4g pd=%.4g ps=%.4g"
            % (name, drain, gate, source, body, device, width, length, area, area, perimeter, perimeter))


def mim_side(load_ff):
    return math.sqrt(load_ff / MIM_FF_PER_UM2) - MIM_EDGE_UM


def stage(name, node_in, node_out, starve, load_ff):
    side = mim_side(load_ff)
    return [
        mos("P%s1" % name, "top_" + name, starve, "vdd", "vdd", "pfet_01v8", 2, 2),
        mos("P%s2" % name, node_out, node_in, "top_" + name, "vdd", "pfet_01v8", 1, 0.15),
        mos("N%s1" % name, node_out, node_in, "0", "0", "nfet_01v8", 1, 0.5),
        "XC%s %s 0 sky130_fd_pr__cap_mim_m3_1 w=%.4g l=%.4g" % (name, node_out, side, side),
    ]


def deck():
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    lines = [
        "Starved ring stage delay against current and load",
        ".lib %s tt" % library,
        ".temp 27",
        "",
        "Vdd  vdd  0  %g" % VDD,
        "Vin  in   0  pwl(0 0 1u 0 1.001u %g)" % VDD,
        "",
    ]

    # one chain a load: driver, stage under test, next stage
    for load in LOADS_FF:
        starve = "starve%d" % load
        lines.append("I%d  %s  0  1u" % (load, starve))
        lines.append(mos("D%d" % load, starve, starve, "vdd", "vdd", "pfet_01v8", 2, 2))
        lines += stage("a%d" % load, "in", "a%d" % load, starve, load)
        lines += stage("d%d" % load, "a%d" % load, "d%d" % load, starve, load)
        lines += stage("b%d" % load, "d%d" % load, "b%d" % load, starve, load)
        lines.append("")

    lines += [".control", "set num_threads=1", "save " + " ".join("v(a%d) v(b%d)" % (load, load) for load in LOADS_FF)]
    lines.append("foreach current " + " ".join("%gu" % current for current in CURRENTS_UA))
    for load in LOADS_FF:
        lines.append("  alter i%d dc = $current" % load)
    lines.append("  tran 1n 4u")
    for load in LOADS_FF:
        lines += [
            "  let start%d = -1" % load,
            "  let stop%d = -1" % load,
            "  meas tran start%d when v(a%d)=%g fall=1" % (load, load, VDD / 2),
            "  meas tran stop%d when v(b%d)=%g fall=1" % (load, load, VDD / 2),
            "  echo \"row %d $current $&start%d $&stop%d\"" % (load, load, load),
        ]
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_current(text):
    scale = {"n": 1e-3, "u": 1.0, "m": 1e3}
    match = re.fullmatch(r"([0-9.]+)([num]?)", text)
    if not match:
        raise ValueError("bad current %r" % text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def write_table(out):
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        path = pathlib.Path(work) / "delay.sp"
        path.write_text(deck())
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=work)
    if result.returncode != 0:
        raise SystemExit("ngspice failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])

    rows = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) != 5 or fields[0] != "row":
            continue
        load, current = int(fields[1]), parse_current(fields[2])
        start, stop = float(fields[3]), float(fields[4])
        if start <= 0 or stop <= start:
            raise SystemExit("stage did not switch at %g uA, %d fF" % (current, load))
        delay = stop - start
        rows.append((load, current, delay * 1e9, STAGES * delay * 1e6))
    if len(rows) != len(LOADS_FF) * len(CURRENTS_UA):
        raise SystemExit("expected %d rows, read %d" % (len(LOADS_FF) * len(CURRENTS_UA), len(rows)))

    rows.sort()
    name = out / "ring_stage_delay.csv"
    with open(name, "w") as table:
        table.write("load_ff,current_ua,delay_ns,period_us\n")
        for load, current, delay, period in rows:
            table.write("%d,%g,%.4g,%.4g\n" % (load, current, delay, period))
    print(name)


def main():
    parser = argparse.ArgumentParser(description="Write the delay table of the starved ring stage at tt.")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/tables"))
    arguments = parser.parse_args()
    write_table(arguments.out)


if __name__ == "__main__":
    main()
