# ----------------------------------------------------------------------------
# gmid.py   gm/ID sizing tables from ngspice
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import subprocess
import tempfile

import numpy as np

DEVICES = {
    "nfet_01v8": "n",
    "pfet_01v8": "p",
    "pfet_01v8_lvt": "p",
    "nfet_01v8_lvt": "n",
}
LENGTHS = [0.5, 1, 2, 2.5, 3, 4, 8]

# one unit width, drain at half the nominal rail
WIDTH = 1.0
VDS = 0.9


def length_tag(length):
    return "l" + str(length).replace(".", "p")


def deck(corner, temp, raw):
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    area = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    lines = [
        "gm/ID tables",
        ".lib %s %s" % (library, corner),
        ".temp %g" % temp,
        "",
        "* NMOS drain and gate above ground, PMOS below it",
        "Vdn  dn  0  %g" % VDS,
        "Vdp  dp  0  %g" % -VDS,
        "Vgn  gn  0  0",
        "Egp  gp  0  gn 0  -1",
        "",
    ]
    vectors = []
    for device, polarity in DEVICES.items():
        for length in LENGTHS:
            name = "x%s_%s" % (device, length_tag(length))
            drain, gate = ("dn", "gn") if polarity == "n" else ("dp", "gp")
            lines.append("%s  %s %s 0 0  sky130_fd_pr__%s  w=%g l=%g  ad=%g as=%g pd=%g ps=%g"
                         % (name, drain, gate, device, WIDTH, length, area, area, perimeter, perimeter))
            model = "@m.%s.msky130_fd_pr__%s" % (name, device)
            vectors += ["%s[%s]" % (model, quantity) for quantity in ("id", "gm", "gds")]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(vectors),
        "dc Vgn 0 1.8 0.005",
        "set wr_singlescale",
        "wrdata %s " % raw + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", len(vectors)


def write_tables(out, corner, temp):
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        raw = pathlib.Path(work) / "gmid.dat"
        path = pathlib.Path(work) / "gmid.sp"
        text, count = deck(corner, temp, raw)
        path.write_text(text)
        (pathlib.Path(work) / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True, text=True)
        if result.returncode != 0 or not raw.exists():
            raise SystemExit("ngspice failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])
        data = np.loadtxt(raw)
    if data.ndim != 2 or data.shape[1] != count + 1:
        raise SystemExit("unexpected table shape %s" % (data.shape,))

    vgs = data[:, 0]
    column = 1
    for device in DEVICES:
        for length in LENGTHS:
            drain = np.abs(data[:, column])
            gm = np.abs(data[:, column + 1])
            gds = np.abs(data[:, column + 2])
            column += 3
            keep = drain > 1e-15
            table = np.column_stack([vgs[keep], drain[keep] / WIDTH, gm[keep] / drain[keep], gds[keep] / drain[keep]])
            name = out / ("%s_%s.csv" % (device, length_tag(length)))
            # PMOS rows hold magnitudes: VSG and source current
            header = "vgs_v,id_w_a_per_um,gm_id_per_v,gds_id_per_v"
            np.savetxt(name, table, delimiter=",", header=header, comments="", fmt="%.6g")
            print(name)


def main():
    parser = argparse.ArgumentParser(description="Write gm/ID tables for the kit's 1.8 V devices.")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/tables"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    arguments = parser.parse_args()
    write_tables(arguments.out, arguments.corner, arguments.temp)


if __name__ == "__main__":
    main()
