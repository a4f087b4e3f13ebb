# ----------------------------------------------------------------------------
# plots.py   Datasheet plots from a sign-off run's records
# ----------------------------------------------------------------------------

# The PNGs under doc/ are drawn by `make plots` from the records of the last
# full run of signoff/piatik.toml, in build/signoff/piatik/spec.

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from piatik import envelope, post, wave

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red"}
SUPPLIES = (1.62, 1.80, 1.98)
PACKET_RUN = "tt_isense_1e-09"
PACKET_ADDRESS = 5
PACKET_BEFORE = 2e-6
PACKET_AFTER = 7e-6
FRAMES_RUN = "tt_first_0_frame_1_packets_8"
FM0_BEFORE = 2e-6
FM0_AFTER = 15e-6
BIT_PERIOD_RANGE = (0.7e-6, 1.45e-6)
BIT_TOLERANCE = 0.25
STARTUP_SHOWN = 50e-6
SIZE_INCHES = (6, 4)
DPI = 100


def required(spec, packets, frames):
    """Every record the plots read, so that a missing one stops the run before any PNG is written."""
    paths = [spec / "packets" / packets / "packets.txt", spec / "frames" / frames / "frames.txt"]
    for corner in CORNERS:
        paths += [spec / "linearity" / corner / f"linearity_{index}.txt"
                  for index in range(1, len(post.LINEARITY_CURRENTS) + 1)]
        paths += [spec / "supply" / corner / f"supply_{name}.txt" for name in post.SUPPLY_RUNS]
        paths.append(spec / "startup" / corner / "startup.txt")
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise post.RecordError("missing records:\n  " + "\n  ".join(missing))


def record(path):
    if not path.is_file():
        raise post.RecordError(f"missing record {path}")
    return wave.read_wrdata(path)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

def frequency_current(spec, out):
    currents = np.array(post.LINEARITY_CURRENTS)
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for corner in CORNERS:
        values = post.linearity_frequencies(spec / "linearity" / corner)
        slope, offset, _ = post.line_fit(currents, values)
        span = np.linspace(0, currents[-1] * 1.05, 2)
        axes.plot(span * 1e9, (slope * span + offset) * 1e-3, color=COLOURS[corner], linewidth=0.8)
        axes.plot(currents * 1e9, values * 1e-3, "o", color=COLOURS[corner],
                  label=f"{corner}, {slope * 1e-12:.3f} kHz/nA")

    axes.set_title("Conversion frequency against sensor current, best-fit lines")
    axes.set_xlabel("Sensor current (nA)")
    axes.set_ylabel("Frequency (kHz)")
    axes.set_xlim(0, None)
    axes.set_ylim(0, None)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left")
    save(figure, out / "frequency_current.png")


def frequency_supply(spec, out):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for corner in CORNERS:
        values = post.supply_frequencies(spec / "supply" / corner)
        axes.plot(SUPPLIES, values * 1e-3, "o-", color=COLOURS[corner],
                  label=f"{corner}, {post.spread_pct(values):.2f}% across the range")

    axes.set_title("Conversion frequency at 3 nA against source voltage")
    axes.set_xlabel("Source voltage (V)")
    axes.set_ylabel("Frequency (kHz)")
    axes.set_xticks(SUPPLIES)
    axes.grid(alpha=0.3)
    axes.legend(loc="best")
    save(figure, out / "frequency_supply.png")


# ----------------------------------------------------------------------------
# Packet
# ----------------------------------------------------------------------------

def bit_period(times, amplitude, start, threshold):
    """Bit period fitted to the envelope transitions of one packet."""
    inside = (times >= start - 0.5e-6) & (times <= start + 4 * BIT_PERIOD_RANGE[1])
    low = amplitude[inside] < threshold
    local = times[inside]
    edges = local[1:][low[1:] != low[:-1]]
    fit = envelope.fit_period([edges[1:] - edges[0]], *BIT_PERIOD_RANGE, BIT_TOLERANCE, single=True)
    if fit is None:
        raise post.RecordError(f"no bit period fits the packet at {start * 1e6:.4g} us")
    return fit[0]


def addressed(packets, run, code=""):
    """The first decoded packet of PACKET_ADDRESS."""
    chosen = [packet for packet in packets if packet.address == PACKET_ADDRESS]
    if not chosen:
        raise post.RecordError(f"no {code}packet with address {PACKET_ADDRESS} in {run}, "
                               f"decoded {[packet.address for packet in packets]}")
    return chosen[0]


def carrier_axes(data, times, amplitude, origin, before, after):
    """Axes with the raw piezo node and the carrier amplitude around origin,
    the node's time and mask, and its peak in mV."""
    time = post.column(data, "time")
    piezo = post.column(data, "piezo")
    first, last = origin - before, origin + after
    raw = (time >= first) & (time <= last)
    near = (times >= first) & (times <= last)

    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.plot((time[raw] - origin) * 1e6, piezo[raw] * 1e3, color="0.7", linewidth=0.5,
              label="piezo node")
    axes.plot((times[near] - origin) * 1e6, amplitude[near] * 1e3, color="black", linewidth=1.5,
              label="carrier amplitude")
    return figure, axes, time, raw, float(np.max(np.abs(piezo[raw]))) * 1e3


def packet_envelope(spec, out, run):
    data = record(spec / "packets" / run / "packets.txt")
    times, amplitude = post.gated_carrier(data, post.RELEASE_SHORT)
    idle, modulated = envelope.levels(amplitude)
    packet = addressed(envelope.decode(times, amplitude), run)
    period = bit_period(times, amplitude, packet.start, (idle + modulated) / 2)
    figure, axes, _, _, peak = carrier_axes(data, times, amplitude, packet.start,
                                            PACKET_BEFORE, PACKET_AFTER)
    names = ["header"] + [f"A{bit}" for bit in range(len(packet.bits) - 2, -1, -1)]
    for index, (name, bit) in enumerate(zip(names, packet.bits)):
        axes.axvline(index * period * 1e6, color="tab:blue", linewidth=0.6, linestyle=":")
        axes.text((index + 0.5) * period * 1e6, 1.55 * peak, f"{name}\n{bit}", ha="center", va="top")
    axes.axvline(len(packet.bits) * period * 1e6, color="tab:blue", linewidth=0.6, linestyle=":")

    axes.set_title(f"Piezo carrier through one packet, address {packet.address} "
                   f"({''.join(str(bit) for bit in packet.bits)})")
    axes.set_xlabel("Time from the header's start (us)")
    axes.set_ylabel("Piezo node (mV)")
    axes.set_ylim(-1.6 * peak, 1.6 * peak)
    axes.legend(loc="lower center", ncol=2, fontsize="small")
    save(figure, out / "packet_envelope.png")


# ----------------------------------------------------------------------------
# FM0 packet of the frames bench
# ----------------------------------------------------------------------------

def fm0_packet(spec, out, run):
    data = record(spec / "frames" / run / "frames.txt")
    times, amplitude = post.gated_carrier(data, 0.0)
    packet = addressed(envelope.decode_fm0(times, amplitude), run, "FM0 ")
    figure, axes, time, raw, peak = carrier_axes(data, times, amplitude, packet.start,
                                                 FM0_BEFORE, FM0_AFTER)

    # the data line, drawn as a logic trace under the carrier
    line = post.column(data, "data")
    level = 0.5 * float(np.max(line))
    axes.plot((time[raw] - packet.start) * 1e6, (line[raw] > level) * 1.3 * peak - 1.45 * peak,
              color="tab:blue", linewidth=1.0, label="data (high closes the switch)")
    names = ["header"] + [f"A{bit}" for bit in range(2, -1, -1)] + ["dummy"]
    axes.set_title(f"FM0 packet of address {packet.address} "
                   f"({' '.join(names)}: 1 {' '.join(str(bit) for bit in packet.bits[1:4])} 1)")
    axes.set_xlabel("Time from the packet's first change (us)")
    axes.set_ylabel("Piezo node (mV)")
    axes.set_ylim(-1.6 * peak, 1.6 * peak)
    axes.legend(loc="upper right", ncol=1, fontsize="small")
    save(figure, out / "fm0_packet.png")


# ----------------------------------------------------------------------------
# Bias start-up
# ----------------------------------------------------------------------------

def bias_startup(spec, out):
    figure, (rail, reference) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES)
    for corner in CORNERS:
        data = record(spec / "startup" / corner / "startup.txt")
        time = post.column(data, "time") * 1e6
        rail.plot(time, post.column(data, "vdd"), color=COLOURS[corner], label=corner)
        reference.plot(time, post.column(data, "i(vcopy)") * 1e9, color=COLOURS[corner], label=corner)

    rail.set_title("Bias start-up after a source step from zero")
    rail.set_ylabel("vdd (V)")
    reference.set_ylabel("Iref copy (nA)")
    reference.set_xlabel("Time (us)")
    reference.set_xlim(0, STARTUP_SHOWN * 1e6)
    for axes in (rail, reference):
        axes.grid(alpha=0.3)
    rail.legend(loc="lower right")
    save(figure, out / "bias_startup.png")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a run's records.")
    parser.add_argument("spec", type=Path, help="spec folder of a run, build/signoff/piatik/spec")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--packets", default=PACKET_RUN, help="run folder of the packets bench")
    parser.add_argument("--frames", default=FRAMES_RUN, help="run folder of the frames bench")
    options = parser.parse_args(arguments)

    print(f"reading records in {options.spec.resolve()}")
    try:
        required(options.spec, options.packets, options.frames)
        options.out.mkdir(parents=True, exist_ok=True)
        frequency_current(options.spec, options.out)
        frequency_supply(options.spec, options.out)
        packet_envelope(options.spec, options.out, options.packets)
        fm0_packet(options.spec, options.out, options.frames)
        bias_startup(options.spec, options.out)
    except (post.RecordError, envelope.DecodeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
