# ----------------------------------------------------------------------------
# test_pwl.py   Few-corner PWL sources from records
# ----------------------------------------------------------------------------

import numpy
import pytest

from piatik import pwl


def test_trapezoid_keeps_its_four_corners():
    time = numpy.linspace(0.0, 10e-9, 1001)
    values = numpy.interp(time, [0, 2e-9, 3e-9, 7e-9, 8e-9, 10e-9], [0, 0, 1.8, 1.8, 0, 0])
    kept = pwl.corners(time, values, 0.02)
    assert list(time[kept] * 1e9) == pytest.approx([0, 2, 3, 7, 8, 10])


def test_curve_stays_within_tolerance():
    time = numpy.linspace(0.0, 5e-9, 5001)
    values = 1.8 * (1 - numpy.exp(-time / 0.5e-9))
    kept = pwl.corners(time, values, 0.01)
    rebuilt = numpy.interp(time, time[kept], values[kept])
    assert numpy.max(numpy.abs(rebuilt - values)) <= 0.01
    assert kept.size < 60
