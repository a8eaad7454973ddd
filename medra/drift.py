"""Where the band that the search picks at one supply and temperature locks at another."""

import argparse
import dataclasses
import sys
from dataclasses import dataclass

import numpy as np

from medra import design, model
from medra.bands import Bands
from medra.model import ModelError, ParameterError


@dataclass
class Point:
    ratio: float
    spread: str
    band: int
    frequency: float
    vctrl_chosen: float
    vctrl_moved: float
    # Hz above the band's highest frequency in the window (positive) or below its lowest (negative)
    shortfall: float

    @property
    def outside(self):
        return self.shortfall != 0.0


def ratios(step=0.01):
    low, high = design.RATIO_RANGE
    return np.round(np.arange(low, high + step / 2, step), 6)


def points(chosen, moved, step=0.01, low=design.VCTRL_LOW, high=design.VCTRL_HIGH):
    """Every lock point of the ratio range and the spread, with the band searched under `chosen`
    and the lock read on `moved`'s curve of that band.

    A point that leaves the window keeps the voltage of the curve's straight extension, which only
    says how far past the end it lies; the shortfall is the figure to judge.
    """
    chosen_curves = model.whole(model.tuning(chosen))
    moved_curves = model.whole(model.tuning(moved))
    if chosen.f_ref != moved.f_ref:
        raise ParameterError(f"reference frequencies differ: {chosen.f_ref} and {moved.f_ref}")
    result = []
    for ratio in ratios(step):
        band = model.search_band(chosen, ratio, chosen_curves)
        for spread, share in (("top", 1.0), ("bottom", 1 - design.SPREAD_DEPTH)):
            frequency = float(ratio) * share * chosen.f_ref
            lowest, highest = moved_curves[band].window(low, high)
            if frequency > highest:
                shortfall = frequency - highest
            elif frequency < lowest:
                shortfall = frequency - lowest
            else:
                shortfall = 0.0
            result.append(Point(float(ratio), spread, band, frequency,
                                chosen_curves[band].lock_point(frequency),
                                moved_curves[band].lock_point(frequency), shortfall))
    return result


def worst(found):
    """The highest and the lowest lock point after the move, and the point furthest outside the window."""
    if not found:
        raise ValueError("no lock points")
    highest = max(found, key=lambda point: point.vctrl_moved)
    lowest = min(found, key=lambda point: point.vctrl_moved)
    furthest = max(found, key=lambda point: abs(point.shortfall))
    return highest, lowest, furthest


def band_shift(chosen, moved, vctrl):
    """Relative frequency change of every band at one control voltage, from `chosen` to `moved`."""
    before = model.whole(model.tuning(chosen))
    after = model.whole(model.tuning(moved))
    return np.array([float(after[band](vctrl)) / float(before[band](vctrl)) - 1 for band in range(model.BANDS)])


def band_steps(parameters, vctrl):
    """Relative step from each band to the next one down in frequency, at one control voltage."""
    curves = model.whole(model.tuning(parameters))
    values = np.array([float(curve(vctrl)) for curve in curves])
    return values[:-1] / values[1:] - 1


def frozen_lock_points(chosen, moved, step=0.01):
    """The model's lock points of a chip whose band and pump code were set under `chosen` and which then locks
    under `moved`, with bandwidth and phase margin from moved's pump, filter with its loads, and gain."""
    chosen_curves = model.whole(model.tuning(chosen))
    moved_curves = model.whole(model.tuning(moved))
    found = []
    for ratio in ratios(step):
        band = model.search_band(chosen, ratio, chosen_curves)
        code, calibrated = model.pump_setting(chosen, ratio, band, chosen_curves)
        for spread in ("top", "bottom"):
            point = model.LockPoint(float(ratio), spread, band, code, 0.0, 0.0, calibrated)
            point.vctrl = moved_curves[band].lock_point(point.locked_ratio * moved.f_ref)
            point.kvco = float(moved_curves[band].slope(point.vctrl))
            point.c2 = float(moved.c2_at(point.vctrl))
            found.append(point)
    gaining = [point for point in found if point.kvco > 0]
    if gaining:
        bandwidth, margin = model.crossover(moved, [moved.icp(point.code) for point in gaining],
                                            [point.kvco for point in gaining], [point.locked_ratio for point in gaining],
                                            [point.c2 for point in gaining])
        for point, fc, pm in zip(gaining, bandwidth, margin):
            point.bandwidth, point.phase_margin = float(fc), float(pm)
    return found


def model_rows(chosen, moved, dynamics=True):
    """The model's rows, as model.evaluate names them, for the chip of frozen_lock_points.

    The wake precharges to moved's own mid tap, since the ladder runs where the chip is. With
    dynamics, the relock and spread runs of the model follow at the frozen settings.
    """
    moved_curves = model.whole(model.tuning(moved))
    f_low, f_high, overlap = model.coverage(moved_curves)
    rows = [("f_low_ghz", f_low / 1e9), ("f_high_ghz", f_high / 1e9), ("band_overlap", overlap)]
    found = frozen_lock_points(chosen, moved)
    narrowest = model.worst(found, "bandwidth", min)
    widest = model.worst(found, "bandwidth", max)
    least = model.worst(found, "phase_margin", min)
    rows += [("bandwidth_mhz", narrowest.bandwidth / 1e6), ("bandwidth_mhz", widest.bandwidth / 1e6),
             ("phase_margin_deg", least.phase_margin)]
    rows += model.where("bandwidth_min", narrowest) + model.where("bandwidth_max", widest)
    rows += model.where("phase_margin_min", least)
    rows += [("lock_vctrl_min", min(point.vctrl for point in found)),
             ("lock_vctrl_max", max(point.vctrl for point in found)),
             ("lock_gain_min_mhz", min(point.kvco for point in found) / 1e6),
             ("calibration_failures", len({point.ratio for point in found if not point.calibrated}))]
    if not dynamics:
        return rows

    cases = [max(found, key=lambda point: model.start_error(moved, point, moved_curves)),
             min(found, key=lambda point: model.start_error(moved, point, moved_curves))]
    for point in cases:
        rows.append(("relock_us", model.relock(moved, point.band, point.code, point.locked_ratio,
                                               curves=moved_curves)[0] * 1e6))
    for ratio in model.SPREAD_RATIOS:
        point = next(point for point in found if abs(point.ratio - ratio) < 1e-9)
        depth, error = model.spread(moved, ratio, point.band, point.code, curves=moved_curves)
        rows += [("spread_depth_pct", 100 * depth), ("profile_error_pct", error)]
    return rows


class PumpGrid:
    """The pump's up and down currents at every code over a grid of control voltages, linear between them and
    held at the ends."""

    def __init__(self, volts, currents):
        self.volts = np.asarray(volts, dtype=float)
        if self.volts.ndim != 1 or self.volts.size < 2 or np.any(np.diff(self.volts) <= 0):
            raise ParameterError(f"pump grid voltages must rise, two or more: {volts}")
        self.up, self.down = {}, {}
        for code in range(model.CODES):
            try:
                pairs = np.array([currents[index][code] for index in range(self.volts.size)], dtype=float)
            except (KeyError, IndexError, TypeError, ValueError):
                raise ParameterError(f"pump grid has no currents of code {code} at every voltage") from None
            if pairs.shape != (self.volts.size, 2) or not np.all(np.isfinite(pairs)) or np.any(pairs <= 0):
                raise ParameterError(f"pump grid currents of code {code} must be positive pairs")
            self.up[code], self.down[code] = pairs[:, 0], pairs[:, 1]

    def at(self, code, vctrl):
        """(up, down) at a code and control voltage."""
        return (float(np.interp(vctrl, self.volts, self.up[code])),
                float(np.interp(vctrl, self.volts, self.down[code])))


def pumped(parameters, code, up, down):
    """The parameters with one code's pump currents replaced."""
    icp_up, icp_dn = list(parameters.icp_up), list(parameters.icp_dn)
    icp_up[code], icp_dn[code] = up, down
    return dataclasses.replace(parameters, icp_up=icp_up, icp_dn=icp_dn)


def held_rows(chosen, moved, missing, step=0.01, pump=None):
    """The model's rows at every lock point of a chip searched and calibrated under `chosen` and run under
    `moved`: bandwidth, phase margin and the wake's relock at every lock point, spread at every ratio.

    With a PumpGrid of moved, every lock point takes the pump's currents at its own control voltage, and the
    largest up/down mismatch and the lowest mean current against the mid tap's are added. A ratio whose spread
    the model cannot run is left out and its reason added to `missing`.
    """
    moved_curves = model.whole(model.tuning(moved))
    found = frozen_lock_points(chosen, moved, step)
    setting = {id(point): moved for point in found}
    if pump is not None:
        mismatch, share = [], []
        for point in found:
            up, down = pump.at(point.code, point.vctrl)
            setting[id(point)] = pumped(moved, point.code, up, down)
            mismatch.append(200 * abs(up - down) / (up + down))
            share.append((up + down) / sum(pump.at(point.code, moved.taps[1])))
        gaining = [point for point in found if point.kvco > 0]
        if gaining:
            bandwidth, margin = model.crossover(moved, [setting[id(point)].icp(point.code) for point in gaining],
                                                [point.kvco for point in gaining],
                                                [point.locked_ratio for point in gaining],
                                                [point.c2 for point in gaining])
            for point, fc, pm in zip(gaining, bandwidth, margin):
                point.bandwidth, point.phase_margin = float(fc), float(pm)
    narrowest = model.worst(found, "bandwidth", min)
    least = model.worst(found, "phase_margin", min)
    rows = [("bandwidth_mhz", narrowest.bandwidth / 1e6),
            ("bandwidth_mhz", model.worst(found, "bandwidth", max).bandwidth / 1e6),
            ("phase_margin_deg", least.phase_margin)]
    rows += model.where("bandwidth_min", narrowest) + model.where("phase_margin_min", least)
    outside = [point for point in found if not design.VCTRL_LOW <= point.vctrl <= design.VCTRL_HIGH]
    rows += [("lock_points_outside_window", len(outside)),
             ("lock_vctrl_min", min(point.vctrl for point in found)),
             ("lock_vctrl_max", max(point.vctrl for point in found)),
             ("lock_gain_min_mhz", min(point.kvco for point in found) / 1e6),
             ("calibration_failures", len({point.ratio for point in found if not point.calibrated}))]

    if pump is not None:
        rows += [("pump_mismatch_max_pct", max(mismatch)), ("pump_current_min_share", min(share))]

    bound = model.relock_bound(moved)
    times = [model.relock(setting[id(point)], point.band, point.code, point.locked_ratio, curves=moved_curves)[0]
             for point in found]
    slowest = int(np.argmax(times))
    rows += [("relock_us", min(times[slowest], bound) * 1e6),
             ("relock_unsettled", sum(1 for time in times if time >= bound))]
    rows += model.where("relock_worst", found[slowest])

    depths, errors = [], []
    for point in found[::2]:
        try:
            depth, error = model.spread(setting[id(point)], point.ratio, point.band, point.code, curves=moved_curves)
        except model.ModelError as failure:
            missing.append(f"no spread at {point.ratio:.2f}: {failure}")
            continue
        depths.append(100 * depth)
        errors.append(error)
    if depths:
        rows += [("spread_depth_pct", min(depths)), ("spread_depth_pct", max(depths)),
                 ("profile_error_pct", max(errors))]
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock points of bands searched under one set of parameters "
                                                 "and locked under another.")
    parser.add_argument("chosen", help="bands.json or parameters.json where the band is searched")
    parser.add_argument("moved", help="bands.json or parameters.json where the loop then locks")
    parser.add_argument("--model", action="store_true",
                        help="both files are the model bench's parameters.json: print the model's rows with the "
                             "band and pump code frozen from the search")
    arguments = parser.parse_args(argv)
    try:
        chosen = Bands.load(arguments.chosen)
        moved = Bands.load(arguments.moved)
        found = points(chosen, moved)
        highest, lowest, furthest = worst(found)
        shift = band_shift(chosen, moved, chosen.taps[1])
        steps = band_steps(chosen, chosen.taps[1])
    except (ParameterError, OSError, ValueError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1

    outside = [point for point in found if point.outside]
    print(f"lock_points = {len(found)}")
    print(f"outside_window = {len(outside)}")
    print(f"highest_vctrl_v = {highest.vctrl_moved:.4f}")
    print(f"highest_at = {highest.ratio:.2f} {highest.spread} band {highest.band}, "
          f"{highest.vctrl_chosen:.4f} V before")
    print(f"lowest_vctrl_v = {lowest.vctrl_moved:.4f}")
    print(f"lowest_at = {lowest.ratio:.2f} {lowest.spread} band {lowest.band}, {lowest.vctrl_chosen:.4f} V before")
    print(f"largest_shortfall_mhz = {furthest.shortfall / 1e6:.3f}")
    print(f"largest_shortfall_at = {furthest.ratio:.2f} {furthest.spread} band {furthest.band}")
    if outside:
        print(f"outside_ratios = {min(point.ratio for point in outside):.2f} to "
              f"{max(point.ratio for point in outside):.2f}")
    print(f"band_shift_at_mid_tap_pct = {100 * shift.min():.3f} to {100 * shift.max():.3f}")
    print(f"band_step_at_mid_tap_pct = {100 * steps.min():.3f} to {100 * steps.max():.3f}")
    if arguments.model:
        try:
            rows = model_rows(model.Parameters.load(arguments.chosen), model.Parameters.load(arguments.moved))
        except (ParameterError, ModelError, OSError, ValueError) as error:
            print(f"drift: {error}", file=sys.stderr)
            return 1
        for name, value in rows:
            print(f"model.{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
