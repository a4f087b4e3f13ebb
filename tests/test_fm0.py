# ----------------------------------------------------------------------------
# test_fm0.py   FM0 frame and its reader, against the specification frame
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from piatik.envelope import DecodeError, amplitude, decode, decode_fm0, fm0_levels
import synthetic

CASES = json.loads((Path(__file__).parent / "cases" / "fm0.json").read_text())
LEVELS = json.loads((Path(__file__).parent / "cases" / "decoder.json").read_text())["levels"]
ADDRESSES = range(8)


def record(line, half_us, length_us=30.0, start_us=5.0):
    """Envelope of one packet whose line is given a half symbol at a time."""
    times, node = synthetic.packet_record([(start_us * 1e-6, line)], half_us * 1e-6,
                                          length_us * 1e-6, idle=LEVELS["idle_v"],
                                          modulated=LEVELS["modulated_v"],
                                          offset=LEVELS["offset_v"])
    return amplitude(times, node)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("address", ADDRESSES)
def test_half_symbol_table(address):
    line = CASES["half_symbols"][str(address)]
    assert list(fm0_levels(address)) == line
    assert synthetic.fm0_line(address) == line

    # idle to idle: a change at every boundary, one more in the middle of
    # every 0, and the return to idle after the dummy
    zeros = 3 - bin(address).count("1")
    changes = sum(a != b for a, b in zip([0] + line, line + [0]))
    assert changes == 5 + zeros + line[-1]
    assert changes % 2 == 0


@pytest.mark.parametrize("half_us", CASES["periods_us"])
@pytest.mark.parametrize("address", ADDRESSES)
def test_fm0_alone(address, half_us):
    centres, values = record(fm0_levels(address), half_us)
    packets = decode_fm0(centres, values)
    assert [packet.address for packet in packets] == [address]
    assert packets[0].bits == tuple(synthetic.word(address))
    assert packets[0].start == pytest.approx(5e-6, abs=0.1e-6)


@pytest.mark.parametrize("half_us", CASES["periods_us"])
@pytest.mark.parametrize("address", ADDRESSES)
def test_specification_alone(address, half_us):
    expected = CASES["specification_alone"]
    centres, values = record(synthetic.word(address), half_us)
    if address in expected["decodes"]:
        assert [packet.address for packet in decode(centres, values)] == [address]
    else:
        with pytest.raises(DecodeError, match=expected["error"]):
            decode(centres, values)


@pytest.mark.parametrize("half_us", CASES["periods_us"])
def test_fm0_in_turn(half_us):
    packets = [(5 + 25 * index, fm0_levels(address)) for index, address in enumerate(ADDRESSES)]
    times, node = synthetic.packet_record([(start * 1e-6, line) for start, line in packets],
                                          half_us * 1e-6, 210e-6)
    centres, values = amplitude(times, node)
    assert [packet.address for packet in decode_fm0(centres, values)] == list(ADDRESSES)


@pytest.mark.parametrize("half_us", [0.72, 1.38])
def test_window_ends(half_us):
    centres, values = record(fm0_levels(7), half_us)
    assert [packet.address for packet in decode_fm0(centres, values)] == [7]


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("half_us", CASES["periods_us"])
@pytest.mark.parametrize("case", CASES["garbled"],
                         ids=lambda case: f"{case['name']}-{case['address']}")
def test_garbled_fails(case, half_us):
    assert case["line"] != list(fm0_levels(case["address"]))
    centres, values = record(case["line"], half_us)
    with pytest.raises(DecodeError, match=case["error"]):
        decode_fm0(centres, values)


def test_missing_dummy_is_silent_when_the_line_ends_low():
    # Where A0 leaves the line high, the dummy lies at the idle level, so a
    # frame without it reads the same and must decode.
    line = synthetic.fm0_line(5, dummy=False)
    assert line + [0, 0] == list(fm0_levels(5))
    centres, values = record(line, 1.0)
    assert [packet.address for packet in decode_fm0(centres, values)] == [5]


def test_period_outside_the_window_fails():
    # address 0 holds single half symbols, so no reading in range exists
    centres, values = record(fm0_levels(0), 0.6)
    with pytest.raises(DecodeError, match="not whole multiples"):
        decode_fm0(centres, values)


def test_whole_symbols_are_not_read_at_twice_the_period():
    # Address 7 holds only runs of two half symbols. Read at 1.5 us they would
    # be single half symbols of a 15-half-symbol frame, which the window
    # excludes, so the reader finds 0.75 us.
    centres, values = record(fm0_levels(7), 0.75)
    packet, = decode_fm0(centres, values)
    assert packet.address == 7


@pytest.mark.parametrize("half_range", [(1.4e-6, 0.72e-6), (0.7e-6, 1.45e-6)])
def test_bad_window_fails(half_range):
    centres, values = record(fm0_levels(1), 1.0)
    with pytest.raises(ValueError, match="under 2 to 1"):
        decode_fm0(centres, values, half_range=half_range)
