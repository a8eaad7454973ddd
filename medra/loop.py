import math
import resource
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from medra import characterise, cosim, design, mash, measure, model, spice, spur
from medra.spice import SimulationError

DIVIDER_MODEL = spice.ROOT / "benches/behavioural/divider.sv"
GAIN_CALIBRATION = [spice.ROOT / "tests/logic/gain_tb.sv", spice.ROOT / "rtl/gain_calibration.sv"]
PHASE_ERROR = 0.3e-9
SETTLE = 1.9e-6
TRANSISTOR_CYCLES = 10
WINDOW_CYCLES = 32
START = characterise.START
WORKERS = 3
# the curve is measured this far beyond the preset and lock points as the taps' chords place them; the
# settling run's overshoot at tt reached 17 mV
MARGIN = 0.05
# only errors of 60 ps or more are judged, well clear of the detector's zero-charge offset (a few ps, which the
# spur bench measures)
SIGN_THRESHOLD = 60e-12
SIGN_PERIODS = 4
# the transistor run ends this far past the bound of its last reference cycle, which lies half a cycle after
# the reference inverter's edge
RUN_TAIL = 0.2e-9


def compile_divider(folder, word, first):
    try:
        cosim.build(folder, models=[DIVIDER_MODEL], name="divider.vvp",
                    parameters={"divider.WORD": word, "divider.FIRST": first})
    except RuntimeError as error:
        raise SimulationError(str(error)) from None


def settling(corner, curve, band, code, vctrl, word, first, delay, tank_cm):
    """Detector, pump, filter, precharge and bias on transistors around the fitted oscillator and divider,
    with the tank at the band loading vctrl and its sides held at tank_cm.

    The oscillator is fitted to the curve, {grid index: frequency}, straight between its points.
    The divider model's first edge comes `first` seconds after release, as the transistor divider's does.
    """
    points, frequencies = curve_lists(curve)
    frequency = float(np.interp(vctrl, points, frequencies))
    edge = 0.5 / design.F_REF
    while edge + PHASE_ERROR - first < START:
        edge += 1 / design.F_REF
    release = edge + PHASE_ERROR - first
    stop = release + SETTLE
    folder = corner.folder / "settling"
    folder.mkdir(parents=True, exist_ok=True)
    compile_divider(folder, word, max(1, round((first - delay) * frequency)))
    (folder / "oscillator.sp").write_text(oscillator_model(points, frequencies))
    corner.run("settling", "settling", {
        "f_ref": design.F_REF, "band": band, "code": code, "release": f"{release:.6g}",
        "stop": f"{stop:.6g}", "vctrl_start": vctrl, "divider_delay": f"{max(delay, 1e-12):.4g}",
        "tank_cm": f"{tank_cm:.5f}",
    })
    return release, stop, measure.read_raw(folder / "settling.raw"), measure.vcd_rises(folder / "settling.vcd", "vco_d")


def oscillator_model(points, frequencies):
    """The settling deck's oscillator.sp: a d_osc through the measured points, which it extends straight."""
    if len(points) != len(frequencies) or len(points) < 2:
        raise SimulationError(f"the fitted oscillator needs two points or more, not {len(points)}")
    if np.any(np.diff(points) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise SimulationError(f"the fitted oscillator's curve does not rise: {list(zip(points, frequencies))}")
    # six digits, written out as ngspice's parameter expansion writes them, since its number parser can read
    # 0.35 and 3.500000000000000e-01 one bit apart, and that bit moved the lock figure by 1 ppm at ff
    controls = " ".join(f"{float(f'{point:.6g}'):.15e}" for point in points)
    values = " ".join(f"{float(f'{value:.6g}'):.15e}" for value in frequencies)
    return (f".model oscillator d_osc(cntl_array=[{controls}]\n+ freq_array=[{values}]\n"
            "+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)\n")


def transistors(corner, band, code, vctrl, first):
    """The whole loop on transistors, started at N_STEP's control voltage with the divider's first edge
    PHASE_ERROR late, so that every cycle carries a correction large enough to judge its sign."""
    edge = 0.5 / design.F_REF
    while edge + PHASE_ERROR - first < START:
        edge += 1 / design.F_REF
    release = edge + PHASE_ERROR - first
    stop = edge + (TRANSISTOR_CYCLES + 0.5) / design.F_REF + RUN_TAIL
    folder = corner.folder / "transistors"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        cosim.build(folder)
    except RuntimeError as error:
        raise SimulationError(str(error)) from None
    corner.run("transistors", "transistors", {
        "f_ref": design.F_REF, "ratio": design.N_STEP, "band": band, "code": code, "vctrl": vctrl,
        "release": f"{release:.6g}", "stop": f"{stop:.6g}",
    }, minutes=80)
    return release, stop, measure.read_raw(folder / "transistors.raw")


def counts_and_signs(waves, vdd, release, c1, c2):
    """Oscillator cycles in each division cycle against the modulus the modulator set, pump signs, and the
    smallest net charge of a judged correction.

    A modulus set after divider edge k applies to the cycle from edge k + 1 to edge k + 2.
    A late divider edge must put a positive net charge into the filter over its reference cycle, an early
    one a negative charge. C2 is taken with its loads on vctrl.
    """
    missing = [name for name in ("time", "v(xtop.outp)", "v(xtop.outn)", "v(div)", "v(ref)", "v(vctrl)",
                                 "v(xtop.vc1)", *(f"v(n{index})" for index in range(6))) if name not in waves]
    if missing:
        raise SimulationError(f"the transistor run saved no {', '.join(missing)}")
    if not (c1 > 0 and c2 > 0):
        raise SimulationError(f"the filter's capacitances {c1:.4g} F and {c2:.4g} F are not positive")
    time = waves["time"]
    osc = measure.crossings(time, waves["v(xtop.outp)"] - waves["v(xtop.outn)"], 0.0)
    divider = measure.crossings(time, waves["v(div)"], vdd / 2)
    ref = measure.crossings(time, waves["v(ref)"], vdd / 2)
    divider, ref = divider[divider > release], ref[ref > release]
    if divider.size < 4:
        raise SimulationError(f"the divider gave {divider.size} edges after release")

    moduli = []
    for edge in divider:
        sample = edge + 1.5e-9
        levels = [float(np.interp(sample, time, waves[f"v(n{index})"])) for index in range(6)]
        if any(0.2 * vdd < level < 0.8 * vdd for level in levels):
            raise SimulationError(f"a modulus bit sat between the rails 1.5 ns after {edge:.4g} s")
        moduli.append(sum(1 << index for index, level in enumerate(levels) if level > vdd / 2))
    counted = [int(np.count_nonzero((osc > start) & (osc <= end))) for start, end in zip(divider[:-1], divider[1:])]
    checked = list(zip(counted[1:], moduli[:-2]))
    count_errors = sum(1 for count, modulus in checked if count != modulus)

    half = 0.5 / design.F_REF
    signs, sign_errors, least = 0, 0, math.inf
    for edge in divider:
        nearest = ref[np.argmin(np.abs(ref - edge))]
        error = edge - nearest
        if abs(error) < SIGN_THRESHOLD or abs(error) > 2e-9:
            continue
        charge = cycle_charge(time, waves["v(vctrl)"], waves["v(xtop.vc1)"], osc, c1, c2,
                              nearest - half, nearest + half)
        signs += 1
        least = min(least, abs(charge))
        if np.sign(charge) != np.sign(error):
            sign_errors += 1
    return osc, divider, ref, len(checked), count_errors, signs, sign_errors, least


def cycle_charge(time, vctrl, vc1, osc, c1, c2, start, stop):
    """Net charge that entered the filter from start to stop, each capacitor voltage a mean over whole
    oscillator periods inside that span at its bound.

    Charge that R1 moves between C1 and C2 leaves the sum unchanged, so it cannot flip the sign.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise SimulationError(f"the cycle from {start:.4g} to {stop:.4g} s is not inside the run")
    bounds = [start, stop]
    means = [[period_mean(time, wave, osc, at, before=at == stop) for at in bounds] for wave in (vctrl, vc1)]
    if not np.all(np.isfinite(means)):
        raise SimulationError(f"the filter's voltages are not finite from {start:.4g} to {stop:.4g} s")
    try:
        return spur.net_charge(np.array(bounds), np.array(means[0]), np.array(means[1]), c1, c2, start, stop)
    except measure.MeasureError as error:
        raise SimulationError(str(error)) from None


def period_mean(time, signal, osc, at, before, periods=SIGN_PERIODS):
    """Mean of the signal over whole oscillator periods that end at or start from `at`.

    The varactors carry the oscillator's current into vctrl, which rings by several millivolts at
    the oscillator's frequency, as much as one correction moves it, so a single sample can read
    the wrong sign.
    """
    if before:
        edges = osc[osc <= at][-(periods + 1):]
    else:
        edges = osc[osc >= at][:periods + 1]
    if edges.size < periods + 1:
        raise SimulationError(f"fewer than {periods} oscillator periods beside {at:.4g} s")
    grid = np.linspace(edges[0], edges[-1], 40 * periods + 1)
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / (edges[-1] - edges[0]))


def curve_indices(low, high, points=design.TUNING_POINTS):
    """Indices of the tuning points on which the curve from low to high volts is that of all the points.

    The fitted oscillator runs straight between points, and the model's PCHIP takes its slope at a point from
    both neighbours, so the points around the span get one more on each side.
    """
    last = len(points) - 1
    below = [index for index, point in enumerate(points) if point <= low]
    above = [index for index, point in enumerate(points) if point >= high]
    start = below[-1] if below else 0
    end = max(above[0] if above else last, start + 1)
    if end > last:
        start, end = last - 1, last
    return list(range(max(start - 1, 0), min(end + 1, last) + 1))


def exact_span(indices, points=design.TUNING_POINTS):
    """Control voltages between which a curve on these consecutive tuning points is that of all the points."""
    last = len(points) - 1
    low = points[indices[0] + 1] if indices[0] > 0 else -math.inf
    high = points[indices[-1] - 1] if indices[-1] < last else math.inf
    return low, high


def curve_lists(curve):
    """Control voltages and frequencies of a curve held as {tuning point index: frequency}."""
    indices = sorted(curve)
    if not indices or indices != list(range(indices[0], indices[-1] + 1)):
        raise SimulationError(f"the curve's points are not consecutive: {indices}")
    return [design.TUNING_POINTS[index] for index in indices], [curve[index] for index in indices]


def lock_point(curve, frequency):
    """Control voltage of a frequency, straight between the two neighbouring measured points around it, as
    np.interp gives it on the whole curve; None where no such pair was measured."""
    for index in sorted(curve):
        if index + 1 in curve and curve[index] <= frequency <= curve[index + 1]:
            return float(np.interp(frequency, [curve[index], curve[index + 1]],
                                   design.TUNING_POINTS[index:index + 2]))
    return None


def chord_point(taps, at_taps, frequency):
    """Control voltage of a frequency on the taps' chords, extended straight past the outer taps."""
    lower = 0 if frequency <= at_taps[1] else 1
    slope = (taps[lower + 1] - taps[lower]) / (at_taps[lower + 1] - at_taps[lower])
    return taps[lower] + (frequency - at_taps[lower]) * slope


def calibrate(taps, at_taps):
    """Counts at the taps over the logic's window and the pump code of the calibration rule on them."""
    if np.any(np.diff(at_taps) <= 0):
        raise SimulationError(f"the lock band does not tune upwards across the taps: {at_taps}")
    counts = [design.edge_count(frequency, design.search_ratio()) for frequency in at_taps]
    code = design.pump_code(*counts)
    if code is None:
        raise SimulationError(f"calibration failed: counts {counts} against G0 {design.gain_target()}")
    return counts, code


def curve_points(corner, band, indices, name="curve"):
    """{index: frequency} at tuning points, one run each, in turn."""
    return {index: characterise.tuning(corner, f"{name}_v{index}", [band], [design.TUNING_POINTS[index]])[band][0]
            for index in indices}


def lock_band(corner, taps, pool):
    """Band, counts, pump code and tank common mode as the logic finds them, the curve's first point, and
    {band: frequency} of every band the search counted with the set of those counted in full.

    The search runs at the measured mid tap and the taps are counted at the spread's centre, the mid tap by
    the search itself and the outer ones by runs of their own, which keep the tank for its common mode.
    A band far from the target is counted early, as the spur bench does it, and the picked band in full.
    The tuning point above the mid tap runs beside the outer taps, since the lock points lie near it.
    """
    def full(band):
        return characterise.tuning(corner, f"search_b{band}", [band], [taps[1]])[band][0]

    band, searched, exact = spur.staged_search(lambda band: spur.early_count(corner, band, taps[1]), full,
                                               design.search_ratio() * design.F_REF)
    outer = [pool.submit(characterise.tuning, corner, f"tap_{name}", [band], [tap], keep_tank=True)
             for name, tap in (("low", taps[0]), ("high", taps[2]))]
    above = next((index for index, point in enumerate(design.TUNING_POINTS) if point > taps[1]),
                 len(design.TUNING_POINTS) - 1)
    curve = pool.submit(curve_points, corner, band, [above])
    low, high = (run.result()[band][0] for run in outer)
    at_taps = [low, searched[band], high]
    counts, code = calibrate(taps, at_taps)
    tank_cm = float(np.mean([characterise.tank_common_mode(corner, f"tap_{name}", band, 1)
                             for name in ("low", "high")]))
    return band, code, at_taps, counts, tank_cm, curve.result(), searched, exact


def segment(vctrl, points=design.TUNING_POINTS):
    """Index of the tuning point that starts the segment holding vctrl, the end segments extended outwards."""
    return min(max(int(np.searchsorted(points, vctrl, side="right")) - 1, 0), len(points) - 2)


def lock_bracket(corner, band, curve, frequency, estimate):
    """The two neighbouring tuning points around a frequency, starting from the segment of its estimated
    control voltage; returns the points measured here, which the curve did not yet hold."""
    index = segment(estimate)
    measured = dict(curve)
    while lock_point(measured, frequency) is None:
        missing = [point for point in (index, index + 1) if point not in measured]
        if missing:
            measured.update(curve_points(corner, band, missing, "lock"))
            continue
        index += -1 if frequency < measured[index] else 1
        if not 0 <= index < len(design.TUNING_POINTS) - 1:
            raise SimulationError(f"band {band} does not reach {frequency:.4g} Hz over the window: {measured}")
    return {key: value for key, value in measured.items() if key not in curve}


def logic_pump_code(folder, counts, target=None):
    """The pump code of the logic's own gain calibration (rtl/gain_calibration.sv under Icarus) on the counts
    at the taps; None where the logic reports a failed calibration."""
    target = design.gain_target() if target is None else target
    low, mid, high = (int(count) for count in counts)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "gain_calibration.vvp"
    try:
        subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, GAIN_CALIBRATION)],
                       check=True, capture_output=True, text=True, timeout=120)
        result = subprocess.run(["vvp", "-n", str(program), f"+low={low}", f"+mid={mid}", f"+high={high}",
                                 f"+target={target}"], capture_output=True, text=True, timeout=120)
    except (subprocess.SubprocessError, OSError) as error:
        raise SimulationError(f"gain calibration logic: {error}") from None
    lines = result.stdout.split("\n")
    if result.returncode != 0 or not lines or not (lines[0] == "failed" or lines[0].startswith("code ")):
        raise SimulationError(f"gain calibration logic gave no code: {result.stdout.strip()} {result.stderr.strip()}")
    return None if lines[0] == "failed" else int(lines[0].split()[1])


def blocks(corner, band, code, vctrl, tank_cm):
    """The pump at its code, the filter alone and with its loads at the tuning points around vctrl, and the
    detector's reset width."""
    up, down = characterise.pump(corner, [code], vctrl)[code]
    r1, c1, c2 = characterise.filter_values(corner)
    index = segment(vctrl)
    points = design.TUNING_POINTS[index:index + 2]
    loaded = characterise.filter_loads(corner, band, code, tank_cm, points)
    return (up, down), (r1, c1, c2), dict(zip(range(index, index + 2), (fit[2] for fit in loaded))), \
        characterise.reset_width(corner)


def main():
    started = clock.time()
    corner = characterise.Corner()
    target = design.N_NOMINAL * design.F_REF
    target_step = design.N_STEP * design.F_REF
    word = mash.word_from_ratio(design.N_STEP)

    # characterisation at the corner, at most WORKERS ngspice processes at once
    with ThreadPoolExecutor(WORKERS) as pool:
        taps = characterise.taps(corner)
        band, code, at_taps, counts, tank_cm, curve, searched, exact = lock_band(corner, taps, pool)
        print(f"band = {band}")
        for counted in sorted(searched):
            print(f"f_{'full' if counted in exact else 'early'}_b{counted}_ghz = {searched[counted] / 1e9:.6f}")
        for name, tap, frequency, count in zip(("low", "mid", "high"), taps, at_taps, counts):
            print(f"tap_{name} = {tap:.5f}")
            print(f"f_tap_{name}_ghz = {frequency / 1e9:.6f}")
            print(f"count_tap_{name} = {count}")
        print(f"pump_code = {code}")
        print(f"tank_cm = {tank_cm:.4f}")
        sys.stdout.flush()

        # the lock point's neighbours first, so that the first-edge run starts as soon as they are known
        estimates = [chord_point(taps, at_taps, frequency) for frequency in (target, target_step)]
        indices = curve_indices(min(estimates) - MARGIN, max(estimates) + MARGIN)
        bracket = pool.submit(lock_bracket, corner, band, curve, target_step, estimates[1])
        rest = [index for index in indices if index not in curve and index - segment(estimates[1]) not in (0, 1)]
        parts = [pool.submit(curve_points, corner, band, rest[part::WORKERS - 1]) for part in range(WORKERS - 1)]
        logic_code = logic_pump_code(corner.folder / "gain_calibration", counts)
        print(f"pump_code_logic = {logic_code if logic_code is not None else -1}")
        sys.stdout.flush()
        if logic_code != code:
            raise SimulationError(f"pump code {code} against the logic's {logic_code} on counts {counts}")
        curve.update(bracket.result())
        vlock = lock_point(curve, target_step)
        edge = pool.submit(characterise.first_edge, corner, band, vlock)
        for part in parts:
            curve.update(part.result())

        # the curve over the preset and lock points as measured, where the estimate fell short
        vctrl = lock_point(curve, target)
        if vctrl is None:
            curve.update(lock_bracket(corner, band, curve, target, estimates[0]))
            vctrl = lock_point(curve, target)
        indices = curve_indices(min(vctrl, vlock) - MARGIN, max(vctrl, vlock) + MARGIN)
        curve.update(curve_points(corner, band, [index for index in indices if index not in curve]))
        curve = {index: curve[index] for index in indices}
        points, frequencies = curve_lists(curve)
        if np.any(np.diff(frequencies) <= 0):
            raise SimulationError(f"band {band} does not tune upwards: {curve}")
        side = pool.submit(blocks, corner, band, code, vctrl, tank_cm)
        nearest = int(np.argmin(np.abs(np.subtract(points, vctrl))))
        kvco = float(np.gradient(frequencies, points)[nearest])
        print(f"vctrl_preset = {vctrl:.5f}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.4f}")
        for index in indices:
            print(f"f_lock_band_v{index} = {curve[index]:.6e}")
        sys.stdout.flush()

        # the two long runs as soon as the first edge is known, the transistor run first
        first, delay = edge.result()
        print(f"first_delay_ns = {first * 1e9:.4f}")
        print(f"divider_delay_ns = {delay * 1e9:.4f}")
        sys.stdout.flush()
        loop = pool.submit(transistors, corner, band, code, vlock, first)
        settled = pool.submit(settling, corner, curve, band, code, vctrl, word, first, delay, tank_cm)
        (icp_up, icp_dn), (r1, c1, c2), loaded, reset_width = side.result()
        release, stop, waves = loop.result()

        # transistors alone, started in lock, each correction judged with C2 and its loads at the lock point
        loads = [design.TUNING_POINTS[index] for index in loaded], list(loaded.values())
        c2_at_vlock = float(np.interp(vlock, *loads))
        osc, divider, ref, checked, count_errors, signs, sign_errors, least = counts_and_signs(
            waves, corner.vdd, release, c1, c2_at_vlock)
        time = waves["time"]
        core = measure.crossings(time, waves["v(clk_out)"], corner.vdd / 2)
        span = (ref[ref > release][1], ref[ref <= stop][-1])
        out_ratio = measure.period_ratio(core, osc, *span)
        power = measure.supply_power(time, waves["i(vsupply)"], corner.vdd, *span)
        print(f"transistor_phase_error_ns = {(divider[0] - ref[ref > release][0]) * 1e9:.4f}")
        print(f"transistor_cycles_checked = {checked}")
        print(f"transistor_count_errors = {count_errors}")
        print(f"transistor_corrections = {signs}")
        print(f"transistor_sign_errors = {sign_errors}")
        print(f"transistor_least_charge_fc = {least * 1e15 if signs else 0:.2f}")
        print(f"transistor_ppm = {measure.ppm(measure.mean_frequency(osc, *span), target_step):.1f}")
        print(f"out_ratio = {out_ratio:.5f}")
        print(f"power_mw = {power * 1e3:.4f}")
        sys.stdout.flush()

        print(f"icp_up_ua = {icp_up * 1e6:.4f}")
        print(f"icp_dn_ua = {icp_dn * 1e6:.4f}")
        print(f"filter_r1_kohm = {r1 / 1e3:.4f}")
        print(f"filter_c1_pf = {c1 * 1e12:.4f}")
        print(f"filter_c2_pf = {c2 * 1e12:.4f}")
        for index, capacitance in loaded.items():
            print(f"c2_loaded_v{index}_pf = {capacitance * 1e12:.4f}")
        print(f"reset_width_ps = {reset_width * 1e12:.1f}")
        sys.stdout.flush()
        release, stop, waves, osc = settled.result()
    if count_errors or sign_errors or checked < TRANSISTOR_CYCLES - 3 or signs < TRANSISTOR_CYCLES // 2:
        raise SimulationError(f"transistor run: {count_errors} count errors in {checked} cycles, "
                              f"{sign_errors} sign errors in {signs} corrections")

    # settling with the oscillator and divider fitted at this corner
    time = waves["time"]
    if osc.size < 2 or osc[-1] < stop - 1e-9:
        raise SimulationError(f"the fitted oscillator's edges end at {osc[-1] if osc.size else 0:.4g} s, "
                              f"before the run's {stop:.4g} s")
    ref = measure.crossings(time, waves["v(ref)"], corner.vdd / 2)
    divider = measure.crossings(time, waves["v(div)"], corner.vdd / 2)
    ref = ref[ref <= stop]
    window = WINDOW_CYCLES / design.F_REF
    windows = [(ref[-1] - 2 * window, ref[-1] - window), (ref[-1] - window, ref[-1])]
    lock = measure.worst_ppm(osc, windows, target_step)
    first_div, first_ref = divider[divider > release], ref[ref > release]
    if first_div.size == 0 or first_ref.size == 0:
        raise SimulationError("the divider gave no edge after release in the settling run")
    phase_error = first_div[0] - first_ref[0]
    title = (f"loop bench, settling run at {corner.name}\n"
             "detector, pump, filter, bias and the tank on vctrl on transistors; fitted oscillator and divider")
    measured = trajectory(corner.folder, time, osc, ref, waves["v(vctrl)"], release, title)
    print(f"phase_error_ns = {phase_error * 1e9:.4f}")
    print(f"lock_ppm = {abs(lock):.3f}")
    print(f"lock_signed_ppm = {lock:.3f}")
    sys.stdout.flush()

    # the model at the parameters measured above, on the settling run's step
    # restart_time is left at zero, since a step from lock never restarts the oscillator
    # the step runs at one code, so every code's entry holds that code's currents
    print("the model is compared with the settling run, not with the transistor run")
    parameters = model.Parameters(
        f_ref=design.F_REF, curves=[[points, frequencies] if index == band else None for index in range(16)],
        icp_up=[icp_up] * 16, icp_dn=[icp_dn] * 16, r1=r1, c1=c1, c2=c2, taps=tuple(taps), divider_delay=delay,
        reset_width=reset_width, restart_time=0.0, first_delay=first, corner=corner.name,
        c2_loaded=[[design.TUNING_POINTS[index] for index in loaded], list(loaded.values())],
        source=f"python3 -m medra.loop at {corner.name}, lock band, pump code and loads at the preset only")
    print(f"c2_lock_pf = {parameters.c2_at(vctrl) * 1e12:.4f}")
    print(f"third_pole_mhz = {float(model.third_pole(parameters, parameters.c2_at(vctrl))) / 1e6:.4f}")
    error = model_error(parameters, band, code, vctrl, phase_error, first_ref[0] - release, measured)
    print(f"model_error_pct = {error:.3f}")

    # both runs must stay where the curve's points give the whole curve's fit
    low, high = exact_span(indices)
    swings = {"settling run": waves["v(vctrl)"][time >= release],
              "model": model_voltages(parameters, band, code, vctrl, phase_error, measured[0][-1])}
    for name, swing in swings.items():
        if swing.min() < low or swing.max() > high:
            raise SimulationError(f"the {name}'s vctrl swung from {swing.min():.4f} to {swing.max():.4f} V, "
                                  f"outside {low} to {high} V, where the curve's points give its fit")
    print(f"cpu_total_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    print(f"wall_s = {clock.time() - started:.1f}")


def model_error(parameters, band, code, vctrl, phase_error, lead, measured):
    """model_error_pct of the model's step against a measured trajectory whose times run from release.

    Both trajectories are aligned on the first reference edge after release, which is where the model's
    own blocks start, and the model runs a little longer than the measured trajectory so that it covers it.
    """
    times, frequencies = measured
    duration = times[-1] + 16 / design.F_REF
    model_times, model_frequencies = model.step_trajectory(parameters, band, code, vctrl, design.N_NOMINAL,
                                                           design.N_STEP, phase_error, duration)
    step = (design.N_STEP - design.N_NOMINAL) * design.F_REF
    return model.model_error_pct((model_times - 1 / design.F_REF, model_frequencies), (times - lead, frequencies), step)


def model_voltages(parameters, band, code, vctrl, phase_error, duration):
    """vctrl at each reference edge of the model's step, run as model_error runs it."""
    cycles = int(round((duration + 16 / design.F_REF) / parameters.period))
    run = model.simulate(parameters, mash.word_from_ratio(design.N_STEP), cycles, band, code, vctrl,
                         phase_error=phase_error)
    return run.vctrl


def trajectory(folder, time, osc, ref, vctrl, release, title=""):
    """Oscillator frequency averaged over 8 reference cycles, written as CSV and a plot; returns (times, frequencies)."""
    times, frequencies = characterise.trajectory(osc, ref, release)
    table = np.column_stack([times, frequencies, np.interp(times + release, time, vctrl)])
    np.savetxt(folder / "trajectory.csv", table, delimiter=",", header="t_s,f_hz,vctrl_v", comments="")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    target = design.N_STEP * design.F_REF
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    mask = time >= release
    top.plot((time[mask] - release) * 1e6, vctrl[mask], lw=0.6)
    top.set_ylabel("vctrl (V)")
    top.set_title(title, fontsize=8)
    bottom.plot(table[:, 0] * 1e6, 1e6 * (table[:, 1] - target) / target, marker=".", lw=0.8)
    for level in (100, -100):
        bottom.axhline(level, color="grey", lw=0.5)
    bottom.set_ylabel("error (ppm), 8-cycle mean")
    bottom.set_xlabel("time from release (us)")
    figure.tight_layout()
    figure.savefig(folder / "lock.png", dpi=80)
    return times, frequencies


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, model.ParameterError, model.ModelError, OSError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
