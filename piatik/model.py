# ----------------------------------------------------------------------------
# model.py   Model parameters from block runs, model against transistors
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from piatik import post

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
TRIM_DECK = ROOT / "benches" / "trim" / "period.sp"
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

COMPARED_CURRENT = 3e-9
SLOW_CURRENT = 1e-9
FAST_CURRENT = 5e-9
RESET_CODE = 8
TOP_CODE = 15
COMPARED_CODES = (4, 12)

# An off unit's switch sits at zero drain voltage in the operating point, and
# at ff and 70 C its conductance there shunts the bottom plate at 1 kHz, which
# an off plate that follows vint up a ramp never sees. The trim step is read
# where that shunt is gone and from a difference, so the common part cancels.
STEP_FREQUENCY = 100e3
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
POINT = re.compile(r"^point\s+(.*)$")


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

def flat_probes(text, netlist_text):
    """Inner nets probed as x1.x2.n, named x1.x2_n where the netlist holds x2's nets flat."""
    def name(match):
        flat = f"{match.group(2)}_{match.group(3)}"
        found = re.search(rf"(?<![\w.]){re.escape(flat)}(?![\w.])", netlist_text, re.IGNORECASE)
        return f"{match.group(1)}.{flat}" if found else match.group(0)
    return re.sub(r"(?<![\w.])(x\w*)\.(x\w*)\.(\w+)", name, text, flags=re.IGNORECASE)


def given_default(line, parameters):
    """True for a deck's own .param line that a given parameter replaces."""
    match = re.match(r"^\.param\s+(\w+)\s*=", line, re.IGNORECASE)
    return bool(match) and match.group(1).lower() in {name.lower() for name in parameters}


def compose(deck, folder, header, netlist, parameters):
    """The deck with the run's models and cells in place of its own includes."""
    lines = flat_probes(deck.read_text(), Path(netlist).read_text()).splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include circuits/")]

    # ngspice keeps the last of two .param lines, so the deck's default goes
    body = [line for line in body if not given_default(line, parameters)]

    cells = Path(os.environ["PDK_ROOT"]) / STANDARD_CELLS
    head = [lines[0], f".include {header}", f".include {netlist}", f".include {cells}"]
    head += [f".param {name} = {value:.9g}" for name, value in parameters.items()]
    path = folder / deck.name
    path.write_text("\n".join(head + body) + "\n")
    return path


def simulate(deck, folder, header, netlist, parameters=None):
    """Runs one deck and returns its printed figures and point lines."""
    path = compose(deck, folder, header, netlist, parameters or {})
    log = path.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise ModelError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise ModelError(f"{deck.name}: {line.strip()}")

    figures = {}
    points = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        match = POINT.match(line.strip())
        if match:
            points.append({key: float(value) for key, value in
                           (item.split("=") for item in match.group(1).split())})
    return figures, points


def need(figures, name, deck):
    if name not in figures:
        raise ModelError(f"{deck}: no figure {name}")
    return figures[name]


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def ramp_capacitance(points, start, trip):
    """Mean of C(v) over the ramp from start to trip, from the sampled levels."""
    for point in points:
        if point["rst_v"] > 0.1 or point["vbn_v"] < 0.3:
            raise ModelError(f"capacitance: reset on or bias off at {point['level_v']:g} V")
    levels = [point["level_v"] for point in points]
    values = [point["c_ff"] * 1e-15 for point in points]

    # C(v) between the levels, held beyond the first and last
    grid = numpy.linspace(start, trip, 201)
    capacitance = numpy.interp(grid, levels, values)
    charge = numpy.sum((capacitance[1:] + capacitance[:-1]) / 2 * numpy.diff(grid))
    return float(charge / (trip - start))


def record_length(capacitance, current, events):
    """Release at 5 us, the given number of events and some margin."""
    return 10e-6 + (events + 0.6) * capacitance * 0.6 / current


def capacitance_levels(folder, header, netlist, code=None):
    """C(v) at vint at the deck's reset code, or at a code for the trim step in a folder of its own."""
    if code is None:
        run, parameters = folder, {}
    else:
        run = folder / f"capacitance_code{code}"
        parameters = {"code": code, "probe_hz": STEP_FREQUENCY}
        run.mkdir(exist_ok=True)
        (run / ".spiceinit").write_text("set num_threads=1\n")
    _, points = simulate(DECKS / "capacitance.sp", run, header, netlist, parameters)
    if len(points) < 5:
        raise ModelError(f"capacitance at code {RESET_CODE if code is None else code}: "
                         f"{len(points)} levels printed")
    return points


def measure(folder, header, netlist):
    """Every model parameter, each from its own block run at this corner."""
    points = capacitance_levels(folder, header, netlist)
    lowest = capacitance_levels(folder, header, netlist, 0)
    highest = capacitance_levels(folder, header, netlist, TOP_CODE)
    # first estimate over the reference's range, for record lengths and slopes
    capacitance = ramp_capacitance(points, 0.0, 0.6)
    start_run, _ = simulate(DECKS / "start.sp", folder, header, netlist,
                            {"length": record_length(capacitance, FAST_CURRENT, 2)})
    start = need(start_run, "start_mv", "start.sp") * 1e-3

    capacitance = ramp_capacitance(points, start, 0.6)
    slopes = {"slope_slow": SLOW_CURRENT / capacitance, "slope_fast": FAST_CURRENT / capacitance}
    comparator, _ = simulate(DECKS / "comparator.sp", folder, header, netlist, slopes)
    trip = need(comparator, "trip_mv", "comparator.sp") * 1e-3
    capacitance = ramp_capacitance(points, start, trip)
    trim_step = (ramp_capacitance(highest, start, trip)
                 - ramp_capacitance(lowest, start, trip)) / TOP_CODE

    oneshot, _ = simulate(DECKS / "oneshot.sp", folder, header, netlist)
    leakage, _ = simulate(ROOT / "benches" / "leakage.sp", folder, header, netlist)
    ring, _ = simulate(ROOT / "benches" / "ring.sp", folder, header, netlist)

    fall = max(need(comparator, "fall_slow_ns", "comparator.sp"),
               need(comparator, "fall_fast_ns", "comparator.sp"))
    return {
        "CAPACITANCE":   capacitance,
        "TRIM_STEP":     trim_step,
        "START_LEVEL":   start,
        "TRIP_LEVEL":    trip,
        "HYSTERESIS":    need(comparator, "hysteresis_mv", "comparator.sp") * 1e-3,
        "SLOPE_SLOW":    slopes["slope_slow"],
        "SLOPE_FAST":    slopes["slope_fast"],
        "DELAY_SLOW":    need(comparator, "delay_slow_ns", "comparator.sp") * 1e-9,
        "DELAY_FAST":    need(comparator, "delay_fast_ns", "comparator.sp") * 1e-9,
        "FALL_DELAY":    fall * 1e-9,
        "ONESHOT_DELAY": need(oneshot, "delay_ns", "oneshot.sp") * 1e-9,
        "EXTENSION":     need(oneshot, "extension_ns", "oneshot.sp") * 1e-9,
        "LEAKAGE":       need(leakage, "leak_pa", "leakage.sp") * 1e-12,
        "PERIOD":        need(ring, "period_us", "ring.sp") * 1e-6,
        "FIRST_EDGE":    need(ring, "first_edge_us", "ring.sp") * 1e-6,
    }


# ----------------------------------------------------------------------------
# Model runs in Icarus
# ----------------------------------------------------------------------------

PRINTED = {
    "CAPACITANCE":   ("capacitance_ff",     1e15),
    "TRIM_STEP":     ("trim_step_ff",       1e15),
    "START_LEVEL":   ("start_level_mv",     1e3),
    "TRIP_LEVEL":    ("trip_level_mv",      1e3),
    "HYSTERESIS":    ("hysteresis_mv",      1e3),
    "DELAY_SLOW":    ("delay_slow_ns",      1e9),
    "DELAY_FAST":    ("delay_fast_ns",      1e9),
    "FALL_DELAY":    ("fall_delay_ns",      1e9),
    "ONESHOT_DELAY": ("oneshot_delay_ns",   1e9),
    "EXTENSION":     ("extension_ns",       1e9),
    "LEAKAGE":       ("leakage_pa",         1e12),
    "PERIOD":        ("ring_period_us",     1e6),
    "FIRST_EDGE":    ("ring_first_edge_us", 1e6),
}
MODEL_SOURCES = ["model/gain_tb.sv", "model/piatik_model.sv", "model/converter.sv",
                 "model/ring.sv", "rtl/packetizer.sv"]
MODEL_POINT = re.compile(r"^point\s+current_na=(\S+)\s+period_us=(\S+)\s+gain_khz_per_na=(\S+)"
                         r"\s+code=(\d+)$")


def write_parameters(parameters, path):
    lines = [f"localparam real {name:<13} = {value:.9e};" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, currents, code=RESET_CODE):
    """Gain of the model at each current and one trim code, with the parameters in folder."""
    binary = folder / "gain_model"
    compile_run = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary)]
                                 + [str(ROOT / source) for source in MODEL_SOURCES],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise ModelError(f"iverilog: {compile_run.stderr.strip()}")
    listing = folder / "currents.txt"
    listing.write_text("".join(f"{current:.6e}\n" for current in currents))
    result = subprocess.run(["vvp", "-n", str(binary), f"+currents={listing}", f"+code={code}"],
                            cwd=folder, capture_output=True, text=True)
    (folder / f"gain_model_code{code}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"vvp exited with {result.returncode}: {result.stdout[-400:]}")
    points = []
    for line in result.stdout.splitlines():
        match = MODEL_POINT.match(line.strip())
        if match:
            if int(match.group(4)) != code:
                raise ModelError(f"model ran code {match.group(4)} for code {code}")
            points.append(tuple(float(value) for value in match.groups()[:3]))
    if len(points) != len(currents):
        raise ModelError(f"model printed {len(points)} points for {len(currents)} currents")
    return points


# ----------------------------------------------------------------------------
# Sign-off bench
# ----------------------------------------------------------------------------

def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    parameters = measure(folder, header, netlist)
    write_parameters(parameters, folder / "model_parameters.svh")
    for name, (label, scale) in PRINTED.items():
        print(f"{label} = {parameters[name] * scale:.6g}")

    # the transistor run that the model is compared with
    length = record_length(parameters["CAPACITANCE"], COMPARED_CURRENT, 4)
    core, _ = simulate(DECKS / "period.sp", folder, header, netlist, {"length": length})
    transistor = need(core, "gain_khz_per_na", "period.sp")

    (_, _, gain), = run_model(folder, [COMPARED_CURRENT])
    error = abs(gain - transistor) / transistor * 100
    print(f"gain_khz_per_na = {gain:.5f}")
    print(f"transistor_gain_khz_per_na = {transistor:.5f}")
    print(f"gain_error_pct = {error:.4f}")

    # trimmed codes against the trim search's own deck at this corner
    errors = []
    for code in COMPARED_CODES:
        run = folder / f"trim_code{code}"
        run.mkdir(exist_ok=True)
        (run / ".spiceinit").write_text("set num_threads=1\n")
        core, _ = simulate(TRIM_DECK, run, header, netlist, {"code": code})
        transistor = need(core, "gain_khz_per_na", f"{run.name}/period.sp")

        (_, _, gain), = run_model(folder, [COMPARED_CURRENT], code)
        errors.append(abs(gain - transistor) / transistor * 100)
        print(f"model_gain_code{code}_khz_per_na = {gain:.5f}")
        print(f"transistor_gain_code{code}_khz_per_na = {transistor:.5f}")
        print(f"gain_error_code{code}_pct = {errors[-1]:.4f}")
    print(f"trim_error_max_pct = {max(errors):.4f}")


# ----------------------------------------------------------------------------
# Dense linearity sweep on each corner's parameters
# ----------------------------------------------------------------------------

SWEEP_CURRENTS = [1e-9 + index * 0.05e-9 for index in range(81)]
SWEEP_CORNERS = ("tt", "ss", "ff")


def sweep(spec, output, run):
    """Model frequency from 1 to 5 nA at each corner, and its deviation from a line."""
    rows = []
    curves = []
    for corner in SWEEP_CORNERS:
        source = Path(spec) / "model" / corner / "model_parameters.svh"
        if not source.is_file():
            raise ModelError(f"no parameters at {source}")
        folder = Path("build") / "model_sweep" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "model_parameters.svh").write_text(source.read_text())
        points = run_model(folder.resolve(), SWEEP_CURRENTS)

        currents = numpy.array([point[0] for point in points]) * 1e-9
        frequencies = 1.0 / (numpy.array([point[1] for point in points]) * 1e-6)
        slope, _, deviation = post.line_fit(currents, frequencies)
        worst = float(numpy.max(numpy.abs(deviation)))
        curves.append((corner, currents, deviation, worst))
        for current, frequency, value in zip(currents, frequencies, deviation):
            rows.append(f"{corner},{current * 1e9:.2f},{frequency * 1e-3:.5f},{value:.5f}")
        print(f"{corner}: slope {slope * 1e-12:.4f} kHz/nA, worst deviation {worst:.4f} % of span")

    Path(f"{output}.csv").write_text(
        f"# Generated by `make model-linearity` (piatik/model.py) from {run}\n"
        "corner,current_na,frequency_khz,deviation_pct_span\n" + "\n".join(rows) + "\n")
    plot_sweep(curves, Path(f"{output}.png"), run)


def plot_sweep(curves, picture, run):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for corner, currents, deviation, worst in curves:
        axis.plot(currents * 1e9, deviation, label=f"{corner} (worst {worst:.3f} %)")
    axis.set_xlabel("sensor current (nA)")
    axis.set_ylabel("deviation from line (% of span)")
    axis.set_title("Model linearity, 0.05 nA steps", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.text(0.01, 0.01, f"from {run}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(picture)


def main(arguments):
    try:
        if arguments == ["bench"]:
            bench()
        elif len(arguments) == 4 and arguments[0] == "sweep":
            sweep(*arguments[1:])
        else:
            raise ModelError("usage: python3 -m piatik.model bench | sweep SPEC OUTPUT RUN")
    except (ModelError, KeyError, OSError) as failure:
        print(f"error: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
