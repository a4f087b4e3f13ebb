# ----------------------------------------------------------------------------
# envelope.py   Carrier envelope, modulation depth and packet decoder
# ----------------------------------------------------------------------------

import math
from typing import NamedTuple

import numpy

from piatik.frequency import checked_trace


MINIMUM_SAMPLES = 6


class DecodeError(ValueError):
    """A record that does not read as on-off-keyed packets."""


class Packet(NamedTuple):
    start: float
    bits: tuple
    address: int


# ----------------------------------------------------------------------------
# Envelope
# ----------------------------------------------------------------------------

def amplitude(t, v, carrier_hz=2e6):
    """Carrier amplitude every half cycle, as (window centres, amplitudes).

    Each window spans one carrier period and is fitted by least squares
    with a cosine, a sine, a constant and a slope, so that a DC offset or
    a slow drift of the node does not enter the amplitude.
    """
    t, v = checked_trace(t, v, minimum=MINIMUM_SAMPLES)
    if not carrier_hz > 0:
        raise ValueError("carrier frequency must be positive")
    period = 1.0 / carrier_hz
    half = period / 2
    count = int(math.floor((t[-1] - t[0] - period) / half + 1e-9)) + 1
    if count < 1:
        raise ValueError(f"record of {t[-1] - t[0]:.3g} s is shorter than one carrier period")

    starts = t[0] + half * numpy.arange(count)
    first = numpy.searchsorted(t, starts, side="left")
    last = numpy.searchsorted(t, starts + period, side="left")
    if numpy.any(last - first < MINIMUM_SAMPLES):
        where = starts[numpy.argmax(last - first < MINIMUM_SAMPLES)]
        raise ValueError(f"fewer than {MINIMUM_SAMPLES} samples in the carrier period at "
                         f"t = {where:.6g} s, sample the node more finely")

    # The simulator's steps crowd at every logic edge, so each sample is
    # weighted by the time it stands for, as in a trapezoidal integral.
    centres = starts + half
    spacing = numpy.empty(t.size)
    spacing[1:-1] = (t[2:] - t[:-2]) / 2
    spacing[0], spacing[-1] = t[1] - t[0], t[-1] - t[-2]
    values = numpy.empty(count)
    for window in range(count):
        inside = slice(first[window], last[window])
        local = t[inside] - centres[window]
        phase = 2 * math.pi * carrier_hz * local
        weight = numpy.sqrt(spacing[inside])[:, None]
        basis = numpy.column_stack((numpy.cos(phase), numpy.sin(phase),
                                    numpy.ones(local.size), local / period))
        fit = numpy.linalg.lstsq(basis * weight, v[inside] * weight[:, 0], rcond=None)[0]
        values[window] = math.hypot(fit[0], fit[1])
    return centres, values


def levels(amplitude, min_depth_pct=1.0):
    """Idle (high) and modulated (low) carrier levels of a record.

    The two levels are the medians of a two-way split of the amplitudes.
    Samples next to a change of level are left out where enough remain,
    because a window that straddles a transition reads in between.
    """
    values = numpy.asarray(amplitude, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("at least 2 amplitude samples needed")
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError("amplitude is not finite (NaN or infinity)")

    threshold = (values.min() + values.max()) / 2
    for _ in range(100):
        low = values < threshold
        if low.all() or not low.any():
            break
        updated = (numpy.median(values[low]) + numpy.median(values[~low])) / 2
        if updated == threshold:
            break
        threshold = updated

    low = values < threshold
    if low.all() or not low.any():
        raise DecodeError("no modulation: the carrier amplitude holds one level")

    steady = numpy.ones(values.size, dtype=bool)
    changed = low[1:] != low[:-1]
    steady[1:] &= ~changed
    steady[:-1] &= ~changed

    def level(members):
        inner = members & steady
        return float(numpy.median(values[inner if inner.any() else members]))

    idle = level(~low)
    modulated = level(low)
    depth = depth_pct(idle, modulated)
    if depth < min_depth_pct:
        raise DecodeError(f"no modulation: depth {depth:.3g}% is below {min_depth_pct:g}%")
    return idle, modulated


def depth_pct(idle, modulated):
    """Modulation depth, 100 (idle - modulated) / (idle + modulated)."""
    total = idle + modulated
    if not (math.isfinite(total) and total > 0):
        raise ValueError(f"levels {idle!r} and {modulated!r} give no depth")
    return 100.0 * (idle - modulated) / total


# ----------------------------------------------------------------------------
# Decoder
# ----------------------------------------------------------------------------

def transitions(times, amplitude):
    """Times at which the amplitude crosses the mid level between idle and
    modulated, and that level."""
    idle, modulated = levels(amplitude)
    threshold = (idle + modulated) / 2
    low = amplitude < threshold
    if low[0]:
        raise DecodeError(f"record begins with the carrier lowered (t = {times[0]:.6g} s)")
    if low[-1]:
        raise DecodeError(f"record ends with the carrier lowered (t = {times[-1]:.6g} s)")
    index = numpy.nonzero(low[1:] != low[:-1])[0]
    fraction = (threshold - amplitude[index]) / (amplitude[index + 1] - amplitude[index])
    return times[index] + fraction * (times[index + 1] - times[index]), threshold


def decode(times, amplitude, order="msb", bits=4, period_range=(0.7e-6, 1.45e-6),
           gap=None, tolerance=0.25):
    """Packets of a record as Packet(start, bits, address).

    A 1 lowers the carrier. Every packet starts with the header 1 and the
    line returns to idle after its last bit. All transitions of the record
    are fitted to whole multiples of one bit period, and each bit is then
    sampled at its centre. With order "msb" the address bits follow the
    header as A2 A1 A0, with "lsb" as A0 A1 A2. Transitions closer than gap
    belong to one packet, by default twice the longest frame.
    """
    times, amplitude = checked_trace(times, amplitude, minimum=3)
    if order not in ("msb", "lsb"):
        raise ValueError(f"order must be 'msb' or 'lsb', not {order!r}")
    if bits < 2:
        raise ValueError("a packet holds a header and at least one address bit")
    shortest, longest = (float(limit) for limit in period_range)
    if not 0 < shortest < longest:
        raise ValueError(f"period range {period_range!r} is not increasing and positive")
    if gap is None:
        gap = 2 * bits * longest

    edges, threshold = transitions(times, amplitude)

    # packets are far apart
    split = numpy.nonzero(numpy.diff(edges) > gap)[0] + 1
    groups = numpy.split(edges, split)
    for group in groups:
        if group.size % 2:
            raise DecodeError(f"carrier lowered for more than {gap * 1e6:.3g} us "
                              f"from t = {group[0]:.6g} s, longer than a packet")
    offsets = [group[1:] - group[0] for group in groups]

    fit = fit_period(offsets, shortest, longest, tolerance, single=True)
    if fit is None:
        raise DecodeError(period_failure(offsets, shortest, longest, tolerance))
    period, multiples = fit

    packets = []
    for group, multiple in zip(groups, multiples):
        if multiple[-1] > bits:
            raise DecodeError(f"packet at t = {group[0]:.6g} s spans {multiple[-1]} bits, "
                              f"longer than the {bits}-bit frame")
        centres = group[0] + (numpy.arange(bits) + 0.5) * period
        sampled = numpy.interp(centres, times, amplitude) < threshold
        word = tuple(int(bit) for bit in sampled)
        if word[0] != 1:
            raise DecodeError(f"packet at t = {group[0]:.6g} s has no header bit")
        address_bits = word[1:] if order == "msb" else word[:0:-1]
        address = 0
        for bit in address_bits:
            address = 2 * address + bit
        packets.append(Packet(float(group[0]), word, address))
    return packets


def refine(values, period):
    """Least-squares period of values as whole multiples of it, from a first
    guess, and those multiples."""
    for _ in range(10):
        multiples = numpy.maximum(numpy.rint(values / period), 1)
        refined = float(numpy.dot(multiples, values) / numpy.dot(multiples, multiples))
        if refined == period:
            break
        period = refined
    return period, multiples


def fit_period(offsets, shortest, longest, tolerance, single):
    """Least-squares bit period of all transitions, or None if none fits.

    offsets holds, for each packet, its transition times after its first
    one. A period is accepted when every transition lies within tolerance
    periods of a whole multiple, successive transitions are at least one
    period apart, and, with single set, some interval is exactly one bit.
    """
    values = numpy.concatenate(offsets)
    candidates = set()
    for value in values:
        low = max(1, math.ceil(value / (longest * (1 + tolerance))))
        high = math.floor(value / (shortest * (1 - tolerance)))
        for multiple in range(low, high + 1):
            candidates.add(round(value / multiple, 15))

    best = None
    for candidate in sorted(candidates):
        period, multiples = refine(values, candidate)
        if not shortest <= period <= longest:
            continue
        residual = numpy.abs(values - multiples * period) / period
        if residual.max() > tolerance:
            continue

        per_packet = numpy.split(multiples.astype(int), numpy.cumsum([len(o) for o in offsets])[:-1])
        intervals = numpy.concatenate([numpy.diff(numpy.concatenate(([0], m))) for m in per_packet])
        if numpy.any(intervals < 1):
            continue
        if single and not numpy.any(intervals == 1):
            continue
        score = float(numpy.sqrt(numpy.mean(residual ** 2)))
        if best is None or score < best[0]:
            best = (score, period, [list(m) for m in per_packet])

    if best is None:
        return None
    return best[1], best[2]


def period_failure(offsets, shortest, longest, tolerance):
    """Why no bit period in range fits, in words."""
    span = f"{shortest * 1e6:.3g} to {longest * 1e6:.3g} us"
    outside = fit_period(offsets, shortest / 4, longest * 4, tolerance, single=True)
    multiple = fit_period(offsets, shortest, longest, tolerance, single=False)

    if multiple is not None:
        message = (f"no single-bit interval in the record: the transitions fit "
                   f"T = {multiple[0] * 1e6:.3g} us only as multiples of 2 or more")
        if outside is not None:
            message += (f", and as single bits give T = {outside[0] * 1e6:.3g} us, "
                        f"outside the range {span}")
        return message
    if outside is not None:
        return f"bit period {outside[0] * 1e6:.3g} us is outside the range {span}"
    return f"transitions are not whole multiples of one bit period in {span}"


# ----------------------------------------------------------------------------
# FM0 reader
# ----------------------------------------------------------------------------

FM0_HALF_RANGE = (0.72e-6, 1.40e-6)
FM0_SYMBOLS = ("header", "A2", "A1", "A0", "dummy")


def fm0_levels(address):
    """Line level of each half symbol of an FM0 frame, from idle back to idle.

    The header 1, A2, A1, A0 and the closing dummy 1 take two half symbols
    each. The line changes at every symbol boundary and in the middle of a
    0, and returns to idle (low) after the dummy.
    """
    if not 0 <= address <= 7:
        raise ValueError(f"address {address} is not 0 to 7")
    symbols = (1, (address >> 2) & 1, (address >> 1) & 1, address & 1, 1)
    level, levels = 0, []
    for symbol in symbols:
        level ^= 1
        levels.append(level)
        level ^= 1 - symbol
        levels.append(level)
    return tuple(levels)


def decode_fm0(times, amplitude, half_range=FM0_HALF_RANGE, gap=None, tolerance=0.25):
    """FM0 packets of a record as Packet(start, bits, address).

    A high line lowers the carrier. Each packet's half-symbol period is
    fitted to its own transitions within half_range, whose ends lie less
    than 2 to 1 apart, so that a frame of whole symbols cannot be read at
    twice its period. The line is then sampled at the centre of each half
    symbol and checked against the code: a change at every symbol boundary,
    the header 1, the dummy 1 and idle after it. Transitions closer than gap
    belong to one packet, by default twice the longest symbol.
    """
    times, amplitude = checked_trace(times, amplitude, minimum=3)
    shortest, longest = (float(limit) for limit in half_range)
    if not 0 < shortest < longest < 2 * shortest:
        raise ValueError(f"half-symbol range {half_range!r} is not increasing, positive "
                         f"and under 2 to 1")
    if gap is None:
        gap = 4 * longest * (1 + tolerance)

    # transitions at the mid level, grouped into packets
    edges, threshold = transitions(times, amplitude)
    groups = numpy.split(edges, numpy.nonzero(numpy.diff(edges) > gap)[0] + 1)

    packets = []
    for group in groups:
        offsets = group[1:] - group[0]
        fit = fit_half_symbol(offsets, shortest, longest, tolerance)
        if fit is None:
            raise DecodeError(f"packet at t = {group[0]:.6g} s: transitions are not whole "
                              f"multiples of one half-symbol period in {shortest * 1e6:.3g} "
                              f"to {longest * 1e6:.3g} us")
        period, multiples = fit
        if multiples[-1] > 2 * len(FM0_SYMBOLS):
            raise DecodeError(f"packet at t = {group[0]:.6g} s spans {multiples[-1]} half "
                              f"symbols, longer than the {2 * len(FM0_SYMBOLS)} of a frame")

        centres = group[0] + (numpy.arange(2 * len(FM0_SYMBOLS)) + 0.5) * period
        line = tuple(int(level) for level in numpy.interp(centres, times, amplitude) < threshold)
        symbols = fm0_symbols(line, group[0], multiples[-1])
        address = 4 * symbols[1] + 2 * symbols[2] + symbols[3]
        packets.append(Packet(float(group[0]), tuple(symbols[:4]), address))
    return packets


def fit_half_symbol(offsets, shortest, longest, tolerance):
    """Half-symbol period of one packet's transitions, with their multiples.

    offsets are the transition times after the packet's first one. FM0
    allows intervals of one and two half symbols only, and that reading is
    taken whenever one fits. Otherwise any whole multiples are accepted, so
    that the level check can name the boundary change that is missing.
    """
    if offsets.size == 0:
        return None
    for widest in (2, 2 * len(FM0_SYMBOLS)):
        best = None
        for value in offsets:
            for multiple in range(1, 2 * len(FM0_SYMBOLS) + 1):
                period, multiples = refine(offsets, value / multiple)
                if not shortest <= period <= longest:
                    continue
                residual = numpy.abs(offsets - multiples * period) / period
                intervals = numpy.diff(numpy.concatenate(([0], multiples)))
                if residual.max() > tolerance or intervals.min() < 1 or intervals.max() > widest:
                    continue
                score = float(numpy.sqrt(numpy.mean(residual ** 2)))
                if best is None or score < best[0]:
                    best = (score, period, [int(m) for m in multiples])
        if best is not None:
            return best[1], best[2]
    return None


def fm0_symbols(line, start, span):
    """Symbols of sampled half-symbol levels, or DecodeError naming the fault."""
    where = f"packet at t = {start:.6g} s"
    previous = 0
    symbols = []
    for number, name in enumerate(FM0_SYMBOLS):
        first, second = line[2 * number], line[2 * number + 1]
        if first == previous:
            if name == "dummy":
                raise DecodeError(f"{where}: no dummy 1, the line does not change after A0")
            if not any(line[2 * number:]):
                raise DecodeError(f"{where}: short frame, the line returns to idle after "
                                  f"{span} half symbols, within {name}")
            raise DecodeError(f"{where}: no level change at the start of {name}")
        symbols.append(int(first == second))
        previous = second
    if symbols[0] != 1:
        raise DecodeError(f"{where}: the header is a 0")
    if symbols[-1] != 1:
        raise DecodeError(f"{where}: the dummy is a 0")
    return symbols


def decode_code(times, amplitude, code):
    """Packets of a record in code "fm0" or "specification"."""
    if code == "fm0":
        return decode_fm0(times, amplitude)
    if code == "specification":
        return decode(times, amplitude)
    raise ValueError(f"code must be 'fm0' or 'specification', not {code!r}")
