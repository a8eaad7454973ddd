import argparse
import dataclasses
import functools
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from medra import characterise, drift, measure, model, model_bench, spice
from medra.measure import MeasureError
from medra.spice import SimulationError

# The oscillator at slow transistors and -40 C still rises by 1.6% for 300 ns after its start (doc/failures.rst,
# "Oscillator still rising after start-up at slow and cold"), and after a band step there it settles with a time
# constant near 25 ns, so the first band is held for SETTLE after the start-up kick and every later band for
# BAND_HOLD after its step before their first points are counted. One run a temperature holds every band.
SETTLE = 400e-9
BAND_HOLD = 120e-9
EDGE = 50e-12
GROUPS = [range(0, 16)]
# the pump about every lock point, which the drift can carry below the window
PUMP_VOLTS = [0.05, 0.15, 0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85]
WORKERS = 2
# PWL corners on one deck line
CORNERS_PER_LINE = 6


@dataclasses.dataclass(frozen=True)
class Window:
    """Rises counted from `begin` for one point, all of them before `end`, where the point's level ends."""
    band: int
    point: int
    vctrl: float
    begin: float
    end: float


def plan(bands, points, sweep=model_bench.SWEEP, settle=SETTLE, band_hold=BAND_HOLD):
    """([(time, band, vctrl)] from which each level holds, [Window], stop) of one settled run.

    The first band holds its first point for `settle` from time zero, every later band its first point
    for `band_hold` after its step, and every later point holds for the sweep's hold. Each point is
    counted from the sweep's lead after the start of its last hold.
    """
    bands, points = list(bands), list(points)
    if not bands or not points or min(settle, band_hold) < sweep.hold or sweep.lead >= sweep.hold:
        raise ValueError("a settled sweep needs bands, points, and holds longer than the counting lead")
    levels, windows, time = [], [], 0.0
    for index, band in enumerate(bands):
        first = settle if index == 0 else band_hold
        for point, vctrl in enumerate(points):
            levels.append((time, band, vctrl))
            time += first if point == 0 else sweep.hold
            windows.append(Window(band, point, vctrl, time - sweep.hold + sweep.lead, time))
    return levels, windows, time


def pwl(name, node, corners_in_time, edge=EDGE):
    """A PWL source NAME from NODE to ground that steps to each (time, value) within `edge`."""
    (start, level), *rest = corners_in_time
    if start != 0.0:
        raise ValueError("the first level must start at time zero")
    corners = [(0.0, level)]
    for time, value in rest:
        if value != corners[-1][1]:
            corners += [(time, corners[-1][1]), (time + edge, value)]
    if len(corners) == 1:
        corners.append((1.0, level))
    pairs = [f"{time:.6g} {value:.6g}" for time, value in corners]
    lines = [" ".join(pairs[index:index + CORNERS_PER_LINE]) for index in range(0, len(pairs), CORNERS_PER_LINE)]
    return f"{name} {node} 0 pwl({lines[0]}" + "".join(f"\n+ {line}" for line in lines[1:]) + ")\n"


def sources(levels, vdd):
    """schedule.sp: the band bits and the control voltage of a plan."""
    text = "".join(pwl(f"vb{bit}", f"b{bit}_drive", [(time, vdd * ((band >> bit) & 1)) for time, band, _ in levels])
                   for bit in range(4))
    return text + pwl("vforce", "force", [(time, vctrl) for time, _, vctrl in levels])


def window_mean(time, signal, start, stop, samples=1001):
    return float(np.mean(np.interp(np.linspace(start, stop, samples), time, signal)))


def read_points(waves, windows, cycles):
    """[(frequency, tank common mode)] of each window, `cycles` rises from its begin, and the start-up time.

    The start-up time runs from time zero to the first rise through 90% of the swing of the first count.
    """
    for name in ("time", "v(outp)", "v(outn)", "v(vctrl)", "v(xvco.p)", "v(xvco.n)"):
        if name not in waves:
            raise MeasureError(f"the settled sweep wrote no {name}")
    # ngspice can write a breakpoint's time twice; the later point stands
    kept = np.append(np.diff(waves["time"]) > 0, True)
    time = waves["time"][kept]
    osc = (waves["v(outp)"] - waves["v(outn)"])[kept]
    middle = (0.5 * (waves["v(xvco.p)"] + waves["v(xvco.n)"]))[kept]
    vctrl = waves["v(vctrl)"][kept]
    rises = measure.crossings(time, osc, 0.0)
    found = []
    for window in windows:
        after = rises[(rises > window.begin) & (rises < window.end)]
        if after.size < cycles:
            raise MeasureError(f"band {window.band} point {window.point} has {after.size} rises inside its "
                               f"count, {cycles} needed")
        first, last = after[0], after[cycles - 1]
        applied = window_mean(time, vctrl, first, last)
        if abs(applied - window.vctrl) > 1e-3:
            raise MeasureError(f"band {window.band} point {window.point} was counted at {applied:.4f} V, "
                               f"not {window.vctrl:.4f} V")
        found.append(((cycles - 1) / (last - first), window_mean(time, middle, first, last)))

    first = windows[0]
    span = (time >= first.begin) & (time <= first.end)
    swing = float(np.max(osc[span])) if np.any(span) else 0.0
    started = measure.crossings(time, osc, 0.9 * swing) if swing > 0 else np.array([])
    if started.size == 0 or started[0] >= first.begin:
        raise MeasureError(f"band {first.band} did not start before its first count")
    return found, float(started[0])


def rising(values, step=1.0):
    """The values with every one that fails to rise held `step` above the one before, and how many were held.

    At -40 C a settled curve peaks near 0.7 V and falls by up to 300 ppm above it. The model needs a rising
    curve, so the points past the peak are held there, where the loop has no gain, and the count is printed.
    """
    held, count = [], 0
    for value in values:
        if held and value <= held[-1]:
            value, count = held[-1] + step, count + 1
        held.append(float(value))
    return held, count


def settled_sweep(corner, bands, label="", points=model_bench.POINTS, sweep=model_bench.SWEEP):
    """({band: [frequency]}, {first band: start-up time}, {band: [tank common mode]}) from one settled run.

    Prints how many points were held at their band's peak, under the label.
    """
    bands = list(bands)
    name = f"settled_{bands[0]}_{bands[-1]}"
    levels, windows, stop = plan(bands, points, sweep, SETTLE, BAND_HOLD)
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "schedule.sp").write_text(sources(levels, corner.vdd))
    corner.run("settled_sweep", name, {"stop": f"{stop:.6g}", "step_max": sweep.step})
    try:
        found, started = read_points(measure.read_raw(folder / "settled_sweep.raw"), windows, sweep.cycles)
    except MeasureError as error:
        raise SimulationError(f"{name}: {error}") from None
    curves = {band: [] for band in bands}
    commons = {band: [] for band in bands}
    for window, (frequency, common) in zip(windows, found):
        curves[window.band].append(frequency)
        commons[window.band].append(common)
    held = 0
    for band in bands:
        curves[band], count = rising(curves[band])
        held += count
    print(f"points_held_at_peak{label} = {held}")
    sys.stdout.flush()
    return curves, {bands[0]: started}, commons


class AtTemperature:
    """The corner's decks at another temperature: its models, supply, passives and cells, with .temp replaced."""

    def __init__(self, corner, temp):
        self.name = f"{corner.name}_at_{temp:g}"
        self.vdd = corner.vdd
        self.folder = corner.folder / f"at_{temp:g}"
        self.includes = corner.includes + f".temp {temp:g}\n"

    run = characterise.Corner.run


def measure_end(place, workers, temp):
    """(model parameters, pump grid) of one end of the range."""
    curves_of = functools.partial(settled_sweep, label=f"_{temp_label(temp)}")
    parameters, _ = model_bench.measure_parameters(place, workers, curves_of=curves_of, groups=GROUPS)
    currents = [characterise.pump(place, range(model.CODES), volts, name=f"pump_{volts:g}") for volts in PUMP_VOLTS]
    return parameters, drift.PumpGrid(PUMP_VOLTS, currents)


def temp_label(temp):
    """A figure name's part for a temperature: 125 C is 125c, -40 C is m40c."""
    return f"{temp:g}c".replace("-", "m")


def directions(here, there):
    """((name, searched, locked), ...) for both ways and for each end on its own, named from the hotter and
    colder of two (temp, parameters)."""
    if here[0] == there[0]:
        raise ValueError(f"both ends are at {here[0]:g} C")
    hot, cold = (here[1], there[1]) if here[0] > there[0] else (there[1], here[1])
    return (("hot_to_cold", hot, cold), ("cold_to_hot", cold, hot), ("hot_to_hot", hot, hot), ("cold_to_cold", cold, cold))


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model's rows of a chip searched and calibrated at one end of "
                                                 "the temperature range and run at the other, at one supply.")
    parser.add_argument("--other-temp", type=float, required=True,
                        help="the other end of the range, in C; the corner gives process, supply, passives and one end")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice processes side by side")
    arguments = parser.parse_args(argv)

    started = clock.time()
    corner = characterise.Corner()
    here_temp = spice.corner()["temp"]
    other = AtTemperature(corner, arguments.other_temp)
    share = max(1, arguments.workers // 2)
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(measure_end, place, share, temp)
                for place, temp in ((corner, here_temp), (other, arguments.other_temp))]
        here, there = (run.result() for run in runs)
    here[0].save(corner.folder / f"parameters_{here_temp:g}.json")
    there[0].save(corner.folder / f"parameters_{arguments.other_temp:g}.json")
    print(f"measure_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    sys.stdout.flush()

    failures = []
    for name, (searched, _), (locked, pump) in directions((here_temp, here), (arguments.other_temp, there)):
        shift = drift.band_shift(searched, locked, searched.taps[1])
        print(f"{name}_band_shift_at_mid_tap_pct = {100 * shift.min():.4f}")
        print(f"{name}_band_shift_at_mid_tap_pct = {100 * shift.max():.4f}")
        missing = []
        for row, value in drift.held_rows(searched, locked, missing, pump=pump):
            print(f"{name}_{row} = {value:.6g}")
        failures += [f"{name}: {reason}" for reason in missing]
        sys.stdout.flush()
    print(f"cpu_total_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + clock.process_time():.1f}")
    print(f"wall_s = {clock.time() - started:.1f}")
    if failures:
        raise model.ModelError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, model.ParameterError, model.ModelError, OSError, ValueError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
