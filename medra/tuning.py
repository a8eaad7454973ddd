import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from medra import design, spice
from medra.spice import SimulationError

BANDS = 16
TARGET_HZ = (3.60e9, 3.76e9)
SEGMENTS = len(design.TUNING_POINTS) - 1

# The early count is taken in the bench's own window and the late one from 25 ns. They must agree
# to about a thirtieth of a band step, so that no tuning figure carries the start-up drift.
SETTLED_TOLERANCE = 3e-4


def read_curves(log_path):
    """Frequencies [band][point] in Hz and Kvco per band in Hz/V from a vco_tuning run.log."""
    path = Path(log_path)
    found = spice.read_log(path)

    curves, kvco, missing = [], [], []
    for band in range(BANDS):
        row = []
        for point in range(len(design.TUNING_POINTS)):
            name = f"f_b{band:02d}_v{point}"
            if name not in found:
                missing.append(name)
            row.append(found.get(name, float("nan")))
        curves.append(row)
        name = f"kvco_b{band:02d}"
        if name not in found:
            missing.append(name)
        kvco.append(found.get(name, float("nan")))
    if missing:
        raise SimulationError(f"{path}: no {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    for band, row in enumerate(curves):
        if any(value <= 0 for value in row):
            raise SimulationError(f"{path}: band {band} has a frequency that is not positive")
    return curves, kvco


def segment_gains(row):
    """Local gain in Hz/V of each segment between adjacent tuning points."""
    points = design.TUNING_POINTS
    return [(row[index + 1] - row[index]) / (points[index + 1] - points[index]) for index in range(SEGMENTS)]


def read_segments(log_path, curves):
    """Segment gains [band][segment] as printed, each checked against the printed frequencies."""
    found = spice.read_log(log_path)
    segments, missing = [], []
    for band in range(BANDS):
        row = []
        for segment in range(SEGMENTS):
            name = f"kvco_b{band:02d}_s{segment}"
            if name not in found:
                missing.append(name)
            row.append(found.get(name, float("nan")))
        segments.append(row)
    if missing:
        raise SimulationError(f"{log_path}: no {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    for band, (row, curve) in enumerate(zip(segments, curves)):
        for segment, (printed, computed) in enumerate(zip(row, segment_gains(curve))):
            if abs(printed - computed) > 1e-6 * max(abs(computed), 1e6):
                raise SimulationError(f"{log_path}: band {band} segment {segment} reads {printed:.6g} Hz/V, "
                                      f"its frequencies give {computed:.6g}")
    return segments


def settling_error(early, late):
    """Relative step from the early count to the late one; positive when the oscillator is still speeding up."""
    if not (early > 0 and late > 0):
        raise SimulationError(f"settling counts must be positive, got {early!r} and {late!r}")
    return (late - early) / late


def read_settling(log_path, tolerance=SETTLED_TOLERANCE):
    """The early and late counts of the settling point; raises when they are missing or disagree."""
    found = spice.read_log(log_path)
    try:
        early, late = found["f_early"], found["f_late"]
    except KeyError as missing:
        raise SimulationError(f"{log_path}: no {missing.args[0]}") from None
    error = settling_error(early, late)
    if abs(error) > tolerance:
        raise SimulationError(f"{log_path}: the count from the bench's window is {error:+.2e} off the late count, "
                              f"beyond {tolerance:.1e}; the oscillator has not settled")
    return early, late


def write_csv(path, curves, kvco):
    points = design.TUNING_POINTS
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band"] + [f"f_{vtune:.2f}v_hz" for vtune in points] + ["kvco_hz_per_v"]
                        + [f"k_{points[index]:.2f}_{points[index + 1]:.2f}v_hz_per_v" for index in range(SEGMENTS)])
        for band, row in enumerate(curves):
            writer.writerow([band] + [f"{value:.6e}" for value in row] + [f"{kvco[band]:.6e}"]
                            + [f"{value:.6e}" for value in segment_gains(row)])


def plot(path, curves, title):
    path.parent.mkdir(parents=True, exist_ok=True)
    points = design.TUNING_POINTS
    middles = [(points[index] + points[index + 1]) / 2 for index in range(SEGMENTS)]
    figure, (axes, gains) = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=120)
    axes.axhspan(TARGET_HZ[0] / 1e9, TARGET_HZ[1] / 1e9, color="0.9", zorder=0)
    colours = plt.cm.viridis([band / (BANDS - 1) for band in range(BANDS)])
    for band, row in enumerate(curves):
        label = f"{band}" if band in (0, BANDS // 2, BANDS - 1) else None
        axes.plot(points, [value / 1e9 for value in row], marker=".", linewidth=1, color=colours[band], label=label)
        gains.plot(middles, [value / 1e6 for value in segment_gains(row)], marker=".", linewidth=1,
                   color=colours[band], label=label)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.legend(title="band", fontsize=7, title_fontsize=7, loc="upper left")
    gains.axhspan(100, 150, color="0.9", zorder=0)
    gains.set_xlabel("vtune, segment centre (V)")
    gains.set_ylabel("local gain (MHz/V)")
    gains.set_title("gain of each 0.1 V segment", fontsize=9)
    for panel in (axes, gains):
        panel.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tuning curves of the vco_tuning bench as CSV and PNG.")
    parser.add_argument("log", help="run.log of the vco_tuning bench")
    parser.add_argument("--csv", default=str(spice.ROOT / "build/vco/tuning.csv"))
    parser.add_argument("--png", default=str(spice.ROOT / "doc/figures/tuning.png"))
    parser.add_argument("--title", default="vco_tuning, extracted tank, typical corner")
    arguments = parser.parse_args(argv)
    try:
        curves, kvco = read_curves(arguments.log)
        read_segments(arguments.log, curves)
        early, late = read_settling(arguments.log)
    except SimulationError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    write_csv(Path(arguments.csv), curves, kvco)
    plot(Path(arguments.png), curves, arguments.title)
    print(f"settling: early {early:.6e} Hz, late {late:.6e} Hz, step {settling_error(early, late):+.1e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
