import argparse
import sys

import numpy as np

from medra import measure

# step sizes in seconds that bound the histogram's bins
EDGES = (0.0, 0.3e-12, 1e-12, 2e-12, 3e-12, 4e-12, 5e-12, 6e-12, 10e-12, 20e-12, 50e-12, 99e-12, 101e-12)


def histogram(time, edges=EDGES):
    """(lower, upper, steps, time covered) for each bin of accepted step sizes; the last bin is open above."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)):
        raise measure.MeasureError("a time vector of two or more finite points is needed")
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise measure.MeasureError("time must rise strictly")
    bounds = list(edges) + [np.inf]
    rows = []
    for lower, upper in zip(bounds[:-1], bounds[1:]):
        inside = (steps >= lower) & (steps < upper)
        rows.append((lower, upper, int(np.count_nonzero(inside)), float(np.sum(steps[inside]))))
    return rows


def per_cycle(time, edges, parts):
    """Mean number of time points in each of `parts` equal parts of a cycle, the cycles running between
    successive rising edges; points outside the first and last edge are not counted."""
    time, edges = np.asarray(time, dtype=float), np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("two or more rising edges are needed to mark a cycle")
    inside = time[(time >= edges[0]) & (time < edges[-1])]
    index = np.searchsorted(edges, inside, side="right") - 1
    phase = (inside - edges[index]) / (edges[index + 1] - edges[index])
    counts = np.bincount(np.minimum((phase * parts).astype(int), parts - 1), minlength=parts)
    return counts / (edges.size - 1)


def signal(waves, name):
    """A saved vector, or the difference of two (``v(a)-v(b)``)."""
    try:
        if ")-v(" in name:
            first, second = name.split(")-", 1)
            return waves[first + ")"] - waves[second]
        return waves[name]
    except KeyError as missing:
        raise measure.MeasureError(f"the raw file holds no {missing}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m medra.steps",
                                     description="time steps of an ngspice transient raw file")
    parser.add_argument("raw")
    parser.add_argument("--cycle", help="vector whose rising edges mark the cycle, v(a) or v(a)-v(b)")
    parser.add_argument("--level", type=float, default=0.0, help="crossing level of the cycle's vector (V)")
    parser.add_argument("--after", type=float, default=0.0, help="count only from this time (s)")
    parser.add_argument("--parts", type=int, default=20, help="parts of a cycle")
    arguments = parser.parse_args(argv)

    waves = measure.read_raw(arguments.raw)
    time = waves["time"]
    kept = time >= arguments.after
    if np.count_nonzero(kept) < 2:
        raise measure.MeasureError(f"fewer than two time points after {arguments.after:g} s")
    span = time[kept][-1] - time[kept][0]
    steps = np.diff(time[kept])
    print(f"points = {np.count_nonzero(kept)}")
    print(f"span_ns = {span * 1e9:.3f}")
    print(f"points_per_ns = {np.count_nonzero(kept) / (span * 1e9):.1f}")
    print(f"median_step_ps = {np.median(steps) * 1e12:.3f}")
    for lower, upper, count, covered in histogram(time[kept]):
        print(f"steps {lower * 1e12:6.2f} to {upper * 1e12:6.2f} ps: {count:7d} ({100 * count / steps.size:5.1f}%), "
              f"{covered * 1e9:9.3f} ns")
    if arguments.cycle:
        edges = measure.crossings(time, signal(waves, arguments.cycle), arguments.level)
        edges = edges[edges >= arguments.after]
        density = per_cycle(time[kept], edges, arguments.parts)
        print(f"points_per_cycle = {np.sum(density):.1f}")
        for part, value in enumerate(density):
            print(f"phase {part / arguments.parts:4.2f}: {value:7.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"steps: {error}", file=sys.stderr)
        sys.exit(1)
