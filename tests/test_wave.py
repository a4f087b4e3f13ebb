# ----------------------------------------------------------------------------
# test_wave.py   Reader for ngspice wrdata tables
# ----------------------------------------------------------------------------

import numpy
import pytest

from piatik.frequency import periods, rising_edges
from piatik.wave import read_wrdata


def table(names, rows):
    """Text laid out as ngspice wrdata writes it with wr_vecnames."""
    lines = [" " + "".join(f"{name:<16s}" for name in names)]
    for row in rows:
        lines.append(" " + "".join(f"{value:.8e}  " if value >= 0 else f"{value:.8e} "
                                   for value in row))
    return "\n".join(lines) + "\n"


def test_columns_by_name(tmp_path):
    rows = [[0.0, 0.0, 1.8], [1e-9, 0.25, 1.79], [3e-9, -0.5, 1.78], [4e-9, 1.5e-3, 1.77]]
    path = tmp_path / "run.txt"
    path.write_text(table(["time", "v(event)", "v(vdd)"], rows))

    columns = read_wrdata(path)
    assert list(columns) == ["time", "v(event)", "v(vdd)"]
    assert numpy.array_equal(columns["time"], [0.0, 1e-9, 3e-9, 4e-9])
    assert numpy.array_equal(columns["v(event)"], [0.0, 0.25, -0.5, 1.5e-3])
    assert numpy.array_equal(columns["v(vdd)"], [1.8, 1.79, 1.78, 1.77])


def test_read_then_period(tmp_path):
    period = 47.6e-6
    times = numpy.linspace(0, 5 * period, 5001)
    event = numpy.where((times % period) < 0.01 * period, 1.8, 0.0)
    path = tmp_path / "event.txt"
    path.write_text(table(["time", "v(event)"], numpy.column_stack((times, event))))

    columns = read_wrdata(path)
    edges = rising_edges(columns["time"], columns["v(event)"], 0.9)
    assert edges.size == 4
    assert numpy.allclose(periods(edges), period, rtol=1e-6)


GOOD = table(["time", "v(a)"], [[0.0, 0.0], [1e-9, 0.5], [2e-9, 1.0]])


@pytest.mark.parametrize("text, message", [
    ("", "empty waveform file"),
    ("\n \n", "empty waveform file"),
    (GOOD.splitlines()[0] + "\n", "fewer than two data rows"),
    (GOOD[:-12], "truncated"),
    (GOOD[:-18] + "\n", "1 columns, 2 expected"),
    (GOOD + " 3.00000000e-09  1.0  7.0\n", "3 columns, 2 expected"),
    (GOOD.replace("5.00000000e-01", "5.000000#0e-01"), "cannot parse"),
    (GOOD + " 3.00000000e-09  nan\n", "not finite"),
    (GOOD + " 2.00000000e-09  1.0\n", "time does not increase"),
    (GOOD + " 1.00000000e-09  1.0\n", "time does not increase"),
    (" time\n 0.0\n 1.0\n", "time and one more expected"),
    (" time v(a) v(a)\n 0 1 2\n 1 1 2\n", "repeated vector name"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read waveform"):
        read_wrdata(tmp_path / "absent.txt")
