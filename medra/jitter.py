import argparse
import json
import math
import re
import resource
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.signal import periodogram, welch

from medra import characterise, design, lopt, mash, measure, model, spice
from medra.measure import MeasureError
from medra.spice import SimulationError

DECKS = spice.ROOT / "benches/noise"
BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

# integration band, spread off, at the nominal ratio
BAND = (10e3, 62.5e6)
RATIO = design.N_NOMINAL
GRID_POINTS = 400
PLOT_RANGE = (1e3, 200e6)

# kicks
KICKS = 20
KICK_CYCLES = 12
WINDOW_CYCLES = 6
KICK_CHARGE = 10e-15
KICK_EDGE = 2e-12
KICK_FLAT = 2e-12
SETTLE = 12e-9
STEPS_PER_CYCLE = 200
FROZEN_POINTS = 32
HARMONICS = 5

# .noise frequencies: the carrier for the white sources, two low ones for the flicker fit
F_LOW = 1e5
F_HIGH = 1e8
OUTPUTS = "pnd"
LABELS = ("carrier", "low", "high")
PUMP_STATES = ("both", "up", "down")

# divider edge path, read well above the small devices' flicker corners
DIVIDER_STAGES = 10
DIVIDER_WHITE = 1e9
DIVIDER_CAPACITANCE = 1e9

# modulator: consecutive windows of one run from reset, and the sampled loop's run for the pump's mismatch
# 32 windows span the 3.7 M cycles over which the first stage's residue drifts through its pattern at 29.6
MASH_WINDOW = 1 << 17
MASH_WINDOWS = 32
FOLD_SETTLE = 4096
FOLD_CYCLES = 16 * MASH_WINDOW
FOLD_SEGMENT = 1 << 14

SOURCES = ("oscillator_white", "oscillator_flicker", "bias", "pump", "filter_resistor", "divider", "quantization",
           "mismatch_fold")


class JitterError(ValueError):
    pass


# lock point

@dataclass
class Lock:
    ratio: float
    band: int
    code: int
    vctrl: float
    kvco: float
    icp: float
    f_osc: float
    f_ref: float
    # C2 with its loads at the lock point, the filter's own where None
    c2: float = None
    # the pump's two halves at the lock code, the parameters' own where None
    icp_up: float = None
    icp_down: float = None

    @property
    def f_core(self):
        return self.f_osc / 2

    def loop_c2(self, parameters):
        return parameters.c2 if self.c2 is None else self.c2

    def halves(self, parameters):
        up = parameters.icp_up[self.code] if self.icp_up is None else self.icp_up
        down = parameters.icp_dn[self.code] if self.icp_down is None else self.icp_down
        return up, down

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise JitterError(f"{path}: no such lock point")
        try:
            data = json.loads(path.read_text())
            return cls(**data)
        except (json.JSONDecodeError, UnicodeDecodeError, TypeError) as error:
            raise JitterError(f"{path}: not a lock point ({error})") from None


def lock_point(parameters, ratio=RATIO):
    """Band, pump code, control voltage, gain and loaded C2 that the logic's rules give at the ratio, spread off."""
    curves = model.whole(model.tuning(parameters))
    band = model.search_band(parameters, ratio, curves)
    code, calibrated = model.pump_setting(parameters, ratio, band, curves)
    if not calibrated:
        raise JitterError(f"calibration fails at ratio {ratio}")
    f_osc = ratio * parameters.f_ref
    vctrl = float(curves[band].lock_point(f_osc))
    kvco = float(curves[band].slope(vctrl))
    if kvco <= 0 or not design.VCTRL_LOW <= vctrl <= design.VCTRL_HIGH:
        raise JitterError(f"lock point {vctrl:.4f} V at {kvco / 1e6:.1f} MHz/V is unusable")
    return Lock(ratio, band, code, vctrl, kvco, parameters.icp(code), f_osc, parameters.f_ref,
                float(parameters.c2_at(vctrl)))


def run_deck(corner, deck, name, parameters, minutes):
    """Run benches/noise/DECK.sp in its own folder NAME beside the corner's corner.sp and its params.sp."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.sp").write_text(corner.includes)
    (folder / "params.sp").write_text(spice.parameter_lines(parameters))
    spice.run_file(DECKS / f"{deck}.sp", folder, folder / f"{deck}.log", minutes)
    return folder


def finished(folder, table):
    path = folder / table
    if not path.is_file():
        raise SimulationError(f"{path}: no such table")
    text = path.read_text()
    if not re.search(r"(?m)^\s*jitter_done\s*$", text):
        raise SimulationError(f"{path} stops before its end")
    return text


# loop transfers

def transfers(frequency, parameters, lock):
    """|H|^2 from a phase at the detector to the oscillator (low-pass, N at low frequency) and from the
    oscillator's own phase to its output (high-pass)."""
    gain = model.open_loop(frequency, parameters, lock.icp, lock.kvco, lock.ratio, lock.loop_c2(parameters))
    low = np.abs(lock.ratio * gain / (1 + gain)) ** 2
    high = np.abs(1 / (1 + gain)) ** 2
    return low, high


def filter_transfer(frequency, r1, c1, c2):
    """vctrl over the resistor's series noise voltage, the pump open."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return np.abs(c1 / (s * r1 * c1 * c2 + c1 + c2)) ** 2


# integration

def grid(low=BAND[0], high=BAND[1], points=GRID_POINTS):
    return np.geomspace(low, high, points)


def integrate(frequency, density, low=BAND[0], high=BAND[1]):
    """Integral of a one-sided phase density (rad^2/Hz) from low to high, trapezoids in log f."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise JitterError("frequency and density must be equal vectors of two or more points")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise JitterError("a phase density is negative or not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise JitterError(f"the density does not cover {low:g} to {high:g} Hz")
    inside = np.geomspace(low, high, 4 * frequency.size)
    values = np.exp(np.interp(np.log(inside), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return float(np.trapezoid(values * inside, np.log(inside)))


def rms_jitter(variance, carrier):
    """Seconds of rms jitter from a phase variance (rad^2) at a carrier (Hz)."""
    if variance < 0 or carrier <= 0:
        raise JitterError(f"variance {variance:g} and carrier {carrier:g} cannot give a jitter")
    return math.sqrt(variance) / (2 * math.pi * carrier)


def dbc(density):
    """L(f) in dBc/Hz from a one-sided phase density."""
    return 10 * np.log10(np.asarray(density, dtype=float) / 2)


# ngspice noise tables

def part(name, names):
    """Whether another entry of names followed by an underscore begins the name."""
    return any(name[:index] in names for index, character in enumerate(name) if character == "_")


def read_noise_table(text, marker="jitter_point"):
    """{(point, output, label): {device: A^2/Hz}} from the 'print all' blocks after each marker line, with
    the total under 'total'. Device entries that are parts of another entry are dropped."""
    found, current = {}, None
    for line in text.splitlines():
        head = re.match(rf"\s*{marker} (\d+) (\w+) (\w+)\s*$", line)
        if head:
            key = (int(head[1]), head[2], head[3])
            if key in found:
                raise MeasureError(f"noise point {key} appears twice")
            current = found[key] = {}
            continue
        if current is None:
            continue
        match = re.match(r"\s*(frequency|onoise_\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                current.setdefault(match[1], float(match[2]))
            except ValueError:
                raise MeasureError(f"garbled noise line: {line.strip()}") from None
    table = {}
    for key, vectors in found.items():
        if "onoise_spectrum" not in vectors or "frequency" not in vectors:
            raise MeasureError(f"noise point {key} has no spectrum")
        names = {name for name in vectors if name not in ("frequency", "onoise_spectrum")}
        devices = {name[len("onoise_"):]: vectors[name] ** 2 for name in vectors
                   if name in names and not part(name, names)}
        total = vectors["onoise_spectrum"] ** 2
        values = np.array(list(devices.values()) + [total])
        if not devices or not np.all(np.isfinite(values)) or np.any(values < 0) or total <= 0:
            raise MeasureError(f"noise at {key} is not finite and positive")
        if abs(sum(devices.values()) / total - 1) > 0.02:
            raise MeasureError(f"device noise at {key} does not add up to the total")
        table[key] = devices | {"total": total, "frequency": vectors["frequency"]}
    return table


def flicker_white(low, high, f_low=F_LOW, f_high=F_HIGH):
    """(K, W) of S = W + K/f through two densities, K clipped at zero."""
    k = (low - high) * f_low * f_high / (f_high - f_low)
    k = max(k, 0.0)
    return k, max(high - k / f_high, 0.0)


# oscillator

def oscillator_group(device):
    parts = device.lower().split(".")
    if "xbias" in parts:
        return "bias"
    if {"xcore", "xtank", "xcoil", "xbuf", "xfirst", "xconvert", "xdiv2"} & set(parts):
        return "oscillator"
    return "bench"


def white_coefficient(h_p, h_n, s_pp, s_nn, s_dd):
    """c of S_phi(f) = c / f^2 from the phase per charge (rad/C) on p and n and the densities (A^2/Hz) into p,
    into n and of p - n at each point of the cycle: c = mean(h^T S h) / (2 pi)^2."""
    h_p, h_n, s_pp, s_nn, s_dd = (np.asarray(value, dtype=float) for value in (h_p, h_n, s_pp, s_nn, s_dd))
    cross = (s_pp + s_nn - s_dd) / 2
    return float(np.mean(h_p ** 2 * s_pp + h_n ** 2 * s_nn + 2 * h_p * h_n * cross)) / (2 * math.pi) ** 2


def flicker_coefficient(h_p, h_n, k_pp, k_nn, k_dd):
    """c of S_phi(f) = c / f^3 for one device from its flicker coefficients (A^2) into p, into n and of p - n
    at each point of the cycle.

    The device's slow noise is one source modulated over the cycle, so its effective ISF is the mean of
    h sqrt(K) over the cycle, the dc term of Hajimiri and Lee. The current into n takes the sign of its
    correlation with the current into p."""
    h_p, h_n, k_pp, k_nn, k_dd = (np.asarray(value, dtype=float) for value in (h_p, h_n, k_pp, k_nn, k_dd))
    sign = np.where(k_pp + k_nn - k_dd >= 0, 1.0, -1.0)
    effective = float(np.mean(h_p * np.sqrt(k_pp) + h_n * sign * np.sqrt(k_nn)))
    return effective ** 2 / (2 * math.pi) ** 2


@dataclass
class Oscillator:
    f0: float
    amplitude: float
    q_max: float
    gamma_rms: float
    gamma_dc: float
    white: dict = field(default_factory=dict)
    flicker: dict = field(default_factory=dict)


def oscillator_coefficients(table, h_p, h_n, points):
    """White and flicker coefficients by group from the frozen noise table and the sensitivities."""
    missing = [(point, output, label) for point in range(points) for output in OUTPUTS for label in LABELS
               if (point, output, label) not in table]
    if missing:
        raise MeasureError(f"no frozen noise at {missing[0]} and {len(missing) - 1} more")
    devices = set(table[(0, "p", "carrier")]) - {"total", "frequency"}
    for key, values in table.items():
        if set(values) - {"total", "frequency"} != devices:
            raise MeasureError(f"noise point {key} lists other devices")
    white, flicker = {}, {}
    for device in devices:
        name = oscillator_group(device)
        carrier = np.array([[table[(point, output, "carrier")][device] for point in range(points)] for output in OUTPUTS])
        white[name] = white.get(name, 0.0) + white_coefficient(h_p, h_n, *carrier)
        fits = np.array([[flicker_white(table[(point, output, "low")][device], table[(point, output, "high")][device])[0]
                          for point in range(points)] for output in OUTPUTS])
        flicker[name] = flicker.get(name, 0.0) + flicker_coefficient(h_p, h_n, *fits)
    return white, flicker


def run_oscillator(corner, band, vctrl, f_osc):
    folder = corner.folder / "jitter_oscillator"
    folder.mkdir(parents=True, exist_ok=True)
    # the deck sources its frozen copy from its own folder
    (folder / "frozen.sp").write_text((DECKS / "oscillator_frozen.sp").read_text())
    (folder / "noise_table.txt").unlink(missing_ok=True)
    run_deck(corner, "oscillator", "jitter_oscillator", {
        "band": band, "vctrl": f"{vctrl:.5f}", "settle": SETTLE, "kicks": KICKS,
        "kick_cycles": KICK_CYCLES, "kick_charge": KICK_CHARGE, "kick_edge": KICK_EDGE, "kick_flat": KICK_FLAT,
        "steps": STEPS_PER_CYCLE, "points": FROZEN_POINTS, "f_low": F_LOW, "f_high": F_HIGH,
        "f_estimate": f"{f_osc:.6g}",
    }, minutes=30)


def oscillator(corner, lock, run=True):
    folder = corner.folder / "jitter_oscillator"
    if run:
        run_oscillator(corner, lock.band, lock.vctrl, lock.f_osc)
    text = finished(folder, "noise_table.txt")
    spacing, f0, coil = (lopt.printed(text, name) for name in ("jitter_spacing", "jitter_f0", "jitter_coil"))

    waves = measure.read_raw(folder / "kicks.raw")
    time = waves["time"]
    edges, lead, period = lopt.phase_lead(time, waves["v(pa)"] - waves["v(na)"], waves["v(pb)"] - waves["v(nb)"])
    if abs(period * f0 - 1) > 0.01:
        raise MeasureError(f"period {period:.4g} s from the edges disagrees with f0 {f0:.6g} Hz")
    if abs(f0 / lock.f_osc - 1) > 0.01:
        raise MeasureError(f"the oscillator runs at {f0 / 1e9:.4f} GHz, not near the lock point's {lock.f_osc / 1e9:.4f}")
    window = time > time[-1] - 10 * period
    amplitude = (np.max(waves["v(pb)"][window]) - np.min(waves["v(pb)"][window])) / 2
    if amplitude < 0.05:
        raise SimulationError(f"no oscillation (single-ended amplitude {amplitude:.3g} V)")

    kicks = SETTLE + np.arange(KICKS) * spacing
    steps = lopt.kick_steps(edges, lead, kicks, spacing, period, WINDOW_CYCLES)
    phases = lopt.kick_phases(edges, kicks + KICK_EDGE + KICK_FLAT / 2, period)
    if np.max(np.abs(steps)) < 1e-5:
        raise MeasureError("the kicks moved the phase by less than 10 urad")
    sensitivity = lopt.fit_isf(phases, steps / KICK_CHARGE, HARMONICS)

    # q_max with the single-ended capacitance that resonates with the coil
    if not 0.1e-9 < coil < 10e-9:
        raise MeasureError(f"the coil reads {coil:.4g} H at f0")
    q_max = 2 / ((2 * math.pi * f0) ** 2 * coil) * amplitude
    instants = 2 * np.pi * np.arange(FROZEN_POINTS) / FROZEN_POINTS
    h_p, h_n = lopt.isf(sensitivity, instants), lopt.isf(sensitivity, instants + np.pi)
    white, flicker = oscillator_coefficients(read_noise_table(text), h_p, h_n, FROZEN_POINTS)
    return Oscillator(f0, amplitude, q_max, lopt.isf_rms(sensitivity * q_max), float(sensitivity[0] * q_max),
                      white, flicker)


# pump

def on_times(errors, reset_width, period):
    """Mean time per reference cycle with both halves on, up alone and down alone, from the divider's
    edge errors (s, positive late)."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise JitterError("edge errors must be a finite vector")
    if reset_width < 0 or period <= 0:
        raise JitterError("reset width and period must be positive")
    late = errors - errors.mean()
    return {"both": reset_width, "up": float(np.mean(np.maximum(late, 0))), "down": float(np.mean(np.maximum(-late, 0)))}


def pump_group(device):
    return "bias" if "xbias" in device.lower().split(".") else "pump"


def pump_density(table, shares):
    """{group: (K, W)} of the pump's mean output noise: white W weighted by each state's share of the cycle,
    flicker by its share squared, since slow noise is gated like a signal.

    A device's slow noise moves the output with one sign while up is on and with the other while down is on
    when it is shared by both halves, as the bias is. Its noise with both on is then less than the sum of
    the two, which sets the sign, and the up and down intervals of each cycle cancel."""
    missing = [(0, state, label) for state in PUMP_STATES for label in ("low", "high") if (0, state, label) not in table]
    if missing:
        raise MeasureError(f"no pump noise for {missing[0]}")
    result = {}
    devices = set(table[(0, "both", "low")]) - {"total", "frequency"}
    for device in devices:
        fits = {}
        for state in PUMP_STATES:
            try:
                fits[state] = flicker_white(table[(0, state, "low")][device], table[(0, state, "high")][device])
            except KeyError:
                raise MeasureError(f"{device} is missing from the pump's {state} noise") from None
        up, down, both = (math.sqrt(fits[state][0]) for state in ("up", "down", "both"))
        if fits["both"][0] < fits["up"][0] + fits["down"][0]:
            down = -down
        if up + down < 0:
            both = -both
        amplitude = shares["both"] * both + shares["up"] * up + shares["down"] * down
        white = sum(shares[state] * fits[state][1] for state in PUMP_STATES)
        name = pump_group(device)
        k_sum, w_sum = result.get(name, (0.0, 0.0))
        result[name] = (k_sum + amplitude ** 2, w_sum + white)
    return result


def run_pump(corner, code, vctrl):
    run_deck(corner, "pump", "jitter_pump", {"code": code, "vctrl": f"{vctrl:.5f}", "f_low": F_LOW, "f_high": F_HIGH},
             minutes=10)


def pump(corner, lock, parameters, errors, run=True):
    folder = corner.folder / "jitter_pump"
    if run:
        run_pump(corner, lock.code, lock.vctrl)
    text = finished(folder, "pump_table.txt")
    times = on_times(errors, parameters.reset_width, 1 / lock.f_ref)
    shares = {state: value * lock.f_ref for state, value in times.items()}
    return pump_density(read_noise_table(text), shares), times


# divider

def read_numbered(text, name):
    """{stage: value} of the lines 'NAME stage value'."""
    found = {}
    for match in re.finditer(rf"(?m)^\s*{name} (\d+) (\S+)\s*$", text):
        try:
            found[int(match[1])] = float(match[2])
        except ValueError:
            raise MeasureError(f"garbled {name} line for stage {match[1]}: {match[2]}") from None
    return found


def stage_jitter(density, current, capacitance, swing):
    """Timing variance (s^2) of one edge: white noise current of one-sided density S (A^2/Hz) integrated over
    the time t = C swing / I that the drive I takes to carry the node from its rail to the threshold,
    over the square of that drive. swing is the rail-to-threshold step."""
    if density < 0 or current <= 0 or capacitance <= 0 or swing <= 0:
        raise JitterError(f"stage with density {density:g}, drive {current:g} A and {capacitance:g} F has no edge")
    return density / 2 * capacitance * swing / current ** 3


def divider_variance(text, stages, vdd):
    """Timing variance (s^2) of one div edge, summed over the edge path's stages, and each stage's own."""
    currents, capacitances = read_numbered(text, "jitter_current"), read_numbered(text, "jitter_capacitance")
    table = read_noise_table(text)
    variances = []
    for stage in range(1, stages + 1):
        if stage not in currents or stage not in capacitances or (stage, "edge", "white") not in table:
            raise MeasureError(f"divider stage {stage} has no drive, capacitance or noise")
        variances.append(stage_jitter(table[(stage, "edge", "white")]["total"], abs(currents[stage]),
                                      capacitances[stage], vdd / 2))
    return float(sum(variances)), variances


def run_divider(corner):
    run_deck(corner, "divider", "jitter_divider", {"f_white": DIVIDER_WHITE, "f_cap": DIVIDER_CAPACITANCE}, minutes=10)


def divider(corner, lock, run=True):
    """Detector-referred phase density (rad^2/Hz, one-sided) of the divider's edge jitter, white from edge to edge."""
    folder = corner.folder / "jitter_divider"
    if run:
        run_divider(corner)
    variance, stages = divider_variance(finished(folder, "divider_table.txt"), DIVIDER_STAGES, corner.vdd)
    return 2 * (2 * math.pi * lock.f_ref) ** 2 * variance / lock.f_ref, stages


# modulator

def modulator_errors(ratio=RATIO, cycles=MASH_WINDOW * MASH_WINDOWS):
    """Divider edge errors in oscillator periods, the MASH run bit for bit from reset, less their mean."""
    word = mash.word_from_ratio(ratio)
    errors = np.cumsum(mash.long_run(word, cycles) * mash.FRAC_ONE - word) / mash.FRAC_ONE
    return errors - errors.mean()


def loop_weights(frequency, parameters, lock, low=BAND[0], high=BAND[1]):
    """Weights that turn a density of the edge errors' phase (rad^2/Hz, oscillator radians) on evenly spaced
    bins into the phase variance at the oscillator (rad^2) through the closed loop, zero outside the band.

    The variance is summed on the density's own bins, because the modulator's lines would be smeared by a
    resampled grid."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or not np.allclose(np.diff(frequency), frequency[1] - frequency[0]):
        raise JitterError("the bins must be evenly spaced")
    weights = np.zeros_like(frequency)
    inside = (frequency >= low) & (frequency <= high)
    gain, _ = transfers(frequency[inside], parameters, lock)
    weights[inside] = gain / lock.ratio ** 2 * (frequency[1] - frequency[0])
    return weights


def window_densities(errors, f_ref, window=MASH_WINDOW, count=MASH_WINDOWS):
    """Bins and the one-sided density (rad^2/Hz) of 2 pi times the edge errors in each of `count`
    consecutive windows, each with a Hann window and its own line removed."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise JitterError("edge errors must be a finite vector")
    if count < 2 or errors.size < count * window:
        raise JitterError(f"{errors.size} cycles hold no {count} windows of {window}")
    segments = 2 * np.pi * errors[:count * window].reshape(count, window)
    return periodogram(segments, fs=f_ref, window="hann", detrend="linear", axis=-1)


def closed_form_density(frequency, f_ref):
    """One-sided density (rad^2/Hz) of 2 pi times a MASH 1-1's edge error, the difference of a last-stage
    residue that is white and uniform over one period: 2 (1/12) / f_ref |2 sin(pi f / f_ref)|^2 (2 pi)^2."""
    frequency = np.asarray(frequency, dtype=float)
    return 2 * (1 / 12) / f_ref * (2 * np.sin(np.pi * frequency / f_ref)) ** 2 * (2 * np.pi) ** 2


def fractional_spur(frequency, densities, weights):
    """The window that the swept fractional spur lifts most: its index, its variance through the loop less
    the windows' mean (rad^2), and the frequency (Hz) at which its excess over the mean density peaks."""
    frequency, densities, weights = (np.asarray(value, dtype=float) for value in (frequency, densities, weights))
    if densities.ndim != 2 or densities.shape[0] < 2 or densities.shape[1:] != frequency.shape \
            or weights.shape != frequency.shape:
        raise JitterError("the spur needs two or more window densities on the weights' bins")
    if not np.all(np.isfinite(densities)) or np.any(densities < 0):
        raise JitterError("a window density is negative or not finite")
    variances = densities @ weights
    worst = int(np.argmax(variances))
    excess = (densities[worst] - densities.mean(axis=0)) * weights
    return worst, float(variances[worst] - variances.mean()), float(frequency[np.argmax(excess)])


@dataclass
class Quantization:
    frequency: np.ndarray
    density: np.ndarray
    variance: float
    closed_form: float
    windows: np.ndarray
    spur: float
    spur_frequency: float
    spur_window: int


def quantization(errors, parameters, lock, window=MASH_WINDOW, count=MASH_WINDOWS):
    """The modulator's share through the closed loop from the windows' mean density, its closed form, each
    window's own and the swept spur, as phase variances at the oscillator (rad^2)."""
    frequency, densities = window_densities(errors, lock.f_ref, window, count)
    weights = loop_weights(frequency, parameters, lock)
    density = densities.mean(axis=0)
    worst, spur, spur_frequency = fractional_spur(frequency, densities, weights)
    return Quantization(frequency, density, float(density @ weights),
                        float(closed_form_density(frequency, lock.f_ref) @ weights), densities @ weights,
                        spur, spur_frequency, worst)


@dataclass
class Fold:
    up: float
    down: float
    equal: float
    measured: float
    variance: float
    frequency: np.ndarray
    density: np.ndarray


def phase_density(phases, f_ref, segment=FOLD_SEGMENT):
    """Bins and the one-sided density (rad^2/Hz) of an oscillator phase in cycles, one sample a reference cycle."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2 * segment or not np.all(np.isfinite(phases)):
        raise JitterError(f"a phase of {phases.size} samples holds no two segments of {segment}")
    return welch(2 * np.pi * phases, fs=f_ref, window="hann", nperseg=segment, detrend="linear")


def band_variance(frequency, density, low=BAND[0], high=BAND[1]):
    """Sum of a density on its own evenly spaced bins within the band (rad^2)."""
    inside = (frequency >= low) & (frequency <= high)
    return float(np.sum(density[inside]) * (frequency[1] - frequency[0]))


def mismatch_fold(parameters, lock, moduli, up=None, down=None, settle=FOLD_SETTLE):
    """The modulator's share in the sampled loop at the pump's up and down currents (the lock code's measured
    ones unless given) and at their mean in both, and the fold: the share of the difference of the two runs'
    phases, which the up/down mismatch makes of the shaped noise through the detector's bend."""
    measured_up, measured_down = lock.halves(parameters)
    up = measured_up if up is None else up
    down = measured_down if down is None else down
    moduli = np.asarray(moduli)
    if moduli.ndim != 1 or moduli.size <= settle:
        raise JitterError(f"{moduli.size} moduli leave nothing after {settle} cycles of settling")
    mean = (up + down) / 2
    ratio = mash.ratio_from_word(mash.word_from_ratio(lock.ratio))
    c2 = lock.loop_c2(parameters)
    _, equal = model.sampled_loop(parameters, moduli, ratio, lock.kvco, mean, mean, c2)
    _, measured = model.sampled_loop(parameters, moduli, ratio, lock.kvco, up, down, c2)
    equal, measured = equal[settle:], measured[settle:]
    frequency, density = phase_density(measured - equal, lock.f_ref)
    return Fold(up, down, band_variance(*phase_density(equal, lock.f_ref)),
                band_variance(*phase_density(measured, lock.f_ref)), band_variance(frequency, density),
                frequency, density)


# the estimate

@dataclass
class Estimate:
    lock: Lock
    frequency: np.ndarray
    densities: dict
    variances: dict
    oscillator: Oscillator = None
    on_times: dict = None
    quantization: Quantization = None
    fold: Fold = None
    modulator_cpu: float = None

    @property
    def variance(self):
        return sum(self.variances.values())

    def jitter(self):
        """rms jitter of the core clock (s): the oscillator's phase over two, at the core clock's frequency.

        It sums the random shares only. The swept fractional spur is deterministic and is reported apart."""
        return rms_jitter(self.variance / 4, self.lock.f_core)


def combine(parameters, lock, frequency, oscillator_white, oscillator_flicker, bias_osc, pump_noise, modulator, temp,
            divider=0.0, fold=None):
    """Phase density at the oscillator (rad^2/Hz) of every source through the closed loop.

    oscillator_white and _flicker are c/f^2 and c/f^3 coefficients, bias_osc the bias's (white, flicker) pair
    through the tail, pump_noise {group: (K, W)} of the pump's mean output current, modulator the bins and
    density of 2 pi times the edge errors, divider the detector-referred phase density of the divider
    (rad^2/Hz) and fold the bins and density of the mismatch's fold, already at the oscillator."""
    low, high = transfers(frequency, parameters, lock)
    to_phase = (2 * math.pi / lock.icp) ** 2
    densities = {
        "oscillator_white": oscillator_white / frequency ** 2 * high,
        "oscillator_flicker": oscillator_flicker / frequency ** 3 * high,
        "bias": (bias_osc[0] / frequency ** 2 + bias_osc[1] / frequency ** 3) * high,
    }
    for name, (k, w) in pump_noise.items():
        densities[name] = densities.get(name, 0) + (w + k / frequency) * to_phase * low

    resistor = 4 * BOLTZMANN * (temp + CELSIUS) * parameters.r1 * filter_transfer(
        frequency, parameters.r1, parameters.c1, lock.loop_c2(parameters))
    densities["filter_resistor"] = resistor * (lock.kvco / frequency) ** 2 * high
    densities["divider"] = np.full_like(frequency, float(divider)) * low
    bins, density = modulator
    densities["quantization"] = np.interp(frequency, bins[1:], density[1:]) * low / lock.ratio ** 2
    if fold is not None:
        densities["mismatch_fold"] = np.interp(frequency, fold[0][1:], fold[1][1:])
    return densities


def estimate(corner, parameters, run=True, lock=None):
    """The estimate at the corner, from the model's measured parameters, at the lock point that the logic's
    rules give on them unless a measured one is given.

    With run False the decks are not run, and their outputs are read from the corner's folder as an
    earlier run of the bench left them."""
    lock = lock_point(parameters) if lock is None else lock
    started = resource.getrusage(resource.RUSAGE_THREAD).ru_utime
    errors = modulator_errors(lock.ratio)
    modulator = quantization(errors, parameters, lock)
    moduli = mash.long_run(mash.word_from_ratio(lock.ratio), FOLD_SETTLE + FOLD_CYCLES)
    folded = mismatch_fold(parameters, lock, moduli)
    used = resource.getrusage(resource.RUSAGE_THREAD).ru_utime - started

    found = oscillator(corner, lock, run)
    pump_noise, times = pump(corner, lock, parameters, errors / lock.f_osc, run)
    divider_density, _ = divider(corner, lock, run)
    for name, groups in (("oscillator", found.white), ("oscillator", found.flicker), ("pump", pump_noise)):
        if not {name, "bias"} <= groups.keys():
            raise MeasureError(f"the {name} deck's noise holds no {name} or bias devices")
    frequency = grid(*PLOT_RANGE)
    temp = spice.corner()["temp"] if run else corner.temp
    densities = combine(parameters, lock, frequency, found.white["oscillator"], found.flicker["oscillator"],
                        (found.white["bias"], found.flicker["bias"]), pump_noise,
                        (modulator.frequency, modulator.density), temp, divider_density,
                        (folded.frequency, folded.density))
    variances = {name: integrate(frequency, density) for name, density in densities.items()}
    variances["quantization"] = modulator.variance
    variances["mismatch_fold"] = folded.variance
    return Estimate(lock, frequency, densities, variances, found, times, modulator, folded, used)


@dataclass
class Saved:
    folder: Path
    vdd: float
    temp: float


def saved(folder):
    """A corner's folder as a finished run of the model or jitter bench left it, with its supply and temperature."""
    folder = Path(folder)
    path = folder / "header.spice"
    if not path.is_file():
        raise SimulationError(f"{path}: no such header")
    text = path.read_text()
    temps = re.findall(r"(?im)^\s*\.temp\s+(\S+)\s*$", text)
    supplies = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", text)
    if len(temps) != 1 or len(supplies) != 1:
        raise MeasureError(f"{path} holds {len(temps)} temperatures and {len(supplies)} supplies, not one of each")
    try:
        return Saved(folder, float(supplies[0]), float(temps[0]))
    except ValueError:
        raise MeasureError(f"{path}: garbled supply {supplies[0]!r} or temperature {temps[0]!r}") from None


def picoseconds(variance, lock):
    return rms_jitter(variance, lock.f_osc) * 1e12


def print_estimate(result, stream=None):
    stream = stream or sys.stdout
    lock, found = result.lock, result.oscillator
    total = result.variance
    print("jitter: an estimate from the impulse sensitivity, .noise at bias points and the loop model; "
          "transient runs are noiseless", file=stream)
    print(f"jitter_ps = {result.jitter() * 1e12:.4f}", file=stream)
    for name in SOURCES:
        print(f"jitter_share_{name}_pct = {100 * result.variances.get(name, 0.0) / total:.2f}", file=stream)
    for name in SOURCES:
        value = np.interp(1e6, result.frequency, result.densities.get(name, np.zeros_like(result.frequency)))
        print(f"pn_1mhz_{name}_dbc = {float(dbc(max(value, 1e-30))):.2f}", file=stream)
    total_1mhz = sum(np.interp(1e6, result.frequency, density) for density in result.densities.values())
    print(f"pn_1mhz_dbc = {float(dbc(total_1mhz)):.2f}", file=stream)
    modulator, folded = result.quantization, result.fold
    if modulator is not None:
        print(f"jitter_quantization_ps = {picoseconds(modulator.variance, lock):.4f}", file=stream)
        print(f"jitter_quantization_closed_form_ps = {picoseconds(modulator.closed_form, lock):.4f}", file=stream)
        print(f"jitter_quantization_window_min_ps = {picoseconds(modulator.windows.min(), lock):.4f}", file=stream)
        print(f"jitter_quantization_window_max_ps = {picoseconds(modulator.windows.max(), lock):.4f}", file=stream)
        print(f"jitter_fractional_spur_dbc = {10 * math.log10(max(modulator.spur, 1e-30) / 2):.2f}", file=stream)
        print(f"jitter_fractional_spur_ps = {picoseconds(modulator.spur, lock):.4f}", file=stream)
        print(f"jitter_fractional_spur_mhz = {modulator.spur_frequency / 1e6:.3f}", file=stream)
        print(f"jitter_fractional_spur_window = {modulator.spur_window}", file=stream)
    if folded is not None:
        mismatch = (folded.up - folded.down) / ((folded.up + folded.down) / 2)
        print(f"jitter_pump_mismatch_pct = {100 * mismatch:.3f}", file=stream)
        print(f"jitter_quantization_equal_currents_ps = {picoseconds(folded.equal, lock):.4f}", file=stream)
        print(f"jitter_quantization_measured_currents_ps = {picoseconds(folded.measured, lock):.4f}", file=stream)
        print(f"jitter_mismatch_fold_ps = {picoseconds(folded.variance, lock):.4f}", file=stream)
    if result.modulator_cpu is not None:
        print(f"jitter_modulator_cpu_s = {result.modulator_cpu:.2f}", file=stream)
    if found is not None:
        print(f"jitter_gamma_rms = {found.gamma_rms:.4f}", file=stream)
        print(f"jitter_gamma_dc = {found.gamma_dc:.4f}", file=stream)
        print(f"jitter_q_max_pc = {found.q_max * 1e12:.4f}", file=stream)
        print(f"jitter_f0_ghz = {found.f0 / 1e9:.5f}", file=stream)
    if result.on_times is not None:
        for state, value in result.on_times.items():
            print(f"jitter_pump_on_{state}_ps = {value * 1e12:.2f}", file=stream)
    print(f"jitter_band = {lock.band}", file=stream)
    print(f"jitter_code = {lock.code}", file=stream)
    print(f"jitter_vctrl = {lock.vctrl:.4f}", file=stream)
    print(f"jitter_kvco_mhz_per_v = {lock.kvco / 1e6:.2f}", file=stream)


def write_plot(path, result):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=100)
    core = 10 * math.log10(4)
    for name in SOURCES:
        density = result.densities.get(name)
        if density is not None and np.any(density > 0):
            axes.semilogx(result.frequency, dbc(np.maximum(density, 1e-30)) - core, label=name.replace("_", " "),
                          linewidth=1)
    axes.semilogx(result.frequency, dbc(sum(result.densities.values())) - core, "k", label="total", linewidth=1.6)
    for edge in BAND:
        axes.axvline(edge, color="grey", linewidth=0.6, linestyle="--")
    axes.set_ylim(-190, -70)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the core clock (dBc/Hz)")
    axes.set_title(f"estimate, {result.jitter() * 1e12:.2f} ps rms from 10 kHz to 62.5 MHz", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def report(corner, parameters, stream=None):
    """Run the estimate at the corner, print its figures and leave phase_noise.png in the run folder.

    The CPU time is read from the runs' own logs, since another estimate may share this process.
    """
    stream = stream or sys.stdout
    started = resource.getrusage(resource.RUSAGE_THREAD).ru_utime
    result = estimate(corner, parameters)
    print_estimate(result, stream)
    write_plot(corner.folder / "phase_noise.png", result)
    logs = [corner.folder / folder / f"{deck}.log"
            for folder, deck in (("jitter_oscillator", "oscillator"), ("jitter_pump", "pump"), ("jitter_divider", "divider"))]
    used = spice.logged_cpu(logs) + resource.getrusage(resource.RUSAGE_THREAD).ru_utime - started
    print(f"jitter_cpu_s = {used:.1f}", file=stream)
    stream.flush()
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="The jitter estimate at the signoff corner from saved model parameters.")
    parser.add_argument("parameters", help="parameters JSON that the model bench saved at this corner")
    parser.add_argument("--from-folder", help="a corner folder of a finished model or jitter bench run: its decks' "
                                              "outputs are read, ngspice is not run and nothing is written")
    parser.add_argument("--lock", help="the lock point that the jitter bench saved (lock.json), in place of the one "
                                       "that the logic's rules give on the parameters' curves")
    arguments = parser.parse_args(argv)
    parameters = model.Parameters.load(arguments.parameters)
    lock = Lock.load(arguments.lock) if arguments.lock else None
    if arguments.from_folder:
        print_estimate(estimate(saved(arguments.from_folder), parameters, run=False, lock=lock))
    elif lock is not None:
        parser.error("--lock needs --from-folder")
    else:
        report(characterise.Corner(), parameters)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, model.ParameterError, model.ModelError, OSError, ValueError) as error:
        print(f"jitter estimate failed: {error}", file=sys.stderr)
        sys.exit(1)
