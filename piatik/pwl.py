# ----------------------------------------------------------------------------
# pwl.py   Few-corner PWL sources from a bench record
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from piatik import wave

TOLERANCE = 0.02            # V between the record and its PWL


def corners(time, values, tolerance=TOLERANCE):
    """Indices of the fewest record points whose PWL stays within tolerance.

    Each PWL corner is a breakpoint that the simulator must step onto, so a
    source copied point by point would add the record's own steps to the
    deck that plays it back.
    """
    keep = {0, time.size - 1}
    spans = [(0, time.size - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inside = slice(first + 1, last)
        line = np.interp(time[inside], (time[first], time[last]), (values[first], values[last]))
        error = np.abs(values[inside] - line)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            split = first + 1 + worst
            keep.add(split)
            spans += [(first, split), (split, last)]
    return np.array(sorted(keep))


def source(name, node, time, values):
    """A voltage source line of PWL pairs, continued over several lines."""
    pairs = [f"{t:.6e} {v:.4f}" for t, v in zip(time, values)]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(pairs), 4):
        lines.append("+ " + "  ".join(pairs[start:start + 4]))
    lines.append("+ )")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write a few-corner PWL source of one record column.")
    parser.add_argument("record", help="wrdata table written with wr_singlescale and wr_vecnames")
    parser.add_argument("column", help="column name, for example v(clk)")
    parser.add_argument("node", help="node that the source drives")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE, help="volts")
    options = parser.parse_args(arguments)

    try:
        record = wave.read_wrdata(options.record)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if options.column not in record:
        print(f"error: {options.record} has no column {options.column}", file=sys.stderr)
        return 1
    time, values = record["time"], record[options.column]
    kept = corners(time, values, options.tolerance)

    print(f"* {options.column} of {options.record}, {kept.size} of {time.size} points within "
          f"{options.tolerance * 1e3:g} mV")
    print(f"* written by python3 -m piatik.pwl {' '.join(sys.argv[1:] if arguments is None else arguments)}")
    print(source(f"Vrec_{options.node}", options.node, time[kept], values[kept]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
