"""Tuning of every band at five control voltages and the precharge taps at one corner, judged as the
loop uses them: coverage, gain about the mid tap, and the band and pump code that the logic's rules
give over the ratio range."""

import argparse
import json
import math
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from medra import characterise, design, model
from medra.measure import MeasureError
from medra.model import ParameterError
from medra.spice import SimulationError

POINTS = [0.25, 0.40, 0.55, 0.70, 0.85]
BAND_GROUPS = [range(0, 8), range(8, 16)]
WORKERS = 2


@dataclass
class Bands:
    f_ref: float
    curves: list
    taps: tuple
    corner: str = ""

    def __post_init__(self):
        if not isinstance(self.f_ref, (int, float)) or not math.isfinite(self.f_ref) or self.f_ref <= 0:
            raise ParameterError(f"f_ref must be a positive number, not {self.f_ref!r}")
        try:
            taps = tuple(float(tap) for tap in self.taps)
        except (TypeError, ValueError):
            raise ParameterError(f"taps must be numbers, not {self.taps!r}") from None
        if len(taps) != 3 or not all(math.isfinite(tap) for tap in taps) or not 0 < taps[0] < taps[1] < taps[2]:
            raise ParameterError(f"taps must be three rising positive voltages, not {self.taps!r}")
        self.taps = taps
        if not isinstance(self.curves, (list, tuple)) or len(self.curves) != model.BANDS:
            raise ParameterError(f"curves must hold {model.BANDS} bands")
        for band, curve in enumerate(self.curves):
            try:
                vctrl, frequency = (np.array(values, dtype=float) for values in curve)
            except (TypeError, ValueError):
                raise ParameterError(f"band {band}: a curve is a pair of number lists") from None
            if vctrl.ndim != 1 or vctrl.shape != frequency.shape or vctrl.size < 2:
                raise ParameterError(f"band {band}: voltages and frequencies must be equal lists of two or more")
            if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
                raise ParameterError(f"band {band}: values that are not finite")
            if np.any(np.diff(vctrl) <= 0) or np.any(frequency <= 0):
                raise ParameterError(f"band {band}: voltages must rise and frequencies be positive")

    def save(self, path):
        Path(path).write_text(json.dumps({"f_ref": self.f_ref, "curves": self.curves, "taps": list(self.taps),
                                          "corner": self.corner}, indent=1))

    @classmethod
    def load(cls, path):
        """Bands from this module's file or from the model bench's parameters.json."""
        try:
            data = json.loads(Path(path).read_text())
            return cls(data["f_ref"], data["curves"], data["taps"], data.get("corner", ""))
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: {error}") from None
        except (KeyError, TypeError) as error:
            raise ParameterError(f"{path}: no {error}") from None


def chord_gains(bands, low, high):
    """Each band's gain in Hz/V on the chord from low to high."""
    curves = model.whole(model.tuning(bands))
    return np.array([(float(curve(high)) - float(curve(low))) / (high - low) for curve in curves])


@dataclass
class Setting:
    ratio: float
    band: int
    code: int
    vctrl_top: float
    vctrl_bottom: float


def settings(bands, step=0.01):
    """The searched band, the calibrated code (None where calibration fails) and the lock points at the
    top and bottom of the spread, for every ratio."""
    curves = model.whole(model.tuning(bands))
    low, high = design.RATIO_RANGE
    found = []
    for ratio in np.round(np.arange(low, high + step / 2, step), 6):
        band = model.search_band(bands, ratio, curves)
        code = model.calibrate(bands, ratio, band, curves)
        top = float(ratio) * bands.f_ref
        found.append(Setting(float(ratio), band, code, curves[band].lock_point(top),
                             curves[band].lock_point(top * (1 - design.SPREAD_DEPTH))))
    return found


def figures(bands):
    """(name, value) pairs that judge the bands for the loop."""
    curves = model.whole(model.tuning(bands))
    f_low, f_high, overlap = model.coverage(curves)
    rows = [("f_low_ghz", f_low / 1e9), ("f_high_ghz", f_high / 1e9), ("band_overlap", overlap)]
    for name, (low, high) in (("low_chord", bands.taps[:2]), ("high_chord", bands.taps[1:])):
        gains = chord_gains(bands, low, high)
        rows += [(f"kvco_{name}_min_mhz", gains.min() / 1e6), (f"kvco_{name}_max_mhz", gains.max() / 1e6)]

    found = settings(bands)
    codes = [setting.code for setting in found if setting.code is not None]
    voltages = [value for setting in found for value in (setting.vctrl_top, setting.vctrl_bottom)]
    rows += [
        ("calibration_failures", sum(setting.code is None for setting in found)),
        ("band_first", min(setting.band for setting in found)),
        ("band_last", max(setting.band for setting in found)),
        ("lock_vctrl_min", min(voltages)),
        ("lock_vctrl_max", max(voltages)),
        ("lock_points_outside_window",
         sum(not design.VCTRL_LOW <= value <= design.VCTRL_HIGH for value in voltages)),
    ]
    if codes:
        rows += [("code_min", min(codes)), ("code_max", max(codes))]
    return rows


def measure(corner, workers=WORKERS):
    with ThreadPoolExecutor(workers) as pool:
        sweeps = [pool.submit(characterise.tuning_sweep, corner, f"tuning_{group[0]}_{group[-1]}", group, POINTS)
                  for group in BAND_GROUPS]
        curves = {}
        for sweep in sweeps:
            curves.update(sweep.result()[0])
    taps = characterise.taps(corner)
    if sorted(curves) != list(range(model.BANDS)):
        raise SimulationError(f"tuning curves of bands {sorted(curves)} only")
    return Bands(design.F_REF, [[list(POINTS), list(curves[band])] for band in range(model.BANDS)], tuple(taps),
                 corner.name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bands and taps measured at the signoff corner, or read from a "
                                                 "file, and judged by the logic's rules.")
    parser.add_argument("--read", help="bands.json or the model bench's parameters.json, in place of measuring")
    arguments = parser.parse_args(argv)
    started = clock.time()
    if arguments.read:
        bands = Bands.load(arguments.read)
    else:
        corner = characterise.Corner()
        bands = measure(corner)
        bands.save(corner.folder / "bands.json")
    for band, (_, frequency) in enumerate(bands.curves):
        for point, value in enumerate(frequency):
            print(f"f_b{band}_v{point}_ghz = {value / 1e9:.6f}")
    for name, tap in zip(("low", "mid", "high"), bands.taps):
        print(f"tap_{name} = {tap:.5f}")
    for name, value in figures(bands):
        print(f"{name} = {value:.6g}")
    print(f"cpu_total_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + clock.process_time():.1f}")
    print(f"wall_s = {clock.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, ParameterError, OSError, ValueError) as error:
        print(f"bands bench failed: {error}", file=sys.stderr)
        sys.exit(1)
