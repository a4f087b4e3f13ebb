# ----------------------------------------------------------------------------
# test_frequency.py   Edge times and periods
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy
import pytest

from piatik.frequency import periods, rising_edges

CASES = json.loads((Path(__file__).parent / "cases" / "edges.json").read_text())


def pulse_train(case):
    """Piecewise-linear pulses, sampled on every corner and unevenly between."""
    period = case["period_s"]
    ramp = case["ramp"] * period
    corners = []
    for cycle in range(case["cycles"]):
        base = cycle * period
        for at in (case["rise_at"], case["fall_at"]):
            corners += [base + at * period, base + at * period + ramp]
    times = numpy.union1d(numpy.linspace(0, case["cycles"] * period, 997), corners)
    low, high = case["low"], case["high"]
    values = numpy.interp(times, corners, ([low, high, high, low] * case["cycles"]))
    return times, values


@pytest.mark.parametrize("case", CASES["pulse_trains"], ids=lambda case: case["name"])
def test_pulse_train_edges(case):
    times, values = pulse_train(case)
    edges = rising_edges(times, values, case["level"])

    period = case["period_s"]
    fraction = (case["level"] - case["low"]) / (case["high"] - case["low"])
    expected = (numpy.arange(case["cycles"]) + case["rise_at"] + fraction * case["ramp"]) * period
    assert edges.size == case["cycles"]
    # a falling edge in place of a rising one sits fall_at - rise_at away
    assert numpy.allclose(edges, expected, rtol=0, atol=1e-6 * period)
    assert numpy.allclose(periods(edges), period, rtol=1e-9)


@pytest.mark.parametrize("case", CASES["sines"], ids=lambda case: case["name"])
def test_sine_period(case):
    period = case["period_s"]
    count = case["cycles"] * case["per_cycle"]
    times = numpy.linspace(0, case["cycles"] * period, count + 1)
    values = case["offset"] + case["amplitude"] * numpy.sin(
        2 * math.pi * (times / period - case["phase"]))
    edges = rising_edges(times, values, case["offset"])

    expected = (numpy.arange(case["cycles"]) + case["phase"]) * period
    assert edges.size == case["cycles"]
    assert numpy.allclose(edges, expected, rtol=0, atol=1e-4 * period)
    # both crossings counted would halve it, every other one would double it
    assert numpy.allclose(periods(edges), period, rtol=1e-4)


def test_sample_on_the_level_counts_once():
    times = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    values = numpy.array([0.0, 0.5, 0.5, 1.0, 0.0, 0.5, 1.0])
    assert numpy.allclose(rising_edges(times, values, 0.5), [1.0, 5.0])


def test_falling_signal_has_no_rising_edge():
    times = numpy.linspace(0, 1, 11)
    assert rising_edges(times, 1 - times, 0.5).size == 0


@pytest.mark.parametrize("times, values, message", [
    ([0, 1, 2], [0, 1], "time has 3 points, value 2"),
    ([0, 1, 2], [0, math.nan, 1], "not finite"),
    ([0, math.nan, 2], [0, 1, 0], "not finite"),
    ([0, 2, 1], [0, 1, 0], "time does not increase"),
    ([0, 1, 1], [0, 1, 0], "time does not increase"),
    ([0], [0], "at least 2 needed"),
    ([], [], "at least 2 needed"),
])
def test_garbled_trace_fails(times, values, message):
    with pytest.raises(ValueError, match=message):
        rising_edges(times, values, 0.5)


def test_nan_level_fails():
    with pytest.raises(ValueError, match="level is not finite"):
        rising_edges([0, 1], [0, 1], math.nan)


@pytest.mark.parametrize("edges, message", [
    ([1e-6], "at least 2 needed"),
    ([], "at least 2 needed"),
    ([1e-6, 1e-6], "do not increase"),
    ([2e-6, 1e-6], "do not increase"),
    ([0, math.nan], "not finite"),
])
def test_garbled_edges_fail(edges, message):
    with pytest.raises(ValueError, match=message):
        periods(edges)
