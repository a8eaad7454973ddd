import argparse
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from medra import characterise, design, jitter, loop, model, spice
from medra.measure import MeasureError
from medra.spice import SimulationError

WORKERS = 2
CODES = 16
# lock band's curve around the lock point, for its voltage and the oscillator's gain there
LOCK_POINTS = 3
LOCK_STEP = 0.05
# C2 with its loads at the lock point and either side of it
LOAD_STEP = 0.05
DECK_LOGS = (("jitter_oscillator", "oscillator"), ("jitter_pump", "pump"), ("jitter_divider", "divider"))


def around(center, count, step):
    """`count` evenly spaced control voltages centred on `center`, which is rounded to the millivolt."""
    center = round(center, 3)
    return [round(center + step * (index - (count - 1) / 2), 4) for index in range(count)]


def lock_guess(voltages, frequencies, target):
    """Control voltage at which a band's measured points reach the target, straight on past the end points."""
    order = np.argsort(voltages)
    voltages, frequencies = np.asarray(voltages, dtype=float)[order], np.asarray(frequencies, dtype=float)[order]
    if voltages.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise SimulationError(f"the band does not tune upwards over {voltages.tolist()} V: {frequencies.tolist()}")
    if target <= frequencies[0]:
        pair = slice(0, 2)
    elif target >= frequencies[-1]:
        pair = slice(-2, None)
    else:
        upper = int(np.searchsorted(frequencies, target))
        pair = slice(upper - 1, upper + 1)
    (v0, v1), (f0, f1) = voltages[pair], frequencies[pair]
    return float(v0 + (target - f0) * (v1 - v0) / (f1 - f0))


def local_curve(points, frequencies, target):
    """Control voltage and gain at the target on the PCHIP curve through points that bracket it."""
    if np.any(np.diff(frequencies) <= 0):
        raise SimulationError(f"the band does not tune upwards over {points} V: {frequencies}")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise SimulationError(f"{target:.6g} Hz lies outside {frequencies[0]:.6g} to {frequencies[-1]:.6g} Hz")
    curve = model.Curve(points, frequencies)
    vctrl = curve.lock_point(target)
    kvco = float(curve.slope(vctrl))
    if kvco <= 0 or not design.VCTRL_LOW <= vctrl <= design.VCTRL_HIGH:
        raise jitter.JitterError(f"lock point {vctrl:.4f} V at {kvco / 1e6:.1f} MHz/V is unusable")
    return vctrl, kvco


def calibration(at_taps):
    """Tap counts at the spread's centre and the pump code that the calibration rule gives on them."""
    return loop.calibrate(None, at_taps)


def lock_band(corner, taps, workers):
    """Band, pump code, tank common mode and the lock point's voltage and gain, as the logic finds band and code.

    The search runs at the measured mid tap and the taps are counted at the spread's centre, the mid tap by
    the search itself and the outer ones by their own run, which keeps the tank for its common mode. The
    points around the lock point run beside it, centred where the nominal gain puts the lock point from the
    mid tap, and once more around the taps' own guess if they miss it.
    """
    target = design.N_NOMINAL * design.F_REF
    # one band at a time, since a second worker runs a band that the search may not ask for
    band, searched = characterise.search_band(corner, design.search_ratio() * design.F_REF, taps[1])
    points = around(taps[1] + (target - searched[band]) / design.KVCO_NOMINAL, LOCK_POINTS, LOCK_STEP)
    with ThreadPoolExecutor(workers) as pool:
        outer = pool.submit(characterise.tuning, corner, "tap_counts", [band], [taps[0], taps[2]], keep_tank=True)
        near = pool.submit(characterise.tuning, corner, "lock_points", [band], points)
        low, high = outer.result()[band]
        frequencies = near.result()[band]
    at_taps = [low, searched[band], high]
    counts, code = calibration(at_taps)
    tank_cm = characterise.tank_common_mode(corner, "tap_counts", band, 2)

    if not frequencies[0] <= target <= frequencies[-1]:
        guess = lock_guess(list(taps) + points, at_taps + frequencies, target)
        points = around(guess, LOCK_POINTS, LOCK_STEP)
        frequencies = characterise.tuning(corner, "lock_points_again", [band], points)[band]
    vctrl, kvco = local_curve(points, frequencies, target)
    return band, code, at_taps, counts, tank_cm, points, frequencies, vctrl, kvco


def blocks(corner, band, code, vctrl, tank_cm):
    """The pump at the lock code, the filter alone and with its loads, the detector's reset width, the divider's
    delay and the pump's and divider's noise decks, one deck after the other."""
    up, down = characterise.pump(corner, [code], vctrl)[code]
    filtered = characterise.filter_values(corner)
    points = around(vctrl, 3, LOAD_STEP)
    loads = [fit[2] for fit in characterise.filter_loads(corner, band, code, tank_cm, points)]
    width = characterise.reset_width(corner)
    edge = characterise.first_edge(corner, band, vctrl)
    jitter.run_pump(corner, code, vctrl)
    jitter.run_divider(corner)
    return (up, down), filtered, (points, loads), width, edge


def lock_parameters(corner, band, curve, halves, taps, resistance, filtered, loads, width, edge):
    """Parameters that hold the lock band's curve alone.

    Only the lock code's pump is measured, so every code holds its two currents to pass the parameters' checks;
    the estimate reads them from the lock point.
    """
    r1, c1, c2 = filtered
    first, delay = edge
    return model.Parameters(
        f_ref=design.F_REF,
        curves=[[list(curve[0]), list(curve[1])] if index == band else None for index in range(model.BANDS)],
        icp_up=[halves[0]] * CODES, icp_dn=[halves[1]] * CODES,
        r1=r1, c1=c1, c2=c2, taps=tuple(taps), precharge_resistance=resistance,
        divider_delay=delay, reset_width=width, restart_time=0.0, first_delay=first,
        corner=corner.name, c2_loaded=[list(loads[0]), list(loads[1])],
        source=f"python3 -m medra.jitter_bench at {corner.name}, lock band and lock code only")


def print_measured(taps, at_taps, counts, tank_cm, points, frequencies, parameters, lock):
    for name, tap, frequency, count in zip(("low", "mid", "high"), taps, at_taps, counts):
        print(f"tap_{name} = {tap:.5f}")
        print(f"f_tap_{name}_ghz = {frequency / 1e9:.6f}")
        print(f"count_tap_{name} = {count}")
    print(f"tank_cm = {tank_cm:.4f}")
    for index, (point, frequency) in enumerate(zip(points, frequencies)):
        print(f"lock_point_v{index} = {point:.4f}")
        print(f"f_lock_point_v{index}_ghz = {frequency / 1e9:.6f}")
    print(f"icp_up_ua = {lock.icp_up * 1e6:.4f}")
    print(f"icp_dn_ua = {lock.icp_down * 1e6:.4f}")
    print(f"filter_r1_kohm = {parameters.r1 / 1e3:.4f}")
    print(f"filter_c1_pf = {parameters.c1 * 1e12:.4f}")
    print(f"filter_c2_pf = {parameters.c2 * 1e12:.4f}")
    for index, capacitance in enumerate(parameters.c2_loaded[1]):
        print(f"c2_loaded_v{index}_pf = {capacitance * 1e12:.4f}")
    print(f"c2_lock_pf = {lock.c2 * 1e12:.4f}")
    print(f"reset_width_ps = {parameters.reset_width * 1e12:.1f}")
    print(f"divider_delay_ns = {parameters.divider_delay * 1e9:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The jitter estimate at the signoff corner, from the blocks that "
                                                 "it needs measured at the lock point of 29.6.")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice processes side by side")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be 1 or more")

    started = clock.time()
    corner = characterise.Corner()
    temp = spice.corner()["temp"]
    taps, resistance = characterise.taps_and_resistance(corner)
    band, code, at_taps, counts, tank_cm, points, frequencies, vctrl, kvco = lock_band(corner, taps, arguments.workers)

    # the oscillator's deck is the longest, so every other run shares the second worker
    f_osc = design.N_NOMINAL * design.F_REF
    with ThreadPoolExecutor(arguments.workers) as pool:
        kicks = pool.submit(jitter.run_oscillator, corner, band, vctrl, f_osc)
        side = pool.submit(blocks, corner, band, code, vctrl, tank_cm)
        halves, filtered, loads, width, edge = side.result()
        kicks.result()

    parameters = lock_parameters(corner, band, (points, frequencies), halves, taps, resistance, filtered, loads,
                                 width, edge)
    lock = jitter.Lock(design.N_NOMINAL, band, code, vctrl, kvco, sum(halves) / 2, f_osc, design.F_REF,
                       float(parameters.c2_at(vctrl)), *halves)
    parameters.save(corner.folder / "parameters.json")
    lock.save(corner.folder / "lock.json")
    print_measured(taps, at_taps, counts, tank_cm, points, frequencies, parameters, lock)
    sys.stdout.flush()

    began = resource.getrusage(resource.RUSAGE_SELF).ru_utime
    result = jitter.estimate(jitter.Saved(corner.folder, corner.vdd, temp), parameters, run=False, lock=lock)
    jitter.print_estimate(result)
    jitter.write_plot(corner.folder / "phase_noise.png", result)
    logs = [corner.folder / folder / f"{deck}.log" for folder, deck in DECK_LOGS]
    estimated = resource.getrusage(resource.RUSAGE_SELF).ru_utime - began
    print(f"jitter_cpu_s = {spice.logged_cpu(logs) + estimated:.1f}")
    print(f"cpu_total_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + clock.process_time():.1f}")
    print(f"wall_s = {clock.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, model.ParameterError, model.ModelError, OSError, ValueError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
