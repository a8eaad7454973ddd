import itertools
import math
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from medra import characterise, design, mash, measure
from medra.measure import MeasureError
from medra.spice import SimulationError

RATIO = design.N_NOMINAL
LEAD_CYCLES = 1
WINDOW_CYCLES = 16
# the window keeps the moduli that it had behind two lead cycles, from the third after reset
PATTERN_SKIP = 1
RELEASE = 2e-9
FIRST_EDGE = 0.5 / design.F_REF
# the run ends this long after the window, past its last reference edge
TAIL = 1e-9
EDGE_TIME = 40e-12
STEP_MAX = 50e-12
KVCO_SPAN = 0.05
SAMPLES_PER_CYCLE = 400
VCTRL_DRIFT = 10e-3

# offset search: a first step from the pump current, then secants until the next step is this small
# the search starts 25 ps early at the source, since the divider's buffer lags the reference's inverter by
# about 22 ps at tt and the zero-charge offset lies about 3 ps early at the pins
FIRST_OFFSET = -25e-12
OFFSET_TOLERANCE = 1e-12
SECANT_SPAN = 5e-12
# the first step takes the window's charge to change by 0.92 of the pump's static current a cycle, the mean
# of 0.80 to 1.06 over the searches of 6513012 at tt, ss, ff and ten samples
STEP_SHARE = 0.92
# runs stopped at their check count among the runs
SEARCH_RUNS = 6

# A run stops at its check when the charge estimated for its window would step the offset by the tolerance
# or more. The estimate takes the window's last modulator period again, once at least SETTLE_CYCLES precede it.
SETTLE_CYCLES = 5
CHECK_DELAY = 0.2e-9

VECTORS = ("time", "v(ref)", "v(div)", "v(vctrl)", "v(vc1)")

# band search: a band far from the target is counted over 6 periods from 4 ns, in a run that stops at 6.2 ns,
# which the oscillator at 3.4 GHz leaves room for. Such a count reads up to about 0.15% low against the full
# count from 6.5 ns (at ss), so it is trusted to 0.3%.
EARLY_FROM = 4e-9
EARLY_RISES = 6
EARLY_STOP = 6.2e-9
EARLY_BOUND = 3e-3

# gain: a tap this close to the restarted point is left out of the curve through them
TAP_MERGE = 0.02


# modulator

def modulator_error(ratio, lead, cycles, skip=0):
    """Time error of each divider edge in oscillator periods, from the MASH sequence at ratio.

    Edge k closes the moduli before it, so its error is their sum less k times the ratio.
    The error is taken about its mean over the last `cycles` edges, which the spur is read over.
    """
    if lead < 0 or cycles < 1 or skip < 0:
        raise ValueError(f"lead {lead}, cycles {cycles} and skip {skip} must be whole and cycles positive")
    moduli = mash.moduli(mash.word_from_ratio(ratio), skip + lead + cycles)[skip:]
    error = np.concatenate([[0.0], np.cumsum(moduli - ratio)])[:lead + cycles]
    return error - error[lead:].mean()


def divider_wave(edges, period, level, edge_time=EDGE_TIME):
    """(time, value) corners of a divider output that rises at each edge and falls half a period later."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or np.any(np.diff(edges) <= period / 2 + 2 * edge_time):
        raise ValueError("divider edges must rise more than half a period apart")
    if edges[0] <= edge_time:
        raise ValueError("the first divider edge must come after time zero")
    half = edge_time / 2
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - half, 0.0), (edge + half, level),
                   (edge + period / 2 - half, level), (edge + period / 2 + half, 0.0)]
    return np.array(points)


# measurements on a run

def read_run(path):
    """The vectors of a spur run that the measurements need; a missing vector or a short run raises."""
    waves = measure.read_raw(path)
    missing = [name for name in VECTORS if name not in waves]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    if waves["time"].size < 100:
        raise MeasureError(f"{path}: only {waves['time'].size} time points")
    return waves


def window(ref_edges, lead, cycles, period):
    """From the middle of the cycle before reference edge `lead`, exactly `cycles` periods long."""
    if ref_edges.size < lead + cycles:
        raise MeasureError(f"{ref_edges.size} reference edges, {lead + cycles} needed")
    start = ref_edges[lead] - period / 2
    return start, start + cycles * period


def net_charge(time, vctrl, vc1, c1, c2, start, stop):
    """Charge that entered the filter between start and stop, from its two capacitor voltages."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    change = [float(np.interp(stop, time, wave) - np.interp(start, time, wave)) for wave in (vc1, vctrl)]
    return c1 * change[0] + c2 * change[1]


def pattern_period(error, settle=SETTLE_CYCLES):
    """Shortest period of the window's modulator error whose last repeat starts `settle` cycles in, or None."""
    error = np.asarray(error, dtype=float)
    for period in range(1, (error.size - settle) // 2 + 1):
        if np.allclose(error[period:], error[:-period], atol=1e-9):
            return period
    return None


def estimated_charge(time, vctrl, vc1, c1, c2, start, cycles, period, repeat):
    """Charge over `cycles` periods from start, from all but the last `repeat` of them, whose charge is
    taken to be that of the `repeat` before them."""
    if not 0 < repeat <= cycles - repeat:
        raise MeasureError(f"{repeat} repeated cycles do not fit a window of {cycles}")
    measured = start + (cycles - repeat) * period
    return (net_charge(time, vctrl, vc1, c1, c2, start, measured)
            + net_charge(time, vctrl, vc1, c1, c2, measured - repeat * period, measured))


def pin_offset(ref_edges, div_edges, error_s, lead, cycles):
    """Mean of divider edge less reference edge less the applied error, over the window's edges.

    Positive when the divider is late. Each divider edge is paired with the nearest reference edge.
    """
    if div_edges.size < lead + cycles or ref_edges.size < lead + cycles:
        raise MeasureError(f"{div_edges.size} divider and {ref_edges.size} reference edges, "
                           f"{lead + cycles} needed")
    differences = []
    for index in range(lead, lead + cycles):
        nearest = ref_edges[np.argmin(np.abs(ref_edges - div_edges[index]))]
        if abs(nearest - ref_edges[index]) > 1e-12:
            raise MeasureError(f"divider edge {index} lies nearer another reference edge")
        differences.append(div_edges[index] - nearest - error_s[index])
    return float(np.mean(differences))


def tone(time, signal, frequency, start, cycles, samples=SAMPLES_PER_CYCLE):
    """Peak amplitude of the signal's component at frequency over exactly `cycles` of its periods.

    The line through the window's two ends is taken off first, so that a slow drift of the filter
    does not leak into the tone.
    """
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal vectors of two or more points")
    if not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, not {cycles!r}")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    count = cycles * samples
    grid = start + np.arange(count) / (samples * frequency)
    values = np.interp(grid, time, signal)
    end = float(np.interp(stop, time, signal))
    values = values - values[0] - (end - values[0]) * np.arange(count) / count
    return float(2 * abs(np.sum(values * np.exp(-2j * np.pi * frequency * (grid - start)))) / count)


def sideband_dbc(kvco, amplitude, f_ref=design.F_REF):
    """Narrowband FM: ripple A at f_ref on the control voltage gives sidebands Kvco A / (2 f_ref) below the carrier."""
    if kvco <= 0 or amplitude <= 0 or f_ref <= 0:
        raise MeasureError(f"gain {kvco:.4g} Hz/V, ripple {amplitude:.4g} V and f_ref {f_ref:.4g} Hz must be positive")
    return 20 * math.log10(kvco * amplitude / (2 * f_ref))


def search_offset(charge, first, slope, tolerance=OFFSET_TOLERANCE, runs=SEARCH_RUNS):
    """Offset at which the window's charge is zero: one step on the given slope, then secants.

    charge(offset) runs one offset and returns (charge, whole). A run that is not whole stopped at its
    check, and its charge is the estimate for the window. Each secant runs from the last run to the nearest
    run at least SECANT_SPAN from it, or to the farthest where none is, since the charge scatters by a few
    tenths of a fC between nearby runs and bends over a nanosecond. Returns the last offset run and every
    (offset, charge, whole). The search stops when its next step would be
    smaller than the tolerance after a whole run, and raises when it has not after `runs` runs.
    """
    if slope == 0 or tolerance <= 0 or runs < 2:
        raise ValueError("the slope must be non-zero, the tolerance positive and two runs or more allowed")
    points, offset = [], first
    while len(points) < runs:
        points.append((offset, *charge(offset)))
        if len(points) > 1:
            last, charge_last, _ = points[-1]
            apart = [point for point in points[:-1] if abs(point[0] - last) >= SECANT_SPAN]
            before, charge_before, _ = (min(apart, key=lambda point: abs(point[0] - last)) if apart
                                        else max(points[:-1], key=lambda point: abs(point[0] - last)))
            if charge_last == charge_before:
                break
            slope = (charge_last - charge_before) / (last - before)
        step = points[-1][1] / slope
        if points[-1][2] and abs(step) < tolerance:
            return offset, points
        offset -= step
    raise SimulationError(f"no zero-charge offset within {tolerance * 1e12:.2g} ps after {len(points)} runs: "
                          + ", ".join(f"{o * 1e12:.2f} ps {q * 1e15:.3g} fC" + ("" if whole else " estimated")
                                      for o, q, whole in points))


# runs

def run_stop(lead, cycles, period):
    """End of a spur run: the window closes half a period before edge lead + cycles, and TAIL follows it."""
    return FIRST_EDGE + (lead + cycles - 0.5) * period + TAIL


class Spur:
    """Spur runs at one corner: the lock point, the pump code and the filter fixed, the offset free."""

    def __init__(self, corner, band, code, vctrl, tank_cm, c1, c2, ratio=RATIO):
        self.corner, self.band, self.code, self.vctrl, self.tank_cm = corner, band, code, vctrl, tank_cm
        self.c1, self.c2 = c1, c2
        self.period = 1 / design.F_REF
        self.oscillator = 1 / (ratio * design.F_REF)
        error = modulator_error(ratio, LEAD_CYCLES, WINDOW_CYCLES, PATTERN_SKIP)
        self.error = error * self.oscillator
        self.repeat = pattern_period(error[LEAD_CYCLES:])
        self.runs = 0

    def check(self, limit):
        """The deck's check: the time it pauses at, the three marks of its estimate and the charge limit.

        With no limit, or no period to repeat, the deck runs without a check."""
        if self.repeat is None or limit is None:
            return {"check_time": 0, "charge_limit": 0, "mark0": 0, "mark1": 0, "mark2": 0}
        start = FIRST_EDGE + (LEAD_CYCLES - 0.5) * self.period
        measured = WINDOW_CYCLES - self.repeat
        marks = [start, start + (measured - self.repeat) * self.period, start + measured * self.period]
        return {"check_time": f"{marks[2] + CHECK_DELAY:.6g}", "charge_limit": f"{limit:.4g}",
                **{f"mark{index}": f"{mark:.6g}" for index, mark in enumerate(marks)}}

    def run(self, offset, limit=None):
        """One run with the divider's edges moved by offset at their source; the measured figures.

        The run stops at its check when the window's estimated charge is `limit` or more in size, and then
        gives the estimate alone.
        """
        name = f"spur_{self.runs}"
        self.runs += 1
        folder = self.corner.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        edges = FIRST_EDGE + np.arange(LEAD_CYCLES + WINDOW_CYCLES) * self.period + self.error + offset
        wave = divider_wave(edges, self.period, self.corner.vdd)
        np.savetxt(folder / "divider.txt", wave, fmt="%.6e")
        stop = run_stop(LEAD_CYCLES, WINDOW_CYCLES, self.period)
        log = self.corner.run("spur", name, {
            "f_ref": design.F_REF, "band": self.band, "code": self.code, "vctrl": f"{self.vctrl:.5f}",
            "tank_cm": f"{self.tank_cm:.5f}", "release": RELEASE, "stop": f"{stop:.6g}", "step_max": STEP_MAX,
            "c1": f"{self.c1:.6g}", "c2": f"{self.c2:.6g}", **self.check(limit),
        }, minutes=20)
        whole = (self.repeat is None or limit is None
                 or abs(characterise.found(log, ["spur_estimate"], "spur")[0]) < limit)
        waves = read_run(folder / "spur.raw")
        time, level = waves["time"], self.corner.vdd / 2
        ref = measure.crossings(time, waves["v(ref)"], level)
        div = measure.crossings(time, waves["v(div)"], level)
        ref, div = ref[ref > RELEASE], div[div > RELEASE]
        if not whole:
            if ref.size >= LEAD_CYCLES + WINDOW_CYCLES:
                raise MeasureError(f"{name} went on past its check")
            measured = WINDOW_CYCLES - self.repeat
            start = window(ref, LEAD_CYCLES, measured, self.period)[0]
            return {
                "offset": offset, "whole": False,
                "charge": estimated_charge(time, waves["v(vctrl)"], waves["v(vc1)"], self.c1, self.c2, start,
                                           WINDOW_CYCLES, self.period, self.repeat),
                "pin_offset": pin_offset(ref, div, self.error, LEAD_CYCLES, measured),
            }
        start, stop = window(ref, LEAD_CYCLES, WINDOW_CYCLES, self.period)
        return {
            "offset": offset, "whole": True,
            "charge": net_charge(time, waves["v(vctrl)"], waves["v(vc1)"], self.c1, self.c2, start, stop),
            "pin_offset": pin_offset(ref, div, self.error, LEAD_CYCLES, WINDOW_CYCLES),
            "ripple": tone(time, waves["v(vctrl)"], design.F_REF, start, WINDOW_CYCLES),
            "vctrl": float(np.mean(np.interp(np.linspace(start, stop, 1001), time, waves["v(vctrl)"]))),
        }


def predicted(counts, band):
    """Frequency of a band on the line through the two counted bands nearest it; None with fewer than two."""
    if len(counts) < 2:
        return None
    nearest = sorted(counts, key=lambda counted: (abs(counted - band), counted))[:2]
    (b0, f0), (b1, f1) = [(counted, counts[counted]) for counted in nearest]
    return f0 + (band - b0) * (f1 - f0) / (b1 - b0)


def staged_search(early, full, target, bound=EARLY_BOUND):
    """The band of the logic's search and nearer-neighbour check, with early counts wherever they decide it.

    early(band) and full(band) give a band's frequency from an early count and from the full count. A band
    predicted or counted early within `bound` of the target is counted in full, as is the band picked. The
    answer stands only when every early count moved by the bound either way leaves it, and the bands it needs,
    unchanged; otherwise the early-counted band nearest the target is counted in full and the search repeats.
    Returns the band, {band: frequency} of every band counted and the set of bands counted in full.
    """
    counts, exact = {}, set()
    margin = bound * target

    def count(band, whole=False):
        guess = predicted(counts, band)
        if not whole and (guess is None or abs(guess - target) >= margin):
            counts[band] = early(band)
            if abs(counts[band] - target) >= margin:
                return
        counts[band] = full(band)
        exact.add(band)

    while True:
        ahead = characterise.bands_ahead(counts, target, 1)
        if ahead:
            count(ahead[0])
            continue
        band = characterise.band_search(counts.__getitem__, target)
        if band not in exact:
            count(band, whole=True)
            continue
        loose = sorted(set(counts) - exact)
        answers = set()
        for signs in itertools.product((-margin, margin), repeat=len(loose)):
            moved = {**counts, **{other: counts[other] + sign for other, sign in zip(loose, signs)}}
            try:
                answers.add(characterise.band_search(moved.__getitem__, target))
            except KeyError:
                answers.add(None)
        if answers == {band}:
            return band, counts, exact
        count(min(loose, key=lambda other: abs(counts[other] - target)), whole=True)


def early_count(corner, band, vctrl):
    log = corner.run("early_count", f"early_b{band}", {
        "band": band, "vctrl": vctrl, "count_from": EARLY_FROM, "rises": EARLY_RISES, "stop": EARLY_STOP,
        "step_max": characterise.LOOP_WINDOW.step,
    })
    frequency, = characterise.found(log, ["f_early"], "early_count")
    return frequency


def lock_band(corner, mid_tap):
    """The band that the logic's search picks with the control at the mid tap, {band: frequency} counted,
    and the bands counted in full.

    A full count is a run of the loop bench's own tuning deck, one band a run, so the picked band's count at
    the mid tap is the one that the calibration uses. Its tank voltages are kept for the common mode.
    """
    def full(band):
        return characterise.tuning(corner, f"search_b{band}", [band], [mid_tap], keep_tank=True)[band][0]

    target = design.search_ratio() * design.F_REF
    return staged_search(lambda band: early_count(corner, band, mid_tap), full, target)


def through_taps(taps, values, point, value, at):
    """Value at `at` on the polynomial through the taps' values and (point, value).

    A tap within TAP_MERGE of the point is left out, since two nearly equal abscissae make the curve swing.
    """
    pairs = [(tap, level) for tap, level in zip(taps, values) if abs(tap - point) >= TAP_MERGE] + [(point, value)]
    abscissae, ordinates = zip(*pairs)
    if len(set(abscissae)) != len(abscissae):
        raise ValueError(f"taps {taps} repeat a point")
    return float(np.polyval(np.polyfit(abscissae, ordinates, len(pairs) - 1), at))


def gain_points(taps, at_taps, levels, points, restart):
    """(frequency, tank level) at both points and the index of the one restarted.

    restart(index, point) runs the point farther from the middle of the chord's two taps, and the other point
    is read on the curve through the taps and that run, so that it lies between them wherever it can.
    """
    middle = 0.5 * (taps[0] + taps[1])
    index = 0 if abs(points[0] - middle) > abs(points[1] - middle) else 1
    frequency, level = restart(index, points[index])
    other = points[1 - index]
    pair = [(frequency, level), (through_taps(taps, at_taps, points[index], frequency, other),
                                 through_taps(taps, levels, points[index], level, other))]
    return (pair if index == 0 else pair[::-1]), index


def lock_guess(target, points, frequencies):
    """Control voltage at the target frequency, linear on the chord that holds it or on the nearer end chord."""
    index = int(np.clip(np.searchsorted(frequencies, target), 1, len(points) - 1))
    (v0, v1), (f0, f1) = points[index - 1:index + 1], frequencies[index - 1:index + 1]
    guess = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    return float(np.clip(guess, design.VCTRL_LOW + KVCO_SPAN, design.VCTRL_HIGH - KVCO_SPAN))


def chord_taps(mid_count):
    """Indices of the two taps whose chord the calibration reads, found from the mid tap's count alone."""
    low, high = design.chord(0, mid_count, 2)
    return [0, 1] if low == 0 else [1, 2]


def main():
    started = clock.time()
    corner = characterise.Corner()
    target = RATIO * design.F_REF

    # lock band and pump code as the logic finds them, from the search at the measured mid tap and the
    # counts at the spread's centre. Runs that do not depend on each other go two at a time.
    def count(name, band, vctrl):
        return characterise.tuning(corner, name, [band], [vctrl], keep_tank=True)[band][0]

    def level(name):
        return characterise.tank_common_mode(corner, name, band, 1)

    with ThreadPoolExecutor(1) as pool:
        filtered = pool.submit(characterise.filter_values, corner)
        taps = characterise.taps(corner)
        band, searched, full_counts = lock_band(corner, taps[1])
        _, c1, c2 = filtered.result()

    # the search has counted the band at the mid tap, and the code needs only the outer tap of its chord
    ratio = design.search_ratio()
    chord = chord_taps(design.edge_count(searched[band], ratio))
    outer = chord[0] if chord[1] == 1 else chord[1]
    names = {0: "tuning_low", 1: f"search_b{band}", 2: "tuning_high"}
    at_taps = {1: searched[band], outer: count(names[outer], band, taps[outer])}
    counts = [design.edge_count(at_taps[index], ratio) if index in at_taps else None for index in range(3)]
    code = design.pump_code(*counts)
    if code is None:
        raise SimulationError(f"calibration failed: counts {counts} against G0 {design.gain_target()}")
    chord_points = [taps[index] for index in chord]
    chord_frequencies = [at_taps[index] for index in chord]
    if chord_frequencies[1] <= chord_frequencies[0]:
        raise SimulationError(f"band {band} does not tune upwards across the taps: {chord_frequencies}")

    # lock point, oscillator gain and the tank's common mode over two points either side of the guess
    def restart(index, point):
        name = ("kvco_low", "kvco_high")[index]
        return count(name, band, point), level(name)

    guess = lock_guess(target, chord_points, chord_frequencies)
    points = [guess - KVCO_SPAN, guess + KVCO_SPAN]
    levels = [level(names[index]) for index in chord]
    pair, restarted = gain_points(chord_points, chord_frequencies, levels, points, restart)
    (low, low_level), (high, high_level) = pair
    tank_cm = 0.5 * (low_level + high_level)
    kvco = (high - low) / (points[1] - points[0])
    if kvco <= 0:
        raise SimulationError(f"band {band} gives {low:.6g} Hz at {points[0]:.4f} V "
                              f"and {high:.6g} Hz at {points[1]:.4f} V")
    vctrl = points[0] + (target - low) / kvco
    if not design.VCTRL_LOW <= vctrl <= design.VCTRL_HIGH:
        raise SimulationError(f"lock point {vctrl:.4f} V lies outside the control window")

    print(f"band = {band}")
    print(f"band_search_runs = {len(searched)}")
    print(f"band_full_counts = {len(full_counts)}")
    for counted in sorted(searched):
        kind = "full" if counted in full_counts else "early"
        print(f"f_{kind}_b{counted}_ghz = {searched[counted] / 1e9:.6f}")
    print(f"vctrl_lock = {vctrl:.5f}")
    for index in chord:
        print(f"f_tap_{('low', 'mid', 'high')[index]}_ghz = {at_taps[index] / 1e9:.6f}")
    print(f"pump_code = {code}")
    print(f"tank_cm = {tank_cm:.4f}")
    print(f"kvco_restarted_v = {points[restarted]:.5f}")
    sys.stdout.flush()

    # zero net charge over the window, in steps on the pump's current and then secants
    (icp_up, icp_dn), = characterise.pump(corner, [code], vctrl).values()
    print(f"icp_up_ua = {icp_up * 1e6:.4f}")
    print(f"icp_dn_ua = {icp_dn * 1e6:.4f}")
    spur = Spur(corner, band, code, vctrl, tank_cm, c1, c2)
    slope = STEP_SHARE * WINDOW_CYCLES * 0.5 * (icp_up + icp_dn)
    results = {}

    # A run goes on past its check only where its estimate already lies within the tolerance. Once a run has
    # gone on, the rest run whole, since a leak on vctrl (the replica fault) bends the estimate by a few fC.
    def charge(offset):
        limit = None if any(figures["whole"] for figures in results.values()) else OFFSET_TOLERANCE * slope
        figures = results[offset] = spur.run(offset, limit)
        if figures["whole"]:
            print(f"search: source offset {offset * 1e12:.2f} ps, pin offset {figures['pin_offset'] * 1e12:.2f} ps, "
                  f"charge {figures['charge'] * 1e15:.3f} fC, ripple {figures['ripple'] * 1e6:.2f} uV")
        else:
            print(f"search: source offset {offset * 1e12:.2f} ps, pin offset {figures['pin_offset'] * 1e12:.2f} ps, "
                  f"charge {figures['charge'] * 1e15:.3f} fC estimated at the check")
        sys.stdout.flush()
        return figures["charge"], figures["whole"]

    offset, points = search_offset(charge, FIRST_OFFSET, slope)
    figures = results[offset]
    if abs(figures["vctrl"] - vctrl) > VCTRL_DRIFT:
        raise SimulationError(f"vctrl averaged {figures['vctrl']:.4f} V over the window, "
                              f"not the lock point's {vctrl:.4f} V")
    spur_dbc = sideband_dbc(kvco, figures["ripple"])

    print(f"search_runs = {spur.runs}")
    print(f"search_checks = {sum(not whole for _, _, whole in points)}")
    print(f"charge_fc = {figures['charge'] * 1e15:.4f}")
    print(f"vctrl_mean = {figures['vctrl']:.5f}")
    print(f"offset_ps = {figures['pin_offset'] * 1e12:.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.3f}")
    print(f"ripple_uv = {figures['ripple'] * 1e6:.3f}")
    print(f"ref_spur_dbc = {spur_dbc:.2f}")
    print(f"cpu_total_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    print(f"wall_s = {clock.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
