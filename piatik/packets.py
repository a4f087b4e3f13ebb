# ----------------------------------------------------------------------------
# packets.py   Packets against conversion events
# ----------------------------------------------------------------------------

import numpy

from piatik.frequency import checked_trace


def carrier_drops(times, amplitude, threshold):
    """(start, end) of every interval with the carrier amplitude below threshold.

    No decoding is done, so a transmitter that keys garbage or stays on
    still shows here.
    """
    times, amplitude = checked_trace(times, amplitude)
    low = amplitude < threshold
    index = numpy.nonzero(low[1:] != low[:-1])[0]
    fraction = (threshold - amplitude[index]) / (amplitude[index + 1] - amplitude[index])
    edges = list(times[index] + fraction * (times[index + 1] - times[index]))
    if low[0]:
        edges.insert(0, float(times[0]))
    if low[-1]:
        edges.append(float(times[-1]))
    return [(float(start), float(end)) for start, end in zip(edges[0::2], edges[1::2])]


def packets_ok(on_events, off_events, packets, drops, address, window):
    """Transmit-on events whose packet decodes to address, or 0 on any miss.

    A packet belongs to an event when it starts within window after it.
    The count is 0 when a transmit-on event has no packet, or when the
    carrier is low anywhere within window after a transmit-off event, a
    drop that began earlier included.
    """
    if not window > 0:
        raise ValueError("window must be positive")

    count = 0
    for event in on_events:
        found = sorted(packet for packet in packets if event <= packet[0] <= event + window)
        if not found:
            return 0
        if found[0][2] == address:
            count += 1

    for event in off_events:
        if any(start <= event + window and end >= event for start, end in drops):
            return 0
    return count
