# ----------------------------------------------------------------------------
# post.py   Figures of the macro benches from their records
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from piatik import envelope, frequency, packets, wave

CONVERT_ADDRESS = 5
RELEASE_CONVERT = 60e-6
RELEASE_SHORT = 5e-6
MEASURED_PERIODS = 1
PACKET_WINDOW = 10e-6
PACKET_LENGTH = 7e-6
FM0_PACKET_WINDOW = 16e-6
FM0_PACKET_LENGTH = 15e-6
CARRIER_PERIOD = 0.5e-6
CARRIER_SETTLE = 1.5e-6
VREF = 0.6
TX_ON_EVENTS = 4
TX_OFF_EVENTS = 1
LINEARITY_CURRENTS = (1e-9, 2e-9, 3e-9, 4e-9, 5e-9)
SUPPLY_RUNS = ("1v62", "1v80", "1v98")
PACKET_ADDRESSES = (1, 2, 3, 4, 5)
PATH_BITS = (1, 1, 0, 1, 0, 1, 1, 0, 1, 0)
PATH_SAMPLE = 0.3e-6
FRAME_LEAD = 2.2e-6
FRAME_SAMPLE = 0.2e-6
FRAME_TAIL = 0.5e-6
RUN_LOG = "run.log"

# figure, line of ngspice's `rusage all`, and the type of its value
STATISTICS = (
    ("points", "Accepted timepoints", int),
    ("rejected", "Rejected timepoints", int),
    ("newton", "Transient iterations", int),
    ("cpu_s", "Total analysis time (seconds)", float),
)


class RecordError(RuntimeError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    return Path(folder)


def column(record, name):
    for key, values in record.items():
        if key.lower() in (name, f"v({name})"):
            return values
    raise RecordError(f"record has no column {name} (has {', '.join(record)})")


def events_after(record, start):
    time = column(record, "time")
    event = column(record, "event")
    edges = frequency.rising_edges(time, event, 0.5 * float(np.max(event)))
    return edges[edges > start]


def period_split(record, edges):
    """Reset width, ramp and comparator delay of each period between edges.

    The reset runs from an event's rise to its fall, the ramp from that fall
    to vint's rise through VREF, and the comparator delay from there to the
    next event's rise, so the three add up to the period.
    """
    time = column(record, "time")
    event = column(record, "event")
    level = 0.5 * float(np.max(event))

    # falls as rises of the inverted trace
    falls = frequency.rising_edges(time, -event, -level)
    trips = frequency.rising_edges(time, column(record, "vint"), VREF)

    reset, ramp, delay = [], [], []
    for rise, next_rise in zip(edges[:-1], edges[1:]):
        fall = falls[(falls > rise) & (falls < next_rise)]
        if fall.size != 1:
            raise RecordError(f"{fall.size} event falls between the rises at "
                              f"{rise * 1e6:.4f} and {next_rise * 1e6:.4f} us, 1 expected")
        trip = trips[(trips > fall[0]) & (trips < next_rise)]
        if trip.size != 1:
            raise RecordError(f"vint crossed {VREF:g} V {trip.size} times between "
                              f"{fall[0] * 1e6:.4f} and {next_rise * 1e6:.4f} us, 1 expected")
        reset.append(fall[0] - rise)
        ramp.append(trip[0] - fall[0])
        delay.append(next_rise - trip[0])
    return np.array(reset), np.array(ramp), np.array(delay)


def mean_period(record, start, count):
    edges = events_after(record, start)
    if len(edges) < count + 1:
        raise RecordError(f"{len(edges)} events after {start * 1e6:g} us, {count + 1} needed")
    return float(np.mean(np.diff(edges[: count + 1])))


def time_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise RecordError("averaging window holds fewer than two points")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def carrier(record, start):
    time = column(record, "time")
    piezo = column(record, "piezo")
    keep = time > start
    return envelope.amplitude(time[keep], piezo[keep])


def gated_carrier(record, start):
    """Carrier amplitude in the settled part of each span where the carrier runs.

    The bench marks where its carrier runs in column carrier. The first
    CARRIER_SETTLE of each span is left out, so that the piezo's own
    response to the switch-on has died away.
    """
    time = column(record, "time")
    piezo = column(record, "piezo")
    gate = column(record, "carrier") > 0.99
    keep = time > start
    time, piezo, gate = time[keep], piezo[keep], gate[keep]

    bounds = np.concatenate(([0], np.flatnonzero(gate[1:] != gate[:-1]) + 1, [time.size]))
    centres, amplitude = [], []
    for first, last in zip(bounds[:-1], bounds[1:]):
        if not gate[first]:
            continue
        begin = np.searchsorted(time, time[first] + CARRIER_SETTLE)
        if last - begin < 2 or time[last - 1] - time[begin] < 2 * CARRIER_PERIOD:
            continue
        span_centres, span_amplitude = envelope.amplitude(time[begin:last], piezo[begin:last])
        centres.append(span_centres)
        amplitude.append(span_amplitude)
    if not centres:
        raise RecordError(f"the carrier never ran for {CARRIER_SETTLE * 1e6:g} us after "
                          f"{start * 1e6:g} us")
    return np.concatenate(centres), np.concatenate(amplitude)


def record_code(record):
    """Code of a macro record, from its frame column where it has one."""
    try:
        frame = column(record, "frame")
    except RecordError:
        return "specification"
    rail = float(np.max(column(record, "event")))
    high = frame > 0.5 * rail
    if high.all():
        return "fm0"
    if not high.any():
        return "specification"
    raise RecordError("frame changes within the record")


def covered(times, spans):
    """Raise unless every span (start, end) lies within the amplitude samples."""
    gaps = np.diff(times) > 1.5 * CARRIER_PERIOD / 2
    for start, end in spans:
        first, last = np.searchsorted(times, (start, end))
        if first == 0 or last >= times.size or np.any(gaps[first - 1:last]):
            raise RecordError(f"the carrier was off within {start * 1e6:.4g} to {end * 1e6:.4g} us, "
                              f"where its envelope is read")


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def printed(folder, name):
    """A figure that the deck itself printed in its log."""
    match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", (folder / RUN_LOG).read_text(), re.MULTILINE)
    if not match:
        raise RecordError(f"the deck printed no {name}")
    return float(match.group(1))


def convert(folder):
    sensor = printed(folder, "current_na") * 1e-9
    record = wave.read_wrdata(folder / "convert.txt")
    time = column(record, "time")
    edges = events_after(record, RELEASE_CONVERT)
    needed = TX_ON_EVENTS + TX_OFF_EVENTS + 1
    if len(edges) < needed:
        raise RecordError(f"{len(edges)} events after release, {needed} needed")
    edges = edges[:needed]

    tx_en = column(record, "tx_en")
    tx_level = 0.5 * float(np.max(tx_en))
    tx_on = np.interp(edges, time, tx_en) > tx_level
    expected = np.array([True] * TX_ON_EVENTS + [False] * (TX_OFF_EVENTS + 1))
    if not np.array_equal(tx_on, expected):
        raise RecordError(f"tx_en at the events was {tx_on.astype(int).tolist()}")

    on_periods = np.diff(edges[: TX_ON_EVENTS + 1])
    off_periods = np.diff(edges[TX_ON_EVENTS:])
    period_on = float(np.mean(on_periods))
    period_off = float(np.mean(off_periods))

    # The first tx-on period runs short of the next three, so the steady
    # figure takes periods 2 to 4 only.
    period_on_steady = float(np.mean(on_periods[1:]))
    reset, ramp, delay = period_split(record, edges)

    source = column(record, "src")
    current = -column(record, "i(vsrc)")
    power = time_mean(time, source * current, edges[0], edges[TX_ON_EVENTS])

    code = record_code(record)
    window = FM0_PACKET_WINDOW if code == "fm0" else PACKET_WINDOW
    times, amplitude = gated_carrier(record, RELEASE_CONVERT)
    covered(times, [(edge, edge + window) for edge in edges[:-1]])
    try:
        idle, modulated = envelope.levels(amplitude)
        drops = packets.carrier_drops(times, amplitude, (idle + modulated) / 2)
        decoded = envelope.decode_code(times, amplitude, code)
    except envelope.DecodeError as error:
        print(f"note: {code} decode failed: {error}")
        drops, decoded = [], []
    ok = packets.packets_ok(edges[:TX_ON_EVENTS], edges[TX_ON_EVENTS:-1], decoded,
                            drops, CONVERT_ADDRESS, window) if decoded else 0

    # every event pulse from t = 0 against the comparator's trips after release
    pulses = events_after(record, -np.inf)
    trips = frequency.rising_edges(time, column(record, "vint"), VREF)
    conversions = np.count_nonzero(trips > RELEASE_CONVERT)

    print(f"period_on_us = {period_on * 1e6:.5f}")
    print(f"period_off_us = {period_off * 1e6:.5f}")
    print(f"gain_khz_per_na = {1.0 / period_on / sensor * 1e-12:.5f}")
    print(f"period_shift_pct = {abs(period_on - period_off) / period_off * 100:.5f}")
    print(f"period_on_steady_us = {period_on_steady * 1e6:.5f}")
    print(f"period_shift_steady_pct = "
          f"{abs(period_on_steady - period_off) / period_off * 100:.5f}")
    for name, part in (("reset", reset), ("ramp", ramp), ("delay", delay)):
        print(f"{name}_on_ns = {np.mean(part[:TX_ON_EVENTS]) * 1e9:.3f}")
        print(f"{name}_off_ns = {np.mean(part[TX_ON_EVENTS:]) * 1e9:.3f}")
    print(f"power_uw = {power * 1e6:.5f}")
    print(f"packets_ok = {ok}")
    print(f"event_pulses = {len(pulses)}")
    print(f"event_excess = {len(pulses) - conversions}")


def record_frequency(path):
    """Conversion frequency of one record, from the periods after release."""
    return 1.0 / mean_period(wave.read_wrdata(path), RELEASE_SHORT, MEASURED_PERIODS)


def linearity_frequencies(folder):
    return np.array([record_frequency(folder / f"linearity_{index}.txt")
                     for index in range(1, len(LINEARITY_CURRENTS) + 1)])


def supply_frequencies(folder):
    return np.array([record_frequency(folder / f"supply_{name}.txt") for name in SUPPLY_RUNS])


def line_fit(currents, frequencies):
    """Best-fit line, and each point's deviation from it in % of the fitted span."""
    slope, offset = np.polyfit(currents, frequencies, 1)
    fitted = slope * currents + offset
    return slope, offset, (frequencies - fitted) / (fitted[-1] - fitted[0]) * 100


def spread_pct(frequencies):
    """Largest less smallest frequency, in % of their mean."""
    return (frequencies.max() - frequencies.min()) / frequencies.mean() * 100


def linearity(folder):
    currents = np.array(LINEARITY_CURRENTS)
    frequencies = linearity_frequencies(folder)
    slope, _, deviation = line_fit(currents, frequencies)
    for current, value in zip(currents, frequencies):
        print(f"freq_{current * 1e9:.0f}na_khz = {value * 1e-3:.5f}")
    print(f"slope_khz_per_na = {slope * 1e-12:.5f}")
    print(f"deviation_pct_fs = {float(np.max(np.abs(deviation))):.5f}")


def supply(folder):
    frequencies = supply_frequencies(folder)
    for name, value in zip(SUPPLY_RUNS, frequencies):
        print(f"freq_{name}_khz = {value * 1e-3:.5f}")
    print(f"shift_pct = {spread_pct(frequencies):.5f}")


def trim_ends(folder):
    """Core alone at one trim code: linearity at the corner's source, then 3 nA
    at the source limits beside the corner's own 3 nA run."""
    frequencies = np.array([record_frequency(folder / f"ends_{index}.txt")
                            for index in range(1, len(LINEARITY_CURRENTS) + 3)])
    currents = np.array(LINEARITY_CURRENTS)
    slope, _, deviation = line_fit(currents, frequencies[:len(currents)])
    sources = frequencies[[len(currents), LINEARITY_CURRENTS.index(3e-9), len(currents) + 1]]
    print(f"gain_khz_per_na = {frequencies[LINEARITY_CURRENTS.index(3e-9)] / 3e-9 * 1e-12:.5f}")
    print(f"slope_khz_per_na = {slope * 1e-12:.5f}")
    print(f"deviation_pct_fs = {float(np.max(np.abs(deviation))):.5f}")
    print(f"shift_pct = {spread_pct(sources):.5f}")


def ripple(folder):
    quiet = record_frequency(folder / "ripple_off.txt")
    noisy = record_frequency(folder / "ripple_on.txt")
    print(f"freq_quiet_khz = {quiet * 1e-3:.5f}")
    print(f"freq_ripple_khz = {noisy * 1e-3:.5f}")
    print(f"shift_pct = {abs(noisy - quiet) / quiet * 100:.5f}")


def packets_bench(folder):
    record = wave.read_wrdata(folder / "packets.txt")
    code = record_code(record)
    length = FM0_PACKET_LENGTH if code == "fm0" else PACKET_LENGTH
    times, amplitude = gated_carrier(record, RELEASE_SHORT)
    edges = events_after(record, RELEASE_SHORT)[:len(PACKET_ADDRESSES)]
    covered(times, [(edge, edge + length) for edge in edges])
    try:
        idle, modulated = envelope.levels(amplitude)
        print(f"amp_idle_mv = {idle * 1e3:.4f}")
        print(f"amp_mod_mv = {modulated * 1e3:.4f}")
        print(f"depth_pct = {envelope.depth_pct(idle, modulated):.4f}")
        decoded = envelope.decode_code(times, amplitude, code)
    except envelope.DecodeError as error:
        print(f"note: {code} decode failed: {error}")
        decoded = []
    addresses = [packet.address for packet in decoded]
    print(f"note: addresses decoded {addresses}")
    correct = sum(1 for got, want in zip(addresses, PACKET_ADDRESSES) if got == want)
    if addresses != list(PACKET_ADDRESSES):
        correct = 0
    print(f"decoded = {correct}")


def packet_path(folder):
    record = wave.read_wrdata(folder / "packet_path.txt")
    time = column(record, "time")
    clock = column(record, "clk")
    data = column(record, "data")
    level = 0.5 * float(np.max(clock))
    edges = frequency.rising_edges(time, clock, level)
    bits = [int(np.interp(edge + PATH_SAMPLE, time, data) > level) for edge in edges]
    right = sum(got == want for got, want in zip(bits, PATH_BITS))
    if len(bits) != len(PATH_BITS):
        right = 0
    print(f"note: bits after each clock rise {bits}")
    print(f"clock_edges = {len(edges)}")
    print(f"bits_ok = {right}")


def frames(folder):
    """Packets of the frames bench, each decoded from its own carrier window.

    Each packet's address and code are read from the pins at its start. A
    window runs from its carrier's lead ahead of the start to the next
    carrier's lead, so that no other packet's changes enter it.
    """
    record = wave.read_wrdata(folder / "frames.txt")
    time = column(record, "time")
    start = column(record, "start")
    ring_en = column(record, "ring_en")
    level = 0.5 * float(np.max(start))
    starts = frequency.rising_edges(time, start, level)
    stops = frequency.rising_edges(time, -ring_en, -level)
    if starts.size == 0:
        raise RecordError("no packet start in the record")

    def pin(name):
        return (np.interp(starts + FRAME_SAMPLE, time, column(record, name)) > level).astype(int)

    addresses = 4 * pin("addr2") + 2 * pin("addr1") + pin("addr0")
    codes = ["fm0" if high else "specification" for high in pin("frame")]
    if len(set(codes)) != 1:
        raise RecordError(f"the codes change within the record: {codes}")
    if list(addresses) != list(range(addresses[0], addresses[0] + addresses.size)):
        raise RecordError(f"addresses {addresses.tolist()} at the starts do not follow in turn")
    code = codes[0]

    times, amplitude = gated_carrier(record, 0.0)
    bounds = list(starts - FRAME_LEAD) + [time[-1]]
    decoded = 0
    for index, address in enumerate(addresses):
        low, high = bounds[index], bounds[index + 1]
        stop = stops[(stops > starts[index]) & (stops < high)]
        if stop.size != 1:
            raise RecordError(f"packet {index + 1}: ring_en fell {stop.size} times after its "
                              f"start, 1 expected")
        covered(times, [(starts[index], stop[0] + FRAME_TAIL)])
        inside = (times >= low) & (times < high)
        try:
            packets = envelope.decode_code(times[inside], amplitude[inside], code)
        except envelope.DecodeError as error:
            print(f"note: address {address} not decoded: {error}")
            continue
        read = [packet.address for packet in packets]
        if read == [address]:
            decoded += 1
        else:
            print(f"note: address {address} read as {read}")
    print(f"note: {code} packets of addresses {addresses.tolist()}")
    print(f"packets = {addresses.size}")
    print(f"{'fm0' if code == 'fm0' else 'specification'}_decoded = {decoded}")


# ----------------------------------------------------------------------------
# Simulator statistics
# ----------------------------------------------------------------------------

def statistics(text):
    """Accepted and rejected points, Newton iterations and CPU seconds of a run.

    ngspice sums its counts over every analysis of the circuit, so the last
    `rusage all` of a deck holds the whole run. A deck with several
    transient runs prints it once, at its end.
    """
    figures = {}
    for name, label, kind in STATISTICS:
        pattern = re.compile(rf"^\s*{re.escape(label)}\s*=\s*(\S+)\s*$", re.MULTILINE)
        found = pattern.findall(text)
        if not found:
            raise RecordError(f"the run log has no line '{label} = ...'; the deck must end with `rusage all`")
        try:
            value = kind(found[-1])
        except ValueError:
            raise RecordError(f"cannot read '{label} = {found[-1]}'") from None
        if not math.isfinite(value) or value < 0:
            raise RecordError(f"'{label} = {found[-1]}' is not a count or a time")
        figures[name] = value
    if figures["points"] == 0 or figures["cpu_s"] == 0:
        raise RecordError("the run log reports no transient points or no analysis time")
    return figures


def print_statistics(folder):
    try:
        text = (folder / RUN_LOG).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {RUN_LOG} ({error.strerror})") from None
    figures = statistics(text)
    for name, _, kind in STATISTICS:
        value = figures[name]
        print(f"{name} = {value}" if kind is int else f"{name} = {value:.2f}")


BENCHES = {
    "convert": convert,
    "linearity": linearity,
    "supply": supply,
    "ripple": ripple,
    "trim_ends": trim_ends,
    "packets": packets_bench,
    "packet_path": packet_path,
    "frames": frames,
    "power": None,
    "cost": None,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m piatik.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        folder = run_folder()
        if BENCHES[arguments[0]]:
            BENCHES[arguments[0]](folder)
        print_statistics(folder)
    except (RecordError, ValueError, OSError) as error:
        print(f"error: {arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
