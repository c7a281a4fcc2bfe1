"""Output clock edges and period figures

An edge list is a text file with one edge a line, given as the time in
seconds and the letter R (rising) or F (falling), for example `2.0415e-07 R`.
Lines that begin with `#` are comments, and blank lines are ignored. The
times must increase and the letters must alternate.

A waveform is a file written by ngspice's `wrdata`, which gives every vector
a time column and a value column. Vectors are counted from 1 in the order of
the `wrdata` command. The header of `wr_vecnames` is accepted, but
`wr_singlescale` must be unset. Note that `wrdata` keeps 9 significant digits
unless `numdgt` is raised, which limits the time resolution to 0.1 ps in a
10 us run.

The figures cover the whole output periods that start and end on rising edges
inside the window, both window ends included.
"""

import argparse
import math
import sys

RISE = "R"
FALL = "F"
NAMES = {RISE: "rising", FALL: "falling"}

# A stopped clock leaves no period behind, so an edge-free stretch at either
# end of the window longer than this many of its longest periods is an error.
STOP_FACTOR = 1.5

REPORT = [
    ("period_pp_ps", "{:.4f}"),
    ("duty_min_pct", "{:.4f}"),
    ("duty_max_pct", "{:.4f}"),
    ("ref_ratio", "{:.8f}"),
    ("periods", "{:d}"),
]


class EdgeError(ValueError):
    """Bad waveform, edge list or window"""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise EdgeError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise EdgeError(f"{where}: '{text}' is not a finite number")
    return value


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def content(path):
    """Yield (line number, fields) for every line that is neither blank nor a comment."""
    try:
        with open(path, encoding="ascii", errors="replace") as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise EdgeError(f"{path}: cannot read ({error.strerror or error})") from None
    for line_number, line in enumerate(lines, 1):
        fields = line.split()
        if fields and not fields[0].startswith("#"):
            yield line_number, fields


def is_header(fields):
    return fields[0].lower() == "time"


def is_waveform(path):
    for _, fields in content(path):
        return is_header(fields) or all(is_number(field) for field in fields)
    raise EdgeError(f"{path}: holds no data")


def read_waveform(path, column=1):
    """Return the times and values of one vector of a wrdata file."""
    if column < 1:
        raise EdgeError(f"vector {column} asked for, vectors are counted from 1")
    times, values = [], []
    width = None
    for line_number, fields in content(path):
        where = f"{path}:{line_number}"

        # Skip the wr_vecnames header
        if width is None and is_header(fields):
            continue

        # Check the layout on the first row
        if width is None:
            width = len(fields)
            if width % 2:
                raise EdgeError(f"{where}: {width} columns where time and value pairs are expected "
                                f"(wr_singlescale must be unset)")
            if column > width // 2:
                raise EdgeError(f"{where}: vector {column} asked for, the file holds {width // 2}")
            first = [number(field, where) for field in fields[0::2]]
            if any(time != first[0] for time in first):
                raise EdgeError(f"{where}: time columns differ (wr_singlescale must be unset)")
        elif len(fields) != width:
            raise EdgeError(f"{where}: {len(fields)} columns, {width} expected (truncated file?)")

        # Take the vector and check its time against the first column
        time = number(fields[2 * column - 2], where)
        if time != number(fields[0], where):
            raise EdgeError(f"{where}: time of vector {column} differs from the first time column")
        if times and time < times[-1]:
            raise EdgeError(f"{where}: time {time!r} s goes back from {times[-1]!r} s")
        times.append(time)
        values.append(number(fields[2 * column - 1], where))

    if len(times) < 2:
        raise EdgeError(f"{path}: {len(times)} samples, a waveform needs at least 2")
    return times, values


def crossings(times, values, threshold):
    """Return the (time, R|F) edges where the values cross the threshold."""
    if len(times) != len(values):
        raise EdgeError(f"{len(times)} times against {len(values)} values")
    if not math.isfinite(threshold):
        raise EdgeError(f"threshold {threshold} is not a finite number")
    edges = []
    above = None
    for index, value in enumerate(values):
        # A sample exactly on the threshold keeps the state, so a waveform that only
        # touches the threshold gives no zero-width pulse.
        if value == threshold:
            continue
        now = value > threshold
        if above is not None and now != above:
            before = values[index - 1]
            start, stop = times[index - 1], times[index]
            fraction = (threshold - before) / (value - before)
            edges.append((start + fraction * (stop - start), RISE if now else FALL))
        above = now
    return edges


def check_edges(edges, labels=None):
    """Raise EdgeError unless the edges increase in time and alternate."""
    for index, (time, kind) in enumerate(edges):
        where = labels[index] if labels else f"edge {index + 1}"
        if kind not in NAMES:
            raise EdgeError(f"{where}: unknown edge '{kind}', R or F expected")
        if not math.isfinite(time):
            raise EdgeError(f"{where}: time {time} is not a finite number")
        if index == 0:
            continue
        before, kind_before = edges[index - 1]
        if time <= before:
            raise EdgeError(f"{where}: time {time!r} s does not increase on the edge before "
                            f"({before!r} s), edges out of order")
        if kind == kind_before:
            raise EdgeError(f"{where}: two {NAMES[kind]} edges in a row")


def read_edges(path):
    """Return the (time, R|F) edges of an edge list file."""
    edges, labels = [], []
    for line_number, fields in content(path):
        where = f"{path}:{line_number}"
        if len(fields) == 1:
            raise EdgeError(f"{where}: truncated line '{fields[0]}', '<time> <R|F>' expected")
        if len(fields) > 2:
            raise EdgeError(f"{where}: {len(fields)} fields, '<time> <R|F>' expected")
        time = number(fields[0], where)
        if fields[1] not in NAMES:
            raise EdgeError(f"{where}: unknown edge '{fields[1]}', R or F expected")
        edges.append((time, fields[1]))
        labels.append(where)
    check_edges(edges, labels)
    return edges


def write_edges(path, edges, note=None):
    """Write edges as an edge list, with an optional first comment line."""
    check_edges(edges)
    with open(path, "w", encoding="ascii") as stream:
        if note:
            stream.write(f"# {note}\n")
        stream.write("# time_s edge\n")
        for time, kind in edges:
            stream.write(f"{time!r} {kind}\n")


def figures(edges, start, stop, ref_period):
    """Return the period, duty and ratio figures of the whole periods in a window."""
    check_edges(edges)
    for name, value in (("start", start), ("stop", stop), ("reference period", ref_period)):
        if not math.isfinite(value):
            raise EdgeError(f"{name} {value} is not a finite number")
    if not start < stop:
        raise EdgeError(f"empty window, start {start!r} s is not before stop {stop!r} s")
    if not ref_period > 0:
        raise EdgeError(f"reference period {ref_period!r} s is not positive")

    # Find the rising edges in the window
    inside = [index for index, (time, kind) in enumerate(edges)
              if kind == RISE and start <= time <= stop]
    if len(inside) < 2:
        raise EdgeError(f"{len(inside)} rising edges from {start!r} s to {stop!r} s, "
                        f"at least 2 are needed for one whole period")

    # Measure every whole cycle
    periods, duties = [], []
    for index, following in zip(inside, inside[1:]):
        rise, fall, next_rise = edges[index][0], edges[index + 1][0], edges[following][0]
        periods.append(next_rise - rise)
        duties.append((fall - rise) / (next_rise - rise))

    # Reject a window the clock does not fill
    first, last = edges[inside[0]][0], edges[inside[-1]][0]
    longest = max(periods)
    for gap, end in ((first - start, "start"), (stop - last, "stop")):
        if gap > STOP_FACTOR * longest:
            raise EdgeError(f"no rising edge in the {gap * 1e9:.3f} ns next to the window {end}, "
                            f"against a longest period of {longest * 1e9:.3f} ns (clock stopped?)")

    return {
        "period_pp_ps": (longest - min(periods)) * 1e12,
        "duty_min_pct": min(duties) * 100,
        "duty_max_pct": max(duties) * 100,
        "ref_ratio": ref_period * len(periods) / (last - first),
        "periods": len(periods),
        "period_min_ps": min(periods) * 1e12,
        "period_max_ps": longest * 1e12,
    }


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.edges",
        description="Measure period deviation, duty cycle and reference ratio of a clock.")
    parser.add_argument("source", metavar="WAVEFORM_OR_EDGES",
                        help="wrdata waveform (numeric columns only) or edge list")
    parser.add_argument("--threshold", type=finite, metavar="V",
                        help="crossing level in volts, normally vdd/2, needed for a waveform")
    parser.add_argument("--start", type=finite, required=True, metavar="S", help="window start in seconds")
    parser.add_argument("--stop", type=finite, required=True, metavar="S", help="window stop in seconds")
    parser.add_argument("--ref-period", type=finite, required=True, metavar="S",
                        help="reference period in seconds (40e-9 nominal)")
    parser.add_argument("--column", type=int, default=1, metavar="N",
                        help="vector of the waveform, counted from 1 (default 1)")
    parser.add_argument("--edges-out", metavar="FILE", help="write the edges to this edge list")
    return parser.parse_args(argv)


def measure(args):
    # Get the edges
    if is_waveform(args.source):
        if args.threshold is None:
            raise EdgeError(f"{args.source}: a waveform needs --threshold")
        print(f"edges: reading vector {args.column} of waveform {args.source}", file=sys.stderr)
        times, values = read_waveform(args.source, args.column)
        edges = crossings(times, values, args.threshold)
        print(f"edges: {len(times)} samples, {len(edges)} crossings of {args.threshold} V", file=sys.stderr)
    else:
        print(f"edges: reading edge list {args.source}", file=sys.stderr)
        edges = read_edges(args.source)
        print(f"edges: {len(edges)} edges", file=sys.stderr)

    # Keep the edges if asked
    if args.edges_out:
        try:
            write_edges(args.edges_out, edges, note=f"Crossings found in {args.source}")
        except OSError as error:
            raise EdgeError(f"{args.edges_out}: cannot write ({error.strerror or error})") from None
        print(f"edges: wrote {args.edges_out}", file=sys.stderr)

    report = figures(edges, args.start, args.stop, args.ref_period)
    print(f"edges: {report['periods']} whole periods from {args.start!r} s to {args.stop!r} s", file=sys.stderr)
    return report


def main(argv=None):
    args = arguments(argv)
    try:
        report = measure(args)
    except EdgeError as error:
        print(f"edges: error: {error}", file=sys.stderr)
        return 1
    for name, form in REPORT:
        print(f"{name} = {form.format(report[name])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
