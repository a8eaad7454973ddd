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


def read_curves(log_path):
    """Frequencies [band][point] in Hz and Kvco per band in Hz/V from a vco_tuning run.log."""
    path = Path(log_path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    error = spice.ERROR.search(text)
    if error:
        raise SimulationError(f"{path}: ngspice reported '{error.group(0).strip()}'")
    found = spice.values(text)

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


def write_csv(path, curves, kvco):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band"] + [f"f_{vtune:.2f}v_hz" for vtune in design.TUNING_POINTS] + ["kvco_hz_per_v"])
        for band, row in enumerate(curves):
            writer.writerow([band] + [f"{value:.6e}" for value in row] + [f"{kvco[band]:.6e}"])


def plot(path, curves, title):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=120)
    axes.axhspan(TARGET_HZ[0] / 1e9, TARGET_HZ[1] / 1e9, color="0.9", zorder=0)
    colours = plt.cm.viridis([band / (BANDS - 1) for band in range(BANDS)])
    for band, row in enumerate(curves):
        axes.plot(design.TUNING_POINTS, [value / 1e9 for value in row], marker=".", linewidth=1,
                  color=colours[band], label=f"{band}" if band in (0, BANDS // 2, BANDS - 1) else None)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(title="band", fontsize=7, title_fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tuning curves of the vco_tuning bench as CSV and PNG.")
    parser.add_argument("log", help="run.log of the vco_tuning bench")
    parser.add_argument("--csv", default=str(spice.ROOT / "build/vco/tuning.csv"))
    parser.add_argument("--png", default=str(spice.ROOT / "doc/figures/tuning.png"))
    parser.add_argument("--title", default="vco_tuning, schematic, typical corner")
    arguments = parser.parse_args(argv)
    try:
        curves, kvco = read_curves(arguments.log)
    except SimulationError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    write_csv(Path(arguments.csv), curves, kvco)
    plot(Path(arguments.png), curves, arguments.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
