import argparse
import sys

import numpy as np

from medra import characterise, design, measure, model, spice
from medra.measure import MeasureError
from medra.spice import SimulationError

SUPPLY = "i(vsupply)"
BIAS_NODE = "v(xtop.xbias.resistor_top)"
# the bias holds about 0.46 V across its resistor, and a bias resting in its zero-current state
# would give a standby figure that looks good, so a run below this is refused
BIAS_LEAST = 0.3
SETTLE_CYCLES = 2
CYCLES = 8
# the modulator stops with div and keeps its last modulus, taken here as the reset ratio's 29
MODULUS = 29
RESET_BAND = 8
RESET_CODE = 8
# the supply's mean over the first and the second half of the window must agree this closely
SETTLED_SHARE = 0.02
SETTLED_FLOOR = 1e-7
STEPS_PER_CYCLE = 100
# a window this far from whole cycles, in cycles, is refused
WHOLE_TOLERANCE = 1e-3


def supply_current(waves, name=SUPPLY):
    if name not in waves:
        raise MeasureError(f"the run saved no {name}")
    if "time" not in waves:
        raise MeasureError("the run saved no time vector")
    return np.asarray(waves["time"], dtype=float), np.asarray(waves[name], dtype=float)


def energy(time, current, vdd, start, stop):
    """Energy drawn from a supply between start and stop, integrated over every simulated point.

    ngspice gives a voltage source's current flowing into its positive node, so a supply that
    delivers power reads negative.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must be equal vectors of two or more points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    if not np.all(np.isfinite(current)):
        raise MeasureError("the supply current is not finite")
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    drawn = -np.interp(grid, time, current) * vdd
    return float(np.trapezoid(drawn, grid))


def whole_cycles(start, stop, period):
    """The number of periods in [start, stop], which must be whole."""
    if period <= 0:
        raise MeasureError(f"the period must be positive, not {period:.4g} s")
    count = (stop - start) / period
    cycles = round(count)
    if cycles < 1 or abs(count - cycles) > WHOLE_TOLERANCE:
        raise MeasureError(f"window of {count:.4f} periods is not a whole number of cycles")
    return cycles


def cycle_power(time, current, vdd, start, stop, period):
    """Mean power drawn from a supply over whole periods from start to stop, and the mean of each period."""
    cycles = whole_cycles(start, stop, period)
    edges = start + period * np.arange(cycles + 1)
    edges[-1] = stop
    each = np.array([energy(time, current, vdd, begin, end) / (end - begin)
                     for begin, end in zip(edges[:-1], edges[1:])])
    power = energy(time, current, vdd, start, stop) / (stop - start)
    if power <= 0:
        raise MeasureError(f"the supply delivered no power ({power:.3g} W); is the current's sign right?")
    return power, each


def settled_window(ref_edges, f_ref, settle=SETTLE_CYCLES, cycles=CYCLES):
    """Whole reference cycles counted from the rising edge that follows `settle` cycles of the run."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if settle < 0 or cycles < 2:
        raise MeasureError(f"settle {settle} and cycles {cycles} do not make a window")
    if ref_edges.size <= settle:
        raise MeasureError(f"{ref_edges.size} reference edges, fewer than the {settle + 1} needed to start")
    start = ref_edges[settle]
    return start, start + cycles / f_ref


def standby_power(waves, vdd, f_ref, settle=SETTLE_CYCLES, cycles=CYCLES):
    """(power, change from the window's first half to its second as a share of the power, bias level).

    A window whose two halves disagree by more than SETTLED_SHARE, or by SETTLED_FLOOR watts where
    that is larger, is not settled and is refused.
    """
    time, current = supply_current(waves)
    if "v(ref)" not in waves:
        raise MeasureError("the run saved no v(ref)")
    ref = measure.crossings(time, waves["v(ref)"], vdd / 2)
    start, stop = settled_window(ref, f_ref, settle, cycles)
    power, each = cycle_power(time, current, vdd, start, stop, 1 / f_ref)
    bias = bias_level(waves, start, stop)
    half = len(each) // 2
    drift = float(np.mean(each[half:]) - np.mean(each[:half]))
    if abs(drift) > max(SETTLED_SHARE * power, SETTLED_FLOOR):
        raise MeasureError(f"the standby supply is still moving: {drift * 1e6:.3g} uW from the first "
                           f"half of the window to the second, against {power * 1e6:.4g} uW")
    return power, drift / power, bias


def bias_level(waves, start, stop):
    """Mean voltage across the bias's resistor in [start, stop], which must show a running reference."""
    if BIAS_NODE not in waves:
        raise MeasureError(f"the run saved no {BIAS_NODE}")
    time = np.asarray(waves["time"], dtype=float)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no point of the run lies in {start:.4g} to {stop:.4g} s")
    level = float(np.mean(np.asarray(waves[BIAS_NODE], dtype=float)[inside]))
    if not level >= BIAS_LEAST:
        raise MeasureError(f"the bias is not running in standby: {level:.3g} V across its resistor")
    return level


def run(corner, band, code, vctrl, settle=SETTLE_CYCLES, cycles=CYCLES, name="standby"):
    """The standby deck at this corner; returns the waves and the run's window in cycles."""
    period = 1 / design.F_REF
    stop = (settle + cycles + 1.5) * period
    corner.run("standby", name, {
        "f_ref": design.F_REF, "band": band, "code": code, "vctrl": f"{vctrl:.5f}", "modulus": MODULUS,
        "stop": f"{stop:.6g}", "step_max": f"{period / STEPS_PER_CYCLE:.6g}",
    }, minutes=30)
    return measure.read_raw(corner.folder / name / "standby.raw")


def lock_setting(parameters):
    """Band, pump code and control voltage of the lock at the spread's centre, as the logic leaves them."""
    curves = model.tuning(parameters)
    band = model.search_band(parameters, design.N_NOMINAL, curves)
    code, _ = model.pump_setting(parameters, design.N_NOMINAL, band, curves)
    vctrl = curves[band].lock_point(design.search_ratio() * design.F_REF)
    return band, code, vctrl


def report(corner, parameters=None, stream=None):
    """Run the standby deck and print its figures; without parameters, the registers' reset band and code."""
    stream = stream or sys.stdout
    if parameters is None:
        band, code, vctrl = RESET_BAND, RESET_CODE, design.VCTRL_MID
    else:
        band, code, vctrl = lock_setting(parameters)
    waves = run(corner, band, code, vctrl)
    power, drift, bias = standby_power(waves, corner.vdd, design.F_REF)
    for line in (f"standby_band = {band}", f"standby_code = {code}", f"standby_vctrl = {vctrl:.4f}",
                 f"standby_mw = {power * 1e3:.5f}", f"standby_current_ua = {power / corner.vdd * 1e6:.3f}",
                 f"standby_drift_pct = {drift * 100:.3f}", f"standby_bias_v = {bias:.4f}",
                 f"standby_cpu_s = {spice.logged_cpu([corner.folder / 'standby' / 'standby.log']):.1f}"):
        print(line, file=stream)
    stream.flush()
    return power


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply power of the whole loop in standby, on transistors.")
    parser.add_argument("--parameters", help="model parameters whose lock band and code standby keeps")
    arguments = parser.parse_args(argv)
    parameters = model.Parameters.load(arguments.parameters) if arguments.parameters else None
    report(characterise.Corner(), parameters)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, model.ParameterError, OSError, ValueError) as error:
        print(f"standby bench failed: {error}", file=sys.stderr)
        sys.exit(1)
