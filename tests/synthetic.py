# ----------------------------------------------------------------------------
# synthetic.py   Synthetic carrier records for the tests
# ----------------------------------------------------------------------------

import math

import numpy

CARRIER_HZ = 2e6


def word(address, order="msb", bits=4):
    """Header 1 and the address bits in the order sent."""
    address_bits = [(address >> shift) & 1 for shift in range(bits - 2, -1, -1)]
    if order == "lsb":
        address_bits.reverse()
    return [1] + address_bits


def keyed(times, packets, period):
    """1 where the switch is closed, for packets given as (start, bits)."""
    closed = numpy.zeros(times.size, dtype=bool)
    for start, bits in packets:
        for index, bit in enumerate(bits):
            if bit:
                inside = (times >= start + index * period) & (times < start + (index + 1) * period)
                closed |= inside
    return closed


def sample_times(length, carrier_hz=CARRIER_HZ, per_cycle=24, seed=1):
    """Unevenly spaced sample times, as a simulator's steps are."""
    generator = numpy.random.default_rng(seed)
    step = 1.0 / (carrier_hz * per_cycle)
    steps = step * generator.uniform(0.6, 1.4, size=int(1.2 * length / step) + 10)
    times = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return times[times <= length]


def envelope(times, closed, idle, modulated, open_tau=110e-9, close_tau=10e-9):
    """Carrier amplitude that settles with first-order time constants."""
    target = numpy.where(closed, modulated, idle)
    level = numpy.empty(times.size)
    level[0] = target[0]
    for index in range(1, times.size):
        tau = close_tau if closed[index] else open_tau
        weight = math.exp(-(times[index] - times[index - 1]) / tau)
        level[index] = target[index] + (level[index - 1] - target[index]) * weight
    return level


def carrier(times, level, offset=0.0, carrier_hz=CARRIER_HZ, phase=0.4):
    """Node voltage: the carrier at the given amplitude on a DC offset."""
    return offset + level * numpy.sin(2 * math.pi * carrier_hz * times + phase)


def packet_record(packets, period, length, idle=10.3e-3, modulated=1.6e-3, offset=0.0,
                  seed=1):
    """Time and node voltage of a record holding packets (start, bits)."""
    times = sample_times(length, seed=seed)
    closed = keyed(times, packets, period)
    return times, carrier(times, envelope(times, closed, idle, modulated), offset)


def fm0_line(address, dummy=True):
    """Half-symbol line levels of an FM0 frame, written out from the code's rules."""
    symbols = [1, (address >> 2) & 1, (address >> 1) & 1, address & 1] + ([1] if dummy else [])
    level, line = 0, []
    for symbol in symbols:
        level = 1 - level
        line.append(level)
        if symbol == 0:
            level = 1 - level
        line.append(level)
    return line
