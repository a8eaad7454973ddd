"""Tuning of every band at six control voltages, the precharge taps, the varactor's C-V midpoint and the pump
about the lock points at one corner, judged as the loop uses them: coverage, gain about the mid tap, the band
and pump code that the logic's rules give over the ratio range, and the pump's current at every lock point."""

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

from medra import characterise, design, model, spice
from medra.measure import MeasureError
from medra.model import ParameterError
from medra.spice import SimulationError

# one point below the window, where the slowest corners lock
POINTS = [0.10, 0.25, 0.40, 0.55, 0.70, 0.85]
CV_STEP = 0.01
CV_FREQUENCY = 3.7e9
PUMP_STEP = 0.05
# every lock point's pump currents within this share of their values at the mid tap
PUMP_TOLERANCE = 0.01
# the band whose common mode at the mid tap sets the varactor's C-V
CV_BAND = 8
BAND_GROUPS = [range(0, 8), range(8, 16)]
WORKERS = 2


@dataclass
class Bands:
    f_ref: float
    curves: list
    taps: tuple
    corner: str = ""
    # varactor's C-V midpoint (V), and {vctrl: {code: (up, down)}} of the pump in A
    cv_midpoint: float = None
    pump: dict = None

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
        if self.cv_midpoint is not None and (not isinstance(self.cv_midpoint, (int, float))
                                             or not math.isfinite(self.cv_midpoint)):
            raise ParameterError(f"the C-V midpoint must be a number, not {self.cv_midpoint!r}")
        if self.pump is not None:
            self.pump = pump_table(self.pump)

    def save(self, path):
        pump = None if self.pump is None else {
            f"{vctrl:.4f}": {str(code): list(pair) for code, pair in codes.items()} for vctrl, codes in self.pump.items()}
        Path(path).write_text(json.dumps({"f_ref": self.f_ref, "curves": self.curves, "taps": list(self.taps),
                                          "corner": self.corner, "cv_midpoint": self.cv_midpoint, "pump": pump},
                                         indent=1))

    @classmethod
    def load(cls, path):
        """Bands from this module's file or from the model bench's parameters.json."""
        try:
            data = json.loads(Path(path).read_text())
            return cls(data["f_ref"], data["curves"], data["taps"], data.get("corner", ""),
                       data.get("cv_midpoint"), data.get("pump"))
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: {error}") from None
        except (KeyError, TypeError) as error:
            raise ParameterError(f"{path}: no {error}") from None


def pump_table(table):
    """{vctrl: {code: (up, down)}} with numbers for keys, every current positive and every voltage the same codes."""
    try:
        found = {float(vctrl): {int(code): tuple(float(value) for value in pair) for code, pair in codes.items()}
                 for vctrl, codes in table.items()}
    except (AttributeError, TypeError, ValueError):
        raise ParameterError(f"pump currents must be {{vctrl: {{code: (up, down)}}}}, not {table!r}") from None
    if len(found) < 2:
        raise ParameterError("pump currents need two control voltages or more")
    codes = None
    for vctrl, currents in sorted(found.items()):
        if codes is not None and set(currents) != codes:
            raise ParameterError(f"pump at {vctrl} V holds codes {sorted(currents)}, not {sorted(codes)}")
        codes = set(currents)
        for code, pair in currents.items():
            if len(pair) != 2 or not all(math.isfinite(value) and value > 0 for value in pair):
                raise ParameterError(f"pump at {vctrl} V, code {code}: currents must be two positive numbers")
    return dict(sorted(found.items()))


def pump_current(table, code, vctrl):
    """(up, down) of a code at a control voltage, linear between the measured voltages; outside them it fails."""
    voltages = np.array(list(table))
    if not voltages[0] - 1e-9 <= vctrl <= voltages[-1] + 1e-9:
        raise ParameterError(f"no pump current measured at {vctrl:.4f} V ({voltages[0]:.3f} to {voltages[-1]:.3f} V)")
    if code not in table[voltages[0]]:
        raise ParameterError(f"no pump current measured at code {code}")
    return tuple(float(np.interp(vctrl, voltages, [table[level][code][half] for level in voltages]))
                 for half in (0, 1))


def pump_error(table, mid, found):
    """(largest share by which a lock point's up or down current leaves its value at the mid tap, the setting
    and the lock voltage where it does). Settings without a code are left to the calibration rows."""
    worst = None
    for setting in found:
        if setting.code is None:
            continue
        reference = pump_current(table, setting.code, mid)
        for vctrl in (setting.vctrl_top, setting.vctrl_bottom):
            current = pump_current(table, setting.code, vctrl)
            error = max(abs(value / base - 1) for value, base in zip(current, reference))
            if worst is None or error > worst[0]:
                worst = (error, setting, vctrl)
    if worst is None:
        raise ParameterError("no calibrated lock point to judge the pump at")
    return worst


def cv_midpoint(voltages, capacitance):
    """Control voltage at which the capacitance has fallen halfway from its value at the first point to that at
    the last, on the first crossing."""
    voltages, capacitance = np.asarray(voltages, dtype=float), np.asarray(capacitance, dtype=float)
    if voltages.ndim != 1 or voltages.shape != capacitance.shape or voltages.size < 3:
        raise MeasureError("a C-V needs equal lists of three or more points")
    if np.any(np.diff(voltages) <= 0) or not np.all(np.isfinite(capacitance)):
        raise MeasureError("C-V voltages must rise and capacitances be finite")
    if not capacitance[0] > capacitance[-1]:
        raise MeasureError(f"the capacitance does not fall over the C-V ({capacitance[0]:.4g} to {capacitance[-1]:.4g} F)")
    half = (capacitance[0] + capacitance[-1]) / 2
    below = np.nonzero(capacitance <= half)[0][0]
    fall = capacitance[below - 1] - capacitance[below]
    return float(voltages[below - 1] + (voltages[below] - voltages[below - 1]) * (capacitance[below - 1] - half) / fall)


def lock_gains(bands, found):
    """The oscillator's gain (Hz/V) at each lock point, top and bottom of the spread."""
    curves = model.whole(model.tuning(bands))
    return [float(curves[setting.band].slope(vctrl)) for setting in found
            for vctrl in (setting.vctrl_top, setting.vctrl_bottom)]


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
    mid = bands.taps[1]
    rows += [("lock_below_mid_max_v", max(mid - value for value in voltages)),
             ("lock_above_mid_max_v", max(value - mid for value in voltages)),
             ("lock_gain_min_mhz", min(lock_gains(bands, found)) / 1e6)]
    if bands.cv_midpoint is not None:
        rows += [("cv_midpoint_v", bands.cv_midpoint), ("mid_tap_from_cv_midpoint_v", mid - bands.cv_midpoint)]
    if bands.pump is not None:
        error, setting, vctrl = pump_error(bands.pump, mid, found)
        rows += [("pump_error_max_pct", 100 * error), ("pump_error_ratio", setting.ratio),
                 ("pump_error_code", setting.code), ("pump_error_vctrl", vctrl)]
    return rows


def sweep_common_mode(corner, band, name, vctrl):
    """The tank's common mode of one band at a control voltage, linear between the sweep's points."""
    found = spice.read_log(corner.folder / name / "tuning_sweep.log")
    names = [f"common_b{band}_v{point}" for point in range(len(POINTS))]
    missing = [key for key in names if key not in found]
    if missing:
        raise SimulationError(f"tuning_sweep printed no {', '.join(missing[:3])}")
    return float(np.interp(vctrl, POINTS, [found[key] for key in names]))


def varactor_cv(corner, common):
    """The varactor's C-V midpoint with the tank's sides held at the common mode."""
    count = int(round(corner.vdd / CV_STEP)) + 1
    log = corner.run("varactor_cv", "varactor_cv", {"common": round(common, 6), "cv_step": CV_STEP,
                                                    "cv_count": count, "frequency": CV_FREQUENCY})
    found = spice.values(log)
    try:
        voltages = [found[f"cv_v{point}"] for point in range(count)]
        capacitance = [found[f"cv_c{point}"] for point in range(count)]
    except KeyError as missing:
        raise SimulationError(f"varactor_cv printed no {missing}") from None
    return cv_midpoint(voltages, capacitance)


def pump_grid(low, high, mid, step=PUMP_STEP):
    """Control voltages that span the lock points on a grid of step, with the mid tap among them."""
    first, last = math.floor(min(low, mid) / step) * step, math.ceil(max(high, mid) / step) * step
    levels = {round(float(level), 4) for level in np.arange(first, last + step / 2, step)}
    return sorted(levels | {round(mid, 4)})


def measure(corner, workers=WORKERS):
    with ThreadPoolExecutor(workers) as pool:
        names = [f"tuning_{group[0]}_{group[-1]}" for group in BAND_GROUPS]
        sweeps = [pool.submit(characterise.tuning_sweep, corner, name, group, POINTS)
                  for name, group in zip(names, BAND_GROUPS)]
        taps = pool.submit(characterise.taps, corner).result()
        curves = {}
        for sweep in sweeps:
            curves.update(sweep.result()[0])
    if sorted(curves) != list(range(model.BANDS)):
        raise SimulationError(f"tuning curves of bands {sorted(curves)} only")
    bands = Bands(design.F_REF, [[list(POINTS), list(curves[band])] for band in range(model.BANDS)], tuple(taps),
                  corner.name)

    group = next(name for name, members in zip(names, BAND_GROUPS) if CV_BAND in members)
    bands.cv_midpoint = varactor_cv(corner, sweep_common_mode(corner, CV_BAND, group, bands.taps[1]))

    found = settings(bands)
    codes = [setting.code for setting in found if setting.code is not None]
    if not codes:
        raise SimulationError("no ratio calibrates, so the pump cannot be judged at the lock points")
    voltages = [value for setting in found for value in (setting.vctrl_top, setting.vctrl_bottom)]
    levels = pump_grid(min(voltages), max(voltages), bands.taps[1])
    codes = range(min(codes), max(codes) + 1)
    with ThreadPoolExecutor(workers) as pool:
        runs = {level: pool.submit(characterise.pump, corner, codes, level, f"pump_{index}")
                for index, level in enumerate(levels)}
        bands.pump = pump_table({level: run.result() for level, run in runs.items()})
    return bands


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
    if bands.pump is None:
        print(f"note: {arguments.read} holds no pump currents about the lock points, so the pump is not judged there")
    print(f"cpu_total_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + clock.process_time():.1f}")
    print(f"wall_s = {clock.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, ParameterError, OSError, ValueError) as error:
        print(f"bands bench failed: {error}", file=sys.stderr)
        sys.exit(1)
