# ----------------------------------------------------------------------------
# test_post.py   Bench figures from synthetic records
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy
import pytest

from piatik import post
from synthetic import keyed, sample_times, envelope, carrier, word
from test_wave import table

RAIL = 1.8
PULSE = 0.3e-6
RUSAGE = Path(__file__).parent / "cases" / "rusage_all.log"


def event_train(times, events):
    level = numpy.zeros(times.size)
    for start in events:
        level[(times >= start) & (times < start + PULSE)] = RAIL
    return level


def write_events(path, period, first=20e-6, count=5):
    times = numpy.linspace(0.0, first + count * period, 200001)
    events = first + period * numpy.arange(count)
    rows = numpy.column_stack((times, event_train(times, events)))
    path.write_text(table(["time", "v(event)"], rows))


def figures(capsys, bench, folder, monkeypatch):
    log = folder / post.RUN_LOG
    if not log.exists():
        log.write_text(RUSAGE.read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main([bench]) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()
             if " = " in line and not line.startswith("note")]
    return {name: float(value) for name, value in lines}


# ----------------------------------------------------------------------------
# Linearity, supply and ripple
# ----------------------------------------------------------------------------

def test_linearity_deviation_known_answer(tmp_path, capsys, monkeypatch):
    # 7 kHz/nA with the 3 nA point 0.21 kHz high: the fit keeps its slope,
    # the residual there is 0.8 x 0.21 kHz, and the fitted span is 28 kHz.
    frequencies = [7e3, 14e3, 21.21e3, 28e3, 35e3]
    for index, frequency in enumerate(frequencies, start=1):
        write_events(tmp_path / f"linearity_{index}.txt", 1.0 / frequency)
    result = figures(capsys, "linearity", tmp_path, monkeypatch)
    assert result["deviation_pct_fs"] == pytest.approx(0.6, abs=0.01)
    assert result["slope_khz_per_na"] == pytest.approx(7.0, rel=1e-3)
    assert result["freq_3na_khz"] == pytest.approx(21.21, rel=1e-4)


def test_supply_shift_known_answer(tmp_path, capsys, monkeypatch):
    for name, frequency in (("1v62", 20.1e3), ("1v80", 20.0e3), ("1v98", 19.9e3)):
        write_events(tmp_path / f"supply_{name}.txt", 1.0 / frequency)
    result = figures(capsys, "supply", tmp_path, monkeypatch)
    assert result["shift_pct"] == pytest.approx(1.0, abs=0.005)


def test_supply_shift_does_not_depend_on_order(tmp_path, capsys, monkeypatch):
    for name, frequency in (("1v62", 19.9e3), ("1v80", 20.1e3), ("1v98", 20.0e3)):
        write_events(tmp_path / f"supply_{name}.txt", 1.0 / frequency)
    result = figures(capsys, "supply", tmp_path, monkeypatch)
    assert result["shift_pct"] == pytest.approx(1.0, abs=0.005)


def test_trim_ends_known_answer(tmp_path, capsys, monkeypatch):
    # the linearity case above, then 3 nA at 1.62 V 1% above the corner's run
    # and at 1.98 V equal to it
    frequencies = [7e3, 14e3, 21.21e3, 28e3, 35e3, 21.4221e3, 21.21e3]
    for index, frequency in enumerate(frequencies, start=1):
        write_events(tmp_path / f"ends_{index}.txt", 1.0 / frequency)
    result = figures(capsys, "trim_ends", tmp_path, monkeypatch)
    assert result["deviation_pct_fs"] == pytest.approx(0.6, abs=0.01)
    assert result["gain_khz_per_na"] == pytest.approx(7.07, rel=1e-4)
    assert result["shift_pct"] == pytest.approx(0.997, abs=0.005)


def test_trim_ends_missing_run_fails(tmp_path, capsys, monkeypatch):
    for index, frequency in enumerate([7e3, 14e3, 21e3, 28e3, 35e3, 21e3], start=1):
        write_events(tmp_path / f"ends_{index}.txt", 1.0 / frequency)
    (tmp_path / post.RUN_LOG).write_text(RUSAGE.read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["trim_ends"]) == 1


def test_convert_without_its_current_fails(tmp_path, monkeypatch):
    convert_record(tmp_path / "convert.txt", 47.619e-6, 47.619e-6)
    (tmp_path / post.RUN_LOG).write_text(RUSAGE.read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["convert"]) == 1


def test_ripple_shift_known_answer(tmp_path, capsys, monkeypatch):
    write_events(tmp_path / "ripple_off.txt", 1.0 / 21.0e3)
    write_events(tmp_path / "ripple_on.txt", 1.0 / 21.021e3)
    result = figures(capsys, "ripple", tmp_path, monkeypatch)
    assert result["shift_pct"] == pytest.approx(0.1, abs=0.002)


def test_too_few_events_fail(tmp_path, capsys, monkeypatch):
    write_events(tmp_path / "ripple_off.txt", 1.0 / 21.0e3, count=1)
    write_events(tmp_path / "ripple_on.txt", 1.0 / 21.0e3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["ripple"]) == 1
    assert "events after" in capsys.readouterr().err


def test_missing_record_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["supply"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_unknown_bench_fails():
    assert post.main(["nothing"]) == 2


# ----------------------------------------------------------------------------
# Convert: gain, period shift, power and packets
# ----------------------------------------------------------------------------

def gated_piezo(times, events, closed, carrier_gap=None):
    """Carrier from 8 us before each event to 14 us after it, as in the benches."""
    gate = numpy.zeros(times.size)
    for event in events:
        gate[(times >= event - 8e-6) & (times < event + 14e-6)] = 1.0
    if carrier_gap is not None:
        gate[(times >= carrier_gap[0]) & (times < carrier_gap[1])] = 0.0
    return gate, gate * carrier(times, envelope(times, closed, 10.3e-3, 1.6e-3))


def convert_record(path, on_period, off_period, stray_packet=False, stray_event=None,
                   carrier_gap=None, first_period=None, vint_top=0.61):
    """Six events after release, packets of address 5 after the first four.

    The carrier runs from 8 us before each event to 14 us after it, as in
    the bench, and vint ramps from each event to the next, up to vint_top.
    """
    release, bit = 60e-6, 1.0e-6
    events = [release + 40e-6]
    for index in range(5):
        period = on_period if index < 4 else off_period
        if index == 0 and first_period is not None:
            period = first_period
        events.append(events[-1] + period)
    events = numpy.array(events)
    times = sample_times(events[-1] + 10e-6)

    sent = list(events[:4])
    if stray_packet:
        sent.append(events[4])
    packets = [(start + 0.5e-6, word(5)) for start in sent]
    closed = keyed(times, packets, bit)
    gate, piezo = gated_piezo(times, events, closed, carrier_gap)

    starts = numpy.concatenate(([release], events[:-1]))
    vint = numpy.zeros(times.size)
    for begin, end in zip(starts, events):
        inside = (times >= begin) & (times < end)
        vint[inside] = vint_top * (times[inside] - begin) / (end - begin)

    pulses = numpy.sort(numpy.append(events, stray_event)) if stray_event else events
    tx_en = numpy.where(times < (events[3] + events[4]) / 2, RAIL, 0.0)
    source = numpy.full(times.size, RAIL)
    current = numpy.full(times.size, -1.0e-6)
    rows = numpy.column_stack((times, event_train(times, pulses), piezo, tx_en, source, current,
                               vint, gate))
    path.write_text(table(["time", "v(event)", "v(piezo)", "v(tx_en)", "v(src)", "i(vsrc)",
                           "v(vint)", "v(carrier)"], rows))
    (path.parent / post.RUN_LOG).write_text(RUSAGE.read_text() + "current_na = 3\n")


def test_convert_known_answer(tmp_path, capsys, monkeypatch):
    # 7 kHz/nA at 3 nA is a 47.619 us period; tx-off periods 1% shorter
    convert_record(tmp_path / "convert.txt", 47.619e-6, 47.619e-6 / 1.01)
    result = figures(capsys, "convert", tmp_path, monkeypatch)
    assert result["gain_khz_per_na"] == pytest.approx(7.0, rel=2e-3)
    assert result["period_shift_pct"] == pytest.approx(1.0, abs=0.02)
    assert result["power_uw"] == pytest.approx(1.8, rel=1e-3)
    assert result["packets_ok"] == 4


def test_convert_packet_in_tx_off_gives_zero(tmp_path, capsys, monkeypatch):
    convert_record(tmp_path / "convert.txt", 47.619e-6, 47.619e-6, stray_packet=True)
    result = figures(capsys, "convert", tmp_path, monkeypatch)
    assert result["packets_ok"] == 0


def test_convert_counts_every_event_pulse(tmp_path, capsys, monkeypatch):
    convert_record(tmp_path / "convert.txt", 47.619e-6, 47.619e-6)
    result = figures(capsys, "convert", tmp_path, monkeypatch)
    assert result["event_pulses"] == 6
    assert result["event_excess"] == 0


def test_convert_event_in_power_on_hold_is_excess(tmp_path, capsys, monkeypatch):
    convert_record(tmp_path / "convert.txt", 47.619e-6, 47.619e-6, stray_event=30e-6)
    result = figures(capsys, "convert", tmp_path, monkeypatch)
    assert result["event_excess"] == 1
    assert result["gain_khz_per_na"] == pytest.approx(7.0, rel=2e-3)


def test_convert_steady_shift_leaves_out_the_first_period(tmp_path, capsys, monkeypatch):
    # tx-off periods 1% shorter than tx-on periods 2 to 4, the first one 2% short
    steady = 47.619e-6
    off = steady / 1.01
    convert_record(tmp_path / "convert.txt", steady, off, first_period=0.98 * steady)
    result = figures(capsys, "convert", tmp_path, monkeypatch)
    assert result["period_shift_steady_pct"] == pytest.approx(1.0, abs=0.02)
    assert result["period_shift_pct"] == pytest.approx(0.495, abs=0.02)
    assert result["period_on_steady_us"] == pytest.approx(steady * 1e6, abs=0.01)


def test_convert_splits_each_period(tmp_path, capsys, monkeypatch):
    # vint rises from 0 to 0.61 V over each period, so it passes 0.6 V at
    # 60/61 of the period, and each event is 0.3 us wide
    on, off = 47.619e-6, 47.0e-6
    convert_record(tmp_path / "convert.txt", on, off)
    result = figures(capsys, "convert", tmp_path, monkeypatch)
    for side, period in (("on", on), ("off", off)):
        assert result[f"reset_{side}_ns"] == pytest.approx(PULSE * 1e9, abs=30)
        assert result[f"ramp_{side}_ns"] == pytest.approx((period * 60 / 61 - PULSE) * 1e9, abs=30)
        assert result[f"delay_{side}_ns"] == pytest.approx(period / 61 * 1e9, abs=30)
        total = result[f"reset_{side}_ns"] + result[f"ramp_{side}_ns"] + result[f"delay_{side}_ns"]
        assert total == pytest.approx(result[f"period_{side}_us"] * 1e3, abs=0.01)


def test_convert_vint_short_of_vref_fails(tmp_path, capsys, monkeypatch):
    convert_record(tmp_path / "convert.txt", 47.619e-6, 47.619e-6, vint_top=0.59)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["convert"]) == 1
    assert "crossed" in capsys.readouterr().err


def test_convert_carrier_off_in_a_packet_window_fails(tmp_path, monkeypatch):
    # the carrier stops 2 us into the window of the fifth event, the tx-off one
    convert_record(tmp_path / "convert.txt", 47.619e-6, 47.619e-6,
                   carrier_gap=(100e-6 + 4 * 47.619e-6 + 2e-6, 100e-6 + 4 * 47.619e-6 + 20e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["convert"]) == 1


# ----------------------------------------------------------------------------
# Packet path: bits after each clock rise
# ----------------------------------------------------------------------------

def write_path(path, bits):
    """A 1 us clock for each bit and data that changes 50 ns after each rise."""
    times = numpy.arange(0.0, len(bits) * 1e-6 + 2e-6, 5e-9)
    rises = 1e-6 * (1 + numpy.arange(len(bits)))
    clock = numpy.where(((times - 1e-6) % 1e-6 < 0.5e-6) & (times >= 1e-6)
                        & (times < rises[-1] + 0.5e-6), RAIL, 0.0)
    data = numpy.zeros(times.size)
    for rise, bit in zip(rises, bits):
        data[times >= rise + 50e-9] = RAIL * bit
    rows = numpy.column_stack((times, clock, data))
    path.write_text(table(["time", "v(clk)", "v(data)"], rows))


def test_packet_path_all_bits(tmp_path, capsys, monkeypatch):
    write_path(tmp_path / "packet_path.txt", post.PATH_BITS)
    result = figures(capsys, "packet_path", tmp_path, monkeypatch)
    assert result["clock_edges"] == 10
    assert result["bits_ok"] == 10


def test_packet_path_one_wrong_bit(tmp_path, capsys, monkeypatch):
    bits = list(post.PATH_BITS)
    bits[2] = 1 - bits[2]
    write_path(tmp_path / "packet_path.txt", bits)
    assert figures(capsys, "packet_path", tmp_path, monkeypatch)["bits_ok"] == 9


def test_packet_path_missing_edge_gives_zero(tmp_path, capsys, monkeypatch):
    write_path(tmp_path / "packet_path.txt", post.PATH_BITS[:9])
    result = figures(capsys, "packet_path", tmp_path, monkeypatch)
    assert result["clock_edges"] == 9
    assert result["bits_ok"] == 0


# ----------------------------------------------------------------------------
# Packets: addresses 1 to 5 under a gated carrier
# ----------------------------------------------------------------------------

def packets_record(path, carrier_gap=None):
    events = 20e-6 + 47.619e-6 * numpy.arange(5)
    times = sample_times(events[-1] + 14e-6)
    packets = [(event + 0.5e-6, word(address)) for event, address in zip(events, range(1, 6))]
    closed = keyed(times, packets, 1.0e-6)
    gate, piezo = gated_piezo(times, events, closed, carrier_gap)
    rows = numpy.column_stack((times, event_train(times, events), piezo, gate))
    path.write_text(table(["time", "v(event)", "v(piezo)", "v(carrier)"], rows))


def test_packets_gated_carrier_decodes_every_address(tmp_path, capsys, monkeypatch):
    packets_record(tmp_path / "packets.txt")
    result = figures(capsys, "packets", tmp_path, monkeypatch)
    assert result["decoded"] == 5


def test_packets_carrier_off_in_a_packet_fails(tmp_path, monkeypatch):
    packets_record(tmp_path / "packets.txt", carrier_gap=(70e-6, 72e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["packets"]) == 1


# ----------------------------------------------------------------------------
# Simulator statistics from the run log
# ----------------------------------------------------------------------------

def test_statistics_known_answer():
    result = post.statistics(RUSAGE.read_text())
    assert result == {"points": 9462, "rejected": 4022, "newton": 43088, "cpu_s": 44.568}


def test_statistics_take_the_last_report():
    # ngspice sums over the analyses of a circuit, so the last report is the whole run
    first = RUSAGE.read_text().replace("Accepted timepoints = 9462", "Accepted timepoints = 4000")
    first = first.replace("Total analysis time (seconds) = 44.568", "Total analysis time (seconds) = 20.1")
    result = post.statistics(first + RUSAGE.read_text())
    assert result["points"] == 9462
    assert result["cpu_s"] == pytest.approx(44.568)


@pytest.mark.parametrize("line, garbled", [
    ("Accepted timepoints = 9462", "Accepted timepoints = 94x2"),
    ("Accepted timepoints = 9462", "Accepted timepoints = 9.462e3"),
    ("Total analysis time (seconds) = 44.568", "Total analysis time (seconds) = nan"),
    ("Total analysis time (seconds) = 44.568", "Total analysis time (seconds) = -1"),
    ("Accepted timepoints = 9462", "Accepted timepoints = 0"),
    ("Transient iterations = 43088", ""),
])
def test_statistics_garbled_or_missing_fail(line, garbled):
    text = RUSAGE.read_text()
    assert line in text
    with pytest.raises(post.RecordError):
        post.statistics(text.replace(line, garbled))


def test_power_prints_statistics_only(tmp_path, capsys, monkeypatch):
    result = figures(capsys, "power", tmp_path, monkeypatch)
    assert result == {"points": 9462, "rejected": 4022, "newton": 43088, "cpu_s": 44.57}


def test_bench_without_run_log_fails(tmp_path, capsys, monkeypatch):
    write_path(tmp_path / "packet_path.txt", post.PATH_BITS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["packet_path"]) == 1
    assert "run.log" in capsys.readouterr().err
