# ----------------------------------------------------------------------------
# test_packets.py   Packets against conversion events
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import numpy
import pytest

from piatik.envelope import Packet, amplitude, decode, levels
from piatik.packets import carrier_drops, packets_ok
import synthetic

CASES = json.loads((Path(__file__).parent / "cases" / "packets_ok.json").read_text())
MICRO = 1e-6


def run(case):
    """Record of one case, decoded over tx on and checked for drops over tx off."""
    period = CASES["period_us"] * MICRO
    delay = CASES["ring_delay_us"]
    sent = [(CASES["first_event_us"] + delay, CASES["address"])]
    sent += [(at + delay, address) for at, address in zip(case["sent_us"], case["addresses"])]

    times = synthetic.sample_times(CASES["length_us"] * MICRO)
    closed = synthetic.keyed(times, [(at * MICRO, synthetic.word(address)) for at, address in sent],
                             period)
    if "stuck_us" in case:
        first, last = case["stuck_us"]
        closed |= (times >= first * MICRO) & (times < last * MICRO)
    level = synthetic.envelope(times, closed, 10.3e-3, 1.6e-3)
    centres, values = amplitude(times, synthetic.carrier(times, level, offset=0.2))

    on_events = [at * MICRO for at in CASES["on_events_us"]]
    off_events = [at * MICRO for at in CASES["off_events_us"]]
    transmitting = centres < off_events[0]
    packets = decode(centres[transmitting], values[transmitting])
    idle, modulated = levels(values[transmitting])
    drops = carrier_drops(centres, values, (idle + modulated) / 2)
    return packets_ok(on_events, off_events, packets, drops, CASES["address"],
                      CASES["window_us"] * MICRO)


@pytest.mark.parametrize("case", CASES["cases"], ids=lambda case: case["name"])
def test_packets_ok(case):
    assert run(case) == case["expected"]


def test_carrier_drops():
    times = numpy.linspace(0, 10e-6, 101)
    values = numpy.full(times.size, 10e-3)
    values[(times > 2.05e-6) & (times < 3.05e-6)] = 2e-3
    values[-5:] = 2e-3
    drops = carrier_drops(times, values, 6e-3)
    assert len(drops) == 2
    assert drops[0] == pytest.approx((2.05e-6, 3.05e-6), abs=0.01e-6)
    assert drops[1] == pytest.approx((9.55e-6, 10e-6), abs=0.01e-6)
    assert carrier_drops(times, numpy.full(times.size, 10e-3), 6e-3) == []


def test_packets_ok_by_hand():
    word = (1, 1, 0, 1)
    packets = [Packet(start * MICRO, word, 5) for start in (36.5, 66.5, 96.5, 126.5)]
    on_events = [at * MICRO for at in (35, 65, 95, 125)]
    off_events = [at * MICRO for at in (155, 185)]
    window = 10 * MICRO
    assert packets_ok(on_events, off_events, packets, [], 5, window) == 4
    assert packets_ok(on_events, off_events, packets, [], 3, window) == 0 * 4
    assert packets_ok(on_events, off_events, packets[1:], [], 5, window) == 0
    late = [(190 * MICRO, 191 * MICRO)]
    assert packets_ok(on_events, off_events, packets, late, 5, window) == 0
    earlier = [(150 * MICRO, 160 * MICRO)]
    assert packets_ok(on_events, off_events, packets, earlier, 5, window) == 0
    after_window = [(170 * MICRO, 171 * MICRO)]
    assert packets_ok(on_events, off_events, packets, after_window, 5, window) == 4
    with pytest.raises(ValueError, match="window must be positive"):
        packets_ok(on_events, off_events, packets, [], 5, 0)
