import argparse
import dataclasses
import io
import math
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from medra import characterise, design, model, standby
from medra.measure import MeasureError
from medra.spice import SimulationError

BANDS = 16
CODES = 16
# the varactor's curve bends near both ends of the window, so the points span it evenly
POINTS = [0.25, 0.40, 0.55, 0.70, 0.85]
BAND_GROUPS = [range(0, 6), range(6, 11), range(11, 16)]
# Short counts, each placed where it reads the oscillator's start-up drift and its settling after a step as
# longer counts do, within tens of ppm. The frequency overshoots each step by up to 450 ppm and settles over
# about 2 ns, so each later count starts 1.5 ns after its step. Every count fits its step down to 3.2 GHz.
SWEEP = characterise.Sweep(start=8.8e-9, hold=2.45e-9, lead=1.5e-9, cycles=3, step=characterise.MODEL_SWEEP.step,
                           first_from=7.2e-9, first_cycles=5)
DIVIDER_BAND = 7
WORKERS = 3
# C2 with its loads from 0.05 V, so that lock points below the window's 0.25 V still fall between points
C2_POINTS = [0.05, 0.15, 0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85]


def blocks(corner):
    """Taps, pump at every code, filter and detector reset, one deck after the other."""
    taps, resistance = characterise.taps_and_resistance(corner)
    pump = characterise.pump(corner, range(CODES), design.VCTRL_MID)
    r1, c1, c2 = characterise.filter_values(corner)
    width = characterise.reset_width(corner)
    return taps, resistance, pump, (r1, c1, c2), width


@dataclasses.dataclass
class Loading:
    """Where the loads on vctrl were measured: the tank's band and common mode, and the pump's code."""
    band: int
    code: int
    tank_cm: float


def sweep(corner, bands, counts=SWEEP):
    """Tuning curves, start-up times and tank common modes of consecutive bands, from one tuning_sweep run."""
    name = f"tuning_{bands[0]}_{bands[-1]}"
    curves, starts = characterise.tuning_sweep(corner, name, bands, POINTS, counts)
    return curves, starts, characterise.sweep_common_modes(corner, name, bands, len(POINTS))


def tank_common_mode(levels, taps):
    """The tank's common mode at the outer taps, linear between the sweep's points, averaged."""
    low, _, high = taps
    return float(np.mean([np.interp(tap, POINTS, levels) for tap in (low, high)]))


def loads(corner, parameters, common_modes):
    """C2 with its loads at C2_POINTS, the tank at the band and the pump at the code that 29.6 takes.

    The tank's sides are held at the common mode of the oscillator running in that band at the outer taps.
    """
    band = model.search_band(parameters, design.N_NOMINAL)
    code, _ = model.pump_setting(parameters, design.N_NOMINAL, band)
    tank_cm = tank_common_mode(common_modes[band], parameters.taps)
    fits = characterise.filter_loads(corner, band, code, tank_cm, C2_POINTS)
    return band, code, tank_cm, [fit[2] for fit in fits]


def measure_parameters(corner, workers=WORKERS, standby_stream=None, counts=SWEEP, curves_of=None,
                       groups=BAND_GROUPS):
    """Every parameter of the model at this corner, with up to `workers` ngspice processes side by side, the
    tuning curves counted as `counts` sets out.

    curves_of(corner, bands), where given, measures each group of bands in place of the sweep. With a standby_stream, the standby deck runs
    beside the loads and prints into it.
    """
    with ThreadPoolExecutor(workers) as pool:
        sweeps = [pool.submit(curves_of, corner, list(group)) if curves_of else
                  pool.submit(sweep, corner, list(group), counts) for group in groups]
        # the first-edge run is the longer of the two, so it takes the first worker that comes free
        edge = pool.submit(characterise.first_edge, corner, DIVIDER_BAND, design.VCTRL_MID)
        small = pool.submit(blocks, corner)
        curves, starts, common_modes = {}, {}, {}
        for run in sweeps:
            group_curves, group_starts, group_levels = run.result()
            curves.update(group_curves)
            starts.update(group_starts)
            common_modes.update(group_levels)
        taps, resistance, pump, (r1, c1, c2), width = small.result()

        if sorted(curves) != list(range(BANDS)):
            raise SimulationError(f"tuning curves of bands {sorted(curves)} only")
        for band in range(BANDS):
            if np.any(np.diff(curves[band]) <= 0):
                raise SimulationError(f"band {band} does not tune upwards: {curves[band]}")

        # the loads and standby need the band and code only, so they start beside the first-edge run
        unloaded = parameters(corner, curves, starts, taps, resistance, pump, (r1, c1, c2), width, (None, 0.0))
        loaded = pool.submit(loads, corner, unloaded, common_modes)
        if standby_stream is not None:
            resting = pool.submit(standby.report, corner, unloaded, standby_stream)
        first, delay = edge.result()
        band, code, tank_cm, capacitances = loaded.result()
        if standby_stream is not None:
            resting.result()
    found = parameters(corner, curves, starts, taps, resistance, pump, (r1, c1, c2), width, (first, delay))
    return dataclasses.replace(found, c2_loaded=[list(C2_POINTS), capacitances]), Loading(band, code, tank_cm)


def parameters(corner, curves, starts, taps, resistance, pump, filtered, width, edge):
    r1, c1, c2 = filtered
    first, delay = edge
    return model.Parameters(
        f_ref=design.F_REF,
        curves=[[list(POINTS), list(curves[band])] for band in range(BANDS)],
        icp_up=[pump[code][0] for code in range(CODES)],
        icp_dn=[pump[code][1] for code in range(CODES)],
        r1=r1, c1=c1, c2=c2,
        taps=tuple(taps),
        precharge_resistance=resistance,
        divider_delay=delay,
        reset_width=width,
        restart_time=max(starts.values()),
        first_delay=first,
        corner=corner.name,
        source=f"python3 -m medra.model_bench at {corner.name}",
    )


def print_parameters(parameters):
    for band, (vctrl, frequency) in enumerate(parameters.curves):
        for point, value in enumerate(frequency):
            print(f"f_b{band}_v{point}_ghz = {value / 1e9:.6f}")
    for code in range(CODES):
        print(f"icp_up_c{code}_ua = {parameters.icp_up[code] * 1e6:.4f}")
        print(f"icp_dn_c{code}_ua = {parameters.icp_dn[code] * 1e6:.4f}")
    for name, tap in zip(("low", "mid", "high"), parameters.taps):
        print(f"tap_{name} = {tap:.5f}")
    print(f"precharge_resistance_kohm = {parameters.precharge_resistance / 1e3:.4f}")
    print(f"filter_r1_kohm = {parameters.r1 / 1e3:.4f}")
    print(f"filter_c1_pf = {parameters.c1 * 1e12:.4f}")
    print(f"filter_c2_pf = {parameters.c2 * 1e12:.4f}")
    for index, capacitance in enumerate(parameters.c2_loaded[1]):
        print(f"c2_loaded_v{index}_pf = {capacitance * 1e12:.4f}")
    print(f"divider_delay_ns = {parameters.divider_delay * 1e9:.4f}")
    print(f"first_delay_ns = {parameters.first_delay * 1e9:.4f}")
    print(f"reset_width_ps = {parameters.reset_width * 1e12:.1f}")
    print(f"restart_time_ns = {parameters.restart_time * 1e9:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model parameters measured at the signoff corner, and the model's rows.")
    parser.add_argument("--save", help="write the measured parameters to this JSON file")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice processes side by side")
    arguments = parser.parse_args(argv)

    started = clock.time()
    corner = characterise.Corner()
    # standby power at typical only, where its row is judged
    resting = io.StringIO() if corner.name == "tt" else None
    parameters, loading = measure_parameters(corner, arguments.workers, resting)
    parameters.save(corner.folder / "parameters.json")
    if arguments.save:
        parameters.save(arguments.save)
    print_parameters(parameters)
    print(f"loads_band = {loading.band}")
    print(f"loads_code = {loading.code}")
    print(f"tank_cm = {loading.tank_cm:.4f}")
    print(f"measure_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    print(f"measure_wall_s = {clock.time() - started:.1f}")
    sys.stdout.flush()

    evaluated = clock.process_time()
    rows = model.evaluate(parameters)
    if not all(math.isfinite(value) for _, value in rows):
        raise model.ModelError("a model row is not finite")
    model.print_rows(rows)
    print(f"model_cpu_s = {clock.process_time() - evaluated:.1f}")
    if resting is not None:
        sys.stdout.write(resting.getvalue())
    print(f"cpu_total_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + clock.process_time():.1f}")
    print(f"wall_s = {clock.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, model.ParameterError, model.ModelError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
