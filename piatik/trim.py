# ----------------------------------------------------------------------------
# trim.py   Trim search on the extracted core, calibrated once
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

from piatik.model import FIGURE, ModelError, need, simulate

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim" / "period.sp"

TARGET = 7.0
RESET_CODE = 8
CODES = range(16)
CALIBRATION_TEMP = 27.0
CALIBRATION_VDD = 1.8
DRIFT_TEMPS = (0.0, 70.0)
TEMP_LINE = re.compile(r"^\.temp\s+(\S+)", re.IGNORECASE)
VDD_LINE = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)", re.IGNORECASE)

# Gain falls by about this fraction of the reset code's gain a code, from the
# core bench's table at tt. It only picks the first code to simulate.
STEP = 0.026


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def predicted_code(untrimmed):
    """Code whose capacitance brings the untrimmed gain to the target."""
    code = round(RESET_CODE + (untrimmed / TARGET - 1) / STEP)
    return min(max(code, CODES[0]), CODES[-1])


def search(gain_at, untrimmed):
    """Code nearest the target, from the predicted code and its neighbours.

    gain_at(code) simulates one code. The gain falls as the code rises, so
    the walk goes up while the gain is above the target and down while it is
    below, and stops once two tried codes lie on either side of it.
    """
    gains = {RESET_CODE: untrimmed}
    code = predicted_code(untrimmed)
    if code not in gains:
        gains[code] = gain_at(code)
    step = 1 if gains[code] > TARGET else -1
    while code + step in CODES:
        following = code + step
        if following not in gains:
            gains[following] = gain_at(following)
        if (gains[following] - TARGET) * (gains[code] - TARGET) <= 0:
            break
        code = following
    best = min(gains, key=lambda tried: (abs(gains[tried] - TARGET), tried))
    return best, gains


def error_pct(gain):
    return (gain - TARGET) / TARGET * 100


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def header_at(header, folder, temp, vdd):
    """The run's header with its temperature and source replaced."""
    lines = []
    replaced = {"temp": False, "vdd": False}
    for line in header.read_text().splitlines():
        if TEMP_LINE.match(line):
            line = f".temp {temp:g}"
            replaced["temp"] = True
        elif VDD_LINE.match(line):
            line = f".param vdd={vdd:g}"
            replaced["vdd"] = True
        lines.append(line)
    missing = [name for name, done in replaced.items() if not done]
    if missing:
        raise ModelError(f"header {header} has no {' or '.join(missing)} line")
    path = folder / f"header_{temp:g}c_{vdd:g}v.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


class Core:
    """The run's core, one simulation a code and condition."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.runs = 0

    def gain(self, code, temp, vdd):
        run = self.folder / f"code{code}_{temp:g}c_{vdd:g}v"
        run.mkdir(exist_ok=True)
        (run / ".spiceinit").write_text("set num_threads=1\n")
        header = header_at(self.header, run, temp, vdd)
        figures, _ = simulate(DECK, run, header, self.netlist, {"code": code})
        self.runs += 1
        return need(figures, "gain_khz_per_na", f"{run.name}/period.sp")


def corner_conditions(header):
    temp = vdd = None
    for line in header.read_text().splitlines():
        match = TEMP_LINE.match(line)
        if match:
            temp = float(match.group(1))
        match = VDD_LINE.match(line)
        if match:
            vdd = float(match.group(1))
    if temp is None or vdd is None:
        raise ModelError(f"header {header}: no temperature or source")
    return temp, vdd


# ----------------------------------------------------------------------------
# Sign-off bench
# ----------------------------------------------------------------------------

def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    core = Core(folder, header, netlist)
    own_temp, own_vdd = corner_conditions(header)

    # calibration at 27 C and 1.8 V
    untrimmed = core.gain(RESET_CODE, CALIBRATION_TEMP, CALIBRATION_VDD)
    code, gains = search(
        lambda tried: core.gain(tried, CALIBRATION_TEMP, CALIBRATION_VDD), untrimmed)
    trimmed = gains[code]

    # the same code under the corner's own conditions and over temperature
    if (own_temp, own_vdd) == (CALIBRATION_TEMP, CALIBRATION_VDD):
        own = trimmed
    else:
        own = core.gain(code, own_temp, own_vdd)
    cold, hot = (core.gain(code, temp, CALIBRATION_VDD) for temp in DRIFT_TEMPS)

    for tried in sorted(gains):
        print(f"gain_code{tried}_khz_per_na = {gains[tried]:.5f}")
    print(f"untrimmed_gain_khz_per_na = {untrimmed:.5f}")
    print(f"code = {code}")
    print(f"trimmed_gain_khz_per_na = {trimmed:.5f}")
    print(f"error_pct = {error_pct(trimmed):.4f}")
    print(f"own_gain_khz_per_na = {own:.5f}")
    print(f"error_own_pct = {error_pct(own):.4f}")
    print(f"gain_0c_khz_per_na = {cold:.5f}")
    print(f"gain_70c_khz_per_na = {hot:.5f}")
    print(f"error_0c_pct = {error_pct(cold):.4f}")
    print(f"error_70c_pct = {error_pct(hot):.4f}")
    print(f"error_temp_pct = {max(abs(error_pct(cold)), abs(error_pct(hot))):.4f}")
    print(f"drift_pct = {(cold - hot) / trimmed * 100:.4f}")
    print(f"simulations = {core.runs}")


# ----------------------------------------------------------------------------
# Trimmed code in the whole macro against the search
# ----------------------------------------------------------------------------

MACRO_CODE = 9
MACRO_LIMIT_PCT = 2.0


def figures_in(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path} ({error.strerror})") from None
    return {match.group(1): float(match.group(2))
            for match in map(FIGURE.match, text.splitlines()) if match}


def compare(spec):
    """Gain of convert at MACRO_CODE at tt against the search's figure for that code."""
    search = figures_in(Path(spec) / "trim" / "tt" / "command.log")
    name = f"gain_code{MACRO_CODE}_khz_per_na"
    if name not in search:
        raise ModelError(f"the search at tt did not simulate code {MACRO_CODE}")
    runs = sorted((Path(spec) / "convert").glob(f"tt_code_{MACRO_CODE}*_isense_3e-09"))
    if len(runs) != 1:
        raise ModelError(f"{len(runs)} convert runs at tt, code {MACRO_CODE} and 3 nA, 1 expected")
    macro = figures_in(runs[0] / "post.log")
    if "gain_khz_per_na" not in macro:
        raise ModelError(f"convert at code {MACRO_CODE} printed no gain")
    error = (macro["gain_khz_per_na"] - search[name]) / search[name] * 100
    print(f"code {MACRO_CODE} at tt: macro {macro['gain_khz_per_na']:.5f}, "
          f"core alone {search[name]:.5f} kHz/nA, {error:+.3f}% (limit {MACRO_LIMIT_PCT:g}%)")
    return abs(error) <= MACRO_LIMIT_PCT


def main(arguments):
    try:
        if arguments[1:] == ["bench"]:
            bench()
            return 0
        if len(arguments) == 3 and arguments[1] == "compare":
            return 0 if compare(arguments[2]) else 1
    except (ModelError, KeyError) as failure:
        print(f"trim: {failure}", file=sys.stderr)
        return 1
    print("usage: python3 -m piatik.trim bench | compare SPEC", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
