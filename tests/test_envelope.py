# ----------------------------------------------------------------------------
# test_envelope.py   Envelope, depth and packet decoder
# ----------------------------------------------------------------------------

import cmath
import json
import math
from pathlib import Path

import numpy
import pytest

from piatik.envelope import DecodeError, amplitude, decode, depth_pct, levels
import synthetic

CASES = json.loads((Path(__file__).parent / "cases" / "decoder.json").read_text())
LEVELS = CASES["levels"]
MULTI = CASES["multi_packet"]


def record(packets, period_us, length_us, **options):
    """Envelope of a synthetic record, packets given as (start in us, bits)."""
    settings = dict(idle=LEVELS["idle_v"], modulated=LEVELS["modulated_v"],
                    offset=LEVELS["offset_v"])
    settings.update(options)
    times, node = synthetic.packet_record(
        [(start * 1e-6, bits) for start, bits in packets], period_us * 1e-6, length_us * 1e-6,
        **settings)
    return amplitude(times, node)


# ----------------------------------------------------------------------------
# Envelope and depth
# ----------------------------------------------------------------------------

def test_amplitude_ignores_offset_and_drift():
    times = synthetic.sample_times(40e-6)
    node = 0.9 + 2e3 * times + 5e-3 * numpy.sin(2 * math.pi * 2e6 * times + 1.1)
    centres, values = amplitude(times, node)
    assert numpy.allclose(values, 5e-3, rtol=1e-3)
    assert numpy.allclose(numpy.diff(centres), 0.25e-6)


def test_amplitude_at_other_carrier():
    times = synthetic.sample_times(40e-6, carrier_hz=1e6)
    node = -0.3 + 2e-3 * numpy.cos(2 * math.pi * 1e6 * times)
    centres, values = amplitude(times, node, carrier_hz=1e6)
    assert numpy.allclose(values, 2e-3, rtol=1e-3)
    assert numpy.allclose(numpy.diff(centres), 0.5e-6)


def test_amplitude_refuses_coarse_sampling():
    times = numpy.arange(0, 20e-6, 0.2e-6)
    with pytest.raises(ValueError, match="fewer than 6 samples"):
        amplitude(times, numpy.sin(2 * math.pi * 2e6 * times))


def test_amplitude_refuses_short_record():
    times = numpy.linspace(0, 0.3e-6, 50)
    with pytest.raises(ValueError, match="shorter than one carrier period"):
        amplitude(times, numpy.sin(2 * math.pi * 2e6 * times))


def test_amplitude_refuses_nan():
    times = synthetic.sample_times(10e-6)
    node = numpy.sin(2 * math.pi * 2e6 * times)
    node[100] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        amplitude(times, node)


def piezo_node(times, closed, current=10e-6, carrier_hz=2e6):
    """Piezo node driven by the incident current, integrated in time.

    The piezo is Cp 62.75 pF parallel Rp 3552 ohm, Rm 3552 ohm sits across
    it, and the switch adds 180 ohm while closed.
    """
    capacitance = 62.75e-12
    conductance_open = 1 / 3552 + 1 / 3552
    conductance_closed = conductance_open + 1 / 180
    node = numpy.zeros(times.size)
    for index in range(1, times.size):
        step = times[index] - times[index - 1]
        conductance = conductance_closed if closed[index] else conductance_open
        tau = capacitance / conductance
        middle = times[index] - step / 2
        drive = current * math.sin(2 * math.pi * carrier_hz * middle) / conductance
        weight = math.exp(-step / tau)
        node[index] = drive + (node[index - 1] - drive) * weight
    return node


def test_depth_known_answer():
    omega = 2 * math.pi * 2e6
    piezo = 1 / (1 / 3552 + 1j * omega * 62.75e-12)
    idle_impedance = 1 / (1 / piezo + 1 / 3552)
    closed_impedance = 1 / (1 / idle_impedance + 1 / 180)
    idle = 10e-6 * abs(idle_impedance)
    closed = 10e-6 * abs(closed_impedance)
    expected = depth_pct(idle, closed)
    assert idle == pytest.approx(10.3e-3, abs=0.05e-3)
    assert closed == pytest.approx(1.6e-3, abs=0.05e-3)
    assert expected == pytest.approx(73, abs=0.5)

    times = numpy.arange(0, 100e-6, 1 / (2e6 * 80))
    closed_switch = (times % 20e-6) >= 10e-6
    centres, values = amplitude(times, piezo_node(times, closed_switch))
    settled = centres > 2e-6
    measured_idle, measured_closed = levels(values[settled])
    assert measured_idle == pytest.approx(idle, rel=0.01)
    assert measured_closed == pytest.approx(closed, rel=0.02)
    assert depth_pct(measured_idle, measured_closed) == pytest.approx(expected, abs=1.0)


def test_depth_sign_and_order():
    assert depth_pct(10.3e-3, 1.6e-3) == pytest.approx(73.1, abs=0.1)
    assert depth_pct(1.6e-3, 10.3e-3) == pytest.approx(-73.1, abs=0.1)
    with pytest.raises(ValueError, match="no depth"):
        depth_pct(0.0, 0.0)


def test_levels_from_short_bits():
    centres, values = record([(5, [1, 0, 1, 0]), (35, [1, 1, 0, 1])], 0.75, 50)
    idle, modulated = levels(values)
    assert idle == pytest.approx(LEVELS["idle_v"], rel=0.02)
    assert modulated == pytest.approx(LEVELS["modulated_v"], rel=0.1)


def test_unmodulated_record_fails():
    centres, values = record([], 1.0, 50)
    with pytest.raises(DecodeError, match="no modulation"):
        levels(values)
    with pytest.raises(DecodeError, match="no modulation"):
        decode(centres, values)


def test_noisy_unmodulated_record_fails():
    generator = numpy.random.default_rng(7)
    times = synthetic.sample_times(50e-6)
    node = 10.3e-3 * numpy.sin(2 * math.pi * 2e6 * times) + generator.normal(0, 20e-6, times.size)
    centres, values = amplitude(times, node)
    with pytest.raises(DecodeError, match="no modulation"):
        decode(centres, values)


# ----------------------------------------------------------------------------
# Decoder
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", MULTI["orders"])
@pytest.mark.parametrize("period_us", MULTI["periods_us"])
def test_addresses_in_turn(period_us, order):
    addresses = MULTI["addresses"]
    starts = [MULTI["first_us"] + MULTI["spacing_us"] * index for index in range(len(addresses))]
    packets = [(start, synthetic.word(address, order)) for start, address in zip(starts, addresses)]
    centres, values = record(packets, period_us, starts[-1] + MULTI["spacing_us"])

    decoded = decode(centres, values, order=order)
    assert [packet.address for packet in decoded] == addresses
    assert [packet.bits for packet in decoded] == [tuple(bits) for _, bits in packets]
    for packet, start in zip(decoded, starts):
        assert packet.start == pytest.approx(start * 1e-6, abs=0.1e-6)


@pytest.mark.parametrize("case", CASES["bit_streams"],
                         ids=lambda case: f"{case['order']}-{''.join(map(str, case['bits']))}")
def test_bit_stream(case):
    assert synthetic.word(case["address"], case["order"]) == case["bits"]
    packets = [(5, case["bits"]), (35, CASES["companion_bits"])]
    centres, values = record(packets, 1.0, 50)

    decoded = decode(centres, values, order=case["order"])
    assert decoded[0].bits == tuple(case["bits"])
    assert decoded[0].address == case["address"]


def test_order_reverses_the_address():
    packets = [(5, synthetic.word(1, "msb")), (35, synthetic.word(6, "msb"))]
    centres, values = record(packets, 1.0, 50)
    assert [packet.address for packet in decode(centres, values, order="msb")] == [1, 6]
    assert [packet.address for packet in decode(centres, values, order="lsb")] == [4, 3]


@pytest.mark.parametrize("case", CASES["single_packet"],
                         ids=lambda case: f"address{case['address']}-{case['period_us']}us")
def test_single_packet(case):
    centres, values = record([(5, synthetic.word(case["address"]))], case["period_us"], 20)
    if "error" in case:
        with pytest.raises(DecodeError, match=case["error"]):
            decode(centres, values)
    else:
        assert [packet.address for packet in decode(centres, values)] == [case["decodes"]]


@pytest.mark.parametrize("case", CASES["wrong_period"], ids=lambda case: f"{case['period_us']}us")
def test_wrong_period_fails(case):
    addresses = MULTI["addresses"]
    packets = [(5 + 30 * index, synthetic.word(address)) for index, address in enumerate(addresses)]
    centres, values = record(packets, case["period_us"], 5 + 30 * len(addresses))
    with pytest.raises(DecodeError, match=case["error"]):
        decode(centres, values)


def test_period_range_is_honoured():
    packets = [(5, [1, 0, 1, 0]), (35, [1, 1, 0, 1])]
    centres, values = record(packets, 1.0, 50)
    assert len(decode(centres, values, period_range=(0.9e-6, 1.1e-6))) == 2
    with pytest.raises(DecodeError, match="outside the range"):
        decode(centres, values, period_range=(1.2e-6, 2.0e-6))


def test_intervals_off_whole_multiples_fail():
    # a 1.5-bit pulse beside whole bits
    packets = [(5, [1, 0, 1, 0]), (35, [1, 1, 0, 1])]
    times = synthetic.sample_times(70e-6)
    closed = synthetic.keyed(times, [(start * 1e-6, bits) for start, bits in packets], 1e-6)
    closed |= (times >= 60e-6) & (times < 61.5e-6)
    level = synthetic.envelope(times, closed, LEVELS["idle_v"], LEVELS["modulated_v"])
    centres, values = amplitude(times, synthetic.carrier(times, level))
    with pytest.raises(DecodeError, match="not whole multiples"):
        decode(centres, values)


def test_packet_longer_than_frame_fails():
    packets = [(5, [1, 0, 1, 0]), (35, [1, 1, 0, 1, 1])]
    centres, values = record(packets, 1.0, 50)
    with pytest.raises(DecodeError, match="longer than the 4-bit frame"):
        decode(centres, values)


def test_carrier_held_low_fails():
    packets = [(5, [1, 0, 1, 0]), (35, [1] * 20)]
    centres, values = record(packets, 1.0, 70)
    with pytest.raises(DecodeError, match="longer than a packet"):
        decode(centres, values)


def test_record_cut_inside_a_packet_fails():
    packets = [(5, [1, 0, 1, 0]), (35, [1, 1, 0, 1])]
    centres, values = record(packets, 1.0, 50)
    cut = centres < 35.5e-6
    with pytest.raises(DecodeError, match="ends with the carrier lowered"):
        decode(centres[cut], values[cut])
    late = centres > 5.5e-6
    with pytest.raises(DecodeError, match="begins with the carrier lowered"):
        decode(centres[late], values[late])


@pytest.mark.parametrize("options, message", [
    (dict(order="middle"), "order must be"),
    (dict(bits=1), "at least one address bit"),
    (dict(period_range=(1.45e-6, 0.7e-6)), "not increasing"),
])
def test_bad_arguments_fail(options, message):
    centres, values = record([(5, [1, 0, 1, 0])], 1.0, 20)
    with pytest.raises(ValueError, match=message):
        decode(centres, values, **options)


def test_garbled_envelope_fails():
    centres, values = record([(5, [1, 0, 1, 0])], 1.0, 20)
    broken = values.copy()
    broken[10] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        decode(centres, broken)
    with pytest.raises(ValueError, match="time has"):
        decode(centres[:-1], values)


def test_amplitude_not_pulled_by_crowded_steps():
    # A simulator puts hundreds of steps at each logic edge. A window that
    # straddles a change of level must still read in between.
    times = synthetic.sample_times(20e-6)
    crowd = 10.1e-6 + numpy.linspace(0.0, 2e-9, 400)
    times = numpy.unique(numpy.concatenate((times, crowd)))
    level = numpy.where(times < 10.0e-6, 10e-3, 2e-3)
    node = synthetic.carrier(times, level)
    centres, values = amplitude(times, node)
    middle = values[numpy.argmin(numpy.abs(centres - 10.0e-6))]
    assert 4e-3 < middle < 8e-3
