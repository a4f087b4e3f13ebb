# ----------------------------------------------------------------------------
# wave.py   Reader for ngspice wrdata tables
# ----------------------------------------------------------------------------

import math

import numpy


def read_wrdata(path):
    """Columns of a wrdata file written after wr_singlescale and wr_vecnames.

    The first line holds the vector names and the first column is time.
    """
    try:
        with open(path) as table:
            text = table.read()
    except OSError as error:
        raise ValueError(f"{path}: cannot read waveform ({error.strerror})") from None

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty waveform file")
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last line is cut short, the file is truncated")

    names = lines[0].split()
    if len(names) < 2:
        raise ValueError(f"{path}: header names {len(names)} vector(s), time and one more expected")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in the header")
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: value is not finite")
        rows.append(values)

    table = numpy.array(rows)
    time = table[:, 0]
    steps = numpy.diff(time)
    if numpy.any(steps <= 0):
        row = int(numpy.argmax(steps <= 0)) + 3
        raise ValueError(f"{path}:{row}: time does not increase")

    return {name: table[:, column] for column, name in enumerate(names)}
