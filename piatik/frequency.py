# ----------------------------------------------------------------------------
# frequency.py   Edge times and periods of a waveform
# ----------------------------------------------------------------------------

import numpy


def checked_trace(t, v, minimum=2):
    """Time and value as float arrays, refused when garbled."""
    t = numpy.asarray(t, dtype=float)
    v = numpy.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points, value {v.size}")
    if t.size < minimum:
        raise ValueError(f"{t.size} points, at least {minimum} needed")
    if not (numpy.all(numpy.isfinite(t)) and numpy.all(numpy.isfinite(v))):
        raise ValueError("time or value is not finite (NaN or infinity)")
    if numpy.any(numpy.diff(t) <= 0):
        index = int(numpy.argmax(numpy.diff(t) <= 0))
        raise ValueError(f"time does not increase after point {index} (t = {t[index]:.6g} s)")
    return t, v


def rising_edges(t, v, level):
    """Times at which v crosses level upwards, interpolated linearly."""
    t, v = checked_trace(t, v)
    level = float(level)
    if not numpy.isfinite(level):
        raise ValueError("level is not finite")

    # a sample exactly at level counts once, on the side it arrives from
    index = numpy.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def periods(edges):
    """Intervals between successive edges."""
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise ValueError(f"{edges.size} edges, at least 2 needed for a period")
    if not numpy.all(numpy.isfinite(edges)):
        raise ValueError("edge time is not finite")
    intervals = numpy.diff(edges)
    if numpy.any(intervals <= 0):
        raise ValueError("edge times do not increase")
    return intervals
