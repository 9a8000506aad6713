#!/usr/bin/env python3
"""rst through each reset and after its release, from rst, p1 and vdd written by wrdata."""

import argparse
import os
import pathlib
import re
import sys

os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import codes  # noqa: E402

# rst may take this long after a p1 edge to reach its new level
SETTLE = 10e-9

# rst's fall may lead or lag p1's rise by this much, so the hold window ends this much early
TOLERANCE = 5e-9

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class Failure(Exception):
    pass


def seconds(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([munp]?)s?", text.strip().lower())
    if not match:
        raise Failure(f"cannot read the time {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def falling_edges(times, values, threshold):
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before > threshold >= after:
            fraction = (before - threshold) / (before - after)
            edges.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return edges


def extreme(times, values, start, end, pick):
    """Largest (pick=max) or smallest (pick=min) value over [start, end], ends interpolated."""
    if start < times[0] or end > times[-1]:
        raise Failure(f"no data over {start * 1e6:.3f} to {end * 1e6:.3f} us")
    inside = [value for time, value in zip(times, values) if start < time < end]
    ends = [codes.value_at(times, values, start), codes.value_at(times, values, end)]
    return pick(inside + ends)


def read_waveforms(path):
    try:
        names, rows = codes.read_table(path)
    except codes.Failure as failure:
        raise Failure(str(failure))
    missing = [name for name in ("time", "rst", "p1", "vdd") if name not in names]
    if missing:
        raise Failure(f"{path} lacks the columns {' '.join(missing)}")
    columns = {name: [row[names.index(name)] for row in rows] for name in ("time", "rst", "p1", "vdd")}
    times = columns["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise Failure(f"{path} has time that does not increase")
    return columns


def measure(columns, resets):
    """Figures of every reset, each given as (request, clocks, end) in s.

    The bench's own edge at request asks for a reset, which the first p1 rising edge after
    it passes to rst. The reset then lasts the given number of clocks, so rst is expected to
    let go at the next p1 rising edge (clock 0), and to stay low from there until end. rst
    crosses vdd/2 within a nanosecond of p1 doing so, on either side.
    """
    times, rst, p1 = columns["time"], columns["rst"], columns["p1"]
    vdd = sorted(columns["vdd"])[len(columns["vdd"]) // 2]
    if vdd <= 0:
        raise Failure(f"vdd is {vdd:.3g} V")
    p1_rising = codes.rising_edges(times, p1, vdd / 2)
    rst_falling = falling_edges(times, rst, vdd / 2)

    results = []
    for request, clocks, end in resets:
        after = [edge for edge in p1_rising if edge > request]
        if len(after) < clocks + 1:
            raise Failure(
                f"p1 rises {len(after)} times after {request * 1e6:.3f} us, "
                f"and the reset needs {clocks + 1}"
            )
        taken, expected = after[0], after[clocks]
        if not expected + SETTLE < end:
            raise Failure(f"the reset asked for at {request * 1e6:.3f} us ends before its release")

        hold_start = taken + SETTLE
        falls = [edge for edge in rst_falling if hold_start < edge < end]
        if not falls:
            raise Failure(f"rst does not fall between {hold_start * 1e6:.3f} and {end * 1e6:.3f} us")

        results.append({
            "expected": expected,
            "release": falls[0],
            "hold": extreme(times, rst, hold_start, expected - TOLERANCE, min) / vdd,
            "peak": extreme(times, rst, expected + SETTLE, end, max) / vdd,
        })
    return results


def figures(results):
    """The release furthest from its expected time in ns, and rst's lowest level through the
    resets and highest after the releases, in % of vdd."""
    release = max((result["release"] - result["expected"] for result in results), key=abs)
    return {
        "rst_release_ns": 1e9 * release,
        "rst_hold_pct": 100 * min(result["hold"] for result in results),
        "rst_peak_pct": 100 * max(result["peak"] for result in results),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata output holding rst, p1 and vdd")
    parser.add_argument(
        "--reset", nargs=3, action="append", required=True, metavar=("REQUEST", "CLOCKS", "END"),
        help="time of the bench's edge that asks for the reset, the reset clocks before "
             "clock 0, and the end of the run that follows (times such as 20.3u)",
    )
    args = parser.parse_args(argv)

    try:
        resets = []
        for request, clocks, end in args.reset:
            if not re.fullmatch(r"\d+", clocks):
                raise Failure(f"the reset clocks must be a count, not {clocks}")
            resets.append((seconds(request), int(clocks), seconds(end)))
        results = measure(read_waveforms(args.file), resets)
    except Failure as failure:
        print(f"resets.py: {failure}", file=sys.stderr)
        return 1

    for index, result in enumerate(results, start=1):
        print(
            f"reset {index}: rst falls at {result['release'] * 1e6:.4f} us, "
            f"p1 of clock 0 rises at {result['expected'] * 1e6:.4f} us"
        )
    for name, value in figures(results).items():
        print(f"{name} = {codes.number(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
