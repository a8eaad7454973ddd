import copy
import json
import math
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from medra import design, mash
from medra.profile import Profile

BANDS = 16
CODES = 16

# oscillator table
TABLE_LOW = -0.3
TABLE_HIGH = 1.5
TABLE_STEP = 1e-3

# wake: en on a rising reference edge, the divider released on a falling one
WAKE_RELEASE_CYCLES = 7.5

# wake runs, from the release on
RELOCK_DURATION = 5e-6

# integration
SUBSTEP = 2e-9
PHASE_TOLERANCE = 1e-7
# a held filter this close to its tap moves the frequency by a few Hz at most
SETTLED = 1e-7
GAUSS_NODES = (0.5 - 0.5 * math.sqrt(0.6), 0.5, 0.5 + 0.5 * math.sqrt(0.6))
GAUSS_WEIGHTS = (5 / 18, 8 / 18, 5 / 18)


class ParameterError(ValueError):
    pass


class ModelError(RuntimeError):
    pass


@dataclass
class Parameters:
    f_ref: float
    curves: list
    icp_up: list
    icp_dn: list
    r1: float
    c1: float
    c2: float
    taps: tuple
    divider_delay: float
    reset_width: float
    restart_time: float
    # release to the divider's first output edge, its delay included
    first_delay: float = None
    corner: str = "tt"
    # the mid tap's share of the ladder below it, 11 units of 1.25 kohm, in series with its switches
    precharge_resistance: float = 12e3
    source: str = ""
    # the whole capacitance on vctrl with the tank, pump and precharge attached, [[volts...], [farads...]];
    # without it c2 alone is taken
    c2_loaded: list = None

    def __post_init__(self):
        self.check()

    def check(self):
        def positive(name, value):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ParameterError(f"{name} must be a positive number, not {value!r}")

        def not_negative(name, value):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise ParameterError(f"{name} must be a number of at least zero, not {value!r}")

        for name in ("f_ref", "r1", "c1", "c2", "precharge_resistance"):
            positive(name, getattr(self, name))
        for name in ("divider_delay", "reset_width", "restart_time"):
            not_negative(name, getattr(self, name))
        if self.first_delay is not None:
            positive("first_delay", self.first_delay)
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError(f"corner must be a name, not {self.corner!r}")

        if not isinstance(self.curves, (list, tuple)) or len(self.curves) != BANDS:
            raise ParameterError(f"curves must hold {BANDS} bands")
        curves = []
        for band, curve in enumerate(self.curves):
            if curve is None:
                curves.append(None)
                continue
            try:
                vctrl, frequency = curve
                vctrl = np.array(vctrl, dtype=float)
                frequency = np.array(frequency, dtype=float)
            except (TypeError, ValueError):
                raise ParameterError(f"band {band}: a curve is a pair of number lists") from None
            if vctrl.ndim != 1 or vctrl.shape != frequency.shape or vctrl.size < 2:
                raise ParameterError(f"band {band}: voltages and frequencies must be equal lists of two or more")
            if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
                raise ParameterError(f"band {band}: values that are not finite")
            if np.any(np.diff(vctrl) <= 0):
                raise ParameterError(f"band {band}: control voltages must rise")
            if np.any(frequency <= 0):
                raise ParameterError(f"band {band}: frequencies must be positive")
            curves.append((vctrl, frequency))
        self.curves = curves

        for name in ("icp_up", "icp_dn"):
            values = getattr(self, name)
            if not isinstance(values, (list, tuple, np.ndarray)) or len(values) != CODES:
                raise ParameterError(f"{name} must hold {CODES} codes")
            for code, value in enumerate(values):
                positive(f"{name}[{code}]", value)
            setattr(self, name, [float(value) for value in values])

        if self.c2_loaded is not None:
            try:
                vctrl, capacitance = (np.array(values, dtype=float) for values in self.c2_loaded)
            except (TypeError, ValueError):
                raise ParameterError("c2_loaded must be a pair of number lists") from None
            if vctrl.ndim != 1 or vctrl.shape != capacitance.shape or vctrl.size < 2:
                raise ParameterError("c2_loaded: voltages and capacitances must be equal lists of two or more")
            if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(capacitance))):
                raise ParameterError("c2_loaded: values that are not finite")
            if np.any(np.diff(vctrl) <= 0) or np.any(capacitance <= 0):
                raise ParameterError("c2_loaded: voltages must rise and capacitances be positive")
            self.c2_loaded = [vctrl.tolist(), capacitance.tolist()]

        if not isinstance(self.taps, (list, tuple)) or len(self.taps) != 3:
            raise ParameterError("taps must be low, mid and high")
        for value in self.taps:
            positive("tap", value)
        if not self.taps[0] < self.taps[1] < self.taps[2]:
            raise ParameterError(f"taps {self.taps} must rise")
        self.taps = tuple(float(value) for value in self.taps)

    @property
    def period(self):
        return 1 / self.f_ref

    def icp(self, code):
        """The pump's linear gain at a code: the mean of its two halves."""
        return 0.5 * (self.icp_up[code] + self.icp_dn[code])

    def c2_at(self, vctrl):
        """C2 with its loads at a control voltage, held at the end values outside the measured points."""
        if self.c2_loaded is None:
            return np.full(np.shape(vctrl), self.c2) if np.ndim(vctrl) else self.c2
        vctrl = np.asarray(vctrl, dtype=float)
        if not np.all(np.isfinite(vctrl)):
            raise ModelError("a control voltage that is not finite has no C2")
        value = np.interp(vctrl, *self.c2_loaded)
        return float(value) if value.ndim == 0 else value

    def to_dict(self):
        data = asdict(self)
        data["curves"] = [None if curve is None else [list(map(float, curve[0])), list(map(float, curve[1]))]
                          for curve in self.curves]
        data["taps"] = list(self.taps)
        return data

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"{path}: no such parameters file")
        try:
            data = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise ParameterError(f"{path}: not JSON ({error})") from None
        if not isinstance(data, dict):
            raise ParameterError(f"{path}: not a table of parameters")
        names = set(cls.__dataclass_fields__)
        unknown = set(data) - names
        if unknown:
            raise ParameterError(f"{path}: unknown parameters {sorted(unknown)}")
        try:
            return cls(**data)
        except TypeError as error:
            raise ParameterError(f"{path}: {error}") from None


class Curve:
    """One band's tuning: PCHIP through the measured points, straight on past the end points.

    The event loop reads a 1 mV table of the same curve, which is much faster than calling the
    interpolant and differs from it by well under 1 ppm.
    """

    def __init__(self, vctrl, frequency):
        self.vctrl = np.asarray(vctrl, dtype=float)
        self.points = np.asarray(frequency, dtype=float)
        self.interpolant = PchipInterpolator(self.vctrl, self.points, extrapolate=False)
        self.slope_low = (self.points[1] - self.points[0]) / (self.vctrl[1] - self.vctrl[0])
        self.slope_high = (self.points[-1] - self.points[-2]) / (self.vctrl[-1] - self.vctrl[-2])
        self.grid = np.arange(TABLE_LOW, TABLE_HIGH + TABLE_STEP / 2, TABLE_STEP)
        self.table = self(self.grid)
        self.values = self.table.tolist()

    def __call__(self, vctrl):
        vctrl = np.asarray(vctrl, dtype=float)
        inside = np.clip(vctrl, self.vctrl[0], self.vctrl[-1])
        frequency = self.interpolant(inside)
        frequency = np.where(vctrl < self.vctrl[0], self.points[0] + self.slope_low * (vctrl - self.vctrl[0]), frequency)
        frequency = np.where(vctrl > self.vctrl[-1], self.points[-1] + self.slope_high * (vctrl - self.vctrl[-1]),
                             frequency)
        return frequency

    def slope(self, vctrl):
        vctrl = np.asarray(vctrl, dtype=float)
        inside = self.interpolant.derivative()(np.clip(vctrl, self.vctrl[0], self.vctrl[-1]))
        inside = np.where(vctrl < self.vctrl[0], self.slope_low, inside)
        return np.where(vctrl > self.vctrl[-1], self.slope_high, inside)

    def fast(self, vctrl):
        position = (vctrl - TABLE_LOW) / TABLE_STEP
        if position <= 0:
            return self.values[0]
        index = int(position)
        if index >= len(self.values) - 1:
            return self.values[-1]
        share = position - index
        return self.values[index] + share * (self.values[index + 1] - self.values[index])

    def lock_point(self, frequency):
        """Control voltage for a frequency, on the curve's straight extensions where it lies outside."""
        if frequency < self.points[0]:
            return float(self.vctrl[0] + (frequency - self.points[0]) / self.slope_low)
        if frequency > self.points[-1]:
            return float(self.vctrl[-1] + (frequency - self.points[-1]) / self.slope_high)
        inside = (self.grid >= self.vctrl[0]) & (self.grid <= self.vctrl[-1])
        return float(np.interp(frequency, self.table[inside], self.grid[inside]))

    def window(self, low=design.VCTRL_LOW, high=design.VCTRL_HIGH, points=601):
        values = self(np.linspace(low, high, points))
        return float(values.min()), float(values.max())


def tuning(parameters):
    """A Curve for each band, None where the band was not measured."""
    curves = []
    for band, curve in enumerate(parameters.curves):
        if curve is None:
            curves.append(None)
            continue
        curves.append(Curve(*curve))
        if np.any(np.diff(curves[-1].points) <= 0):
            raise ParameterError(f"band {band} does not tune upwards over its points")
    return curves


def whole(curves):
    missing = [band for band, curve in enumerate(curves) if curve is None]
    if missing:
        raise ParameterError(f"bands {missing} were not measured")
    return curves


class Loop:
    """The detector, pump, filter and oscillator between the divider's and the reference's edges.

    The caller brings the edges: `reference_edge` and `divider_edge` are detector events at the
    present time, `advance` moves the analog state on, and `time_to_cycles` says when the
    oscillator will have made a number of further cycles. Between events the pump current is
    constant, so the filter is integrated exactly and the oscillator's phase by Gauss-Legendre
    quadrature over sub-steps of at most 2 ns. While a tap holds the settled filter and no pump
    current flows, the phase runs on in one step at the tap's frequency.
    """

    def __init__(self, parameters, band, code, vctrl, vc1=None, curves=None, c2=None):
        self.parameters = parameters
        self.curves = curves if curves is not None else tuning(parameters)
        self.band = band
        self.code = code
        self.time = 0.0
        self.phase = 0.0
        self.vctrl = float(vctrl)
        self.vc1 = float(vctrl if vc1 is None else vc1)
        self.up = False
        self.down = False
        self.reset_at = None
        self.pump_enabled = True
        self.oscillator_enabled = True
        self._precharge = None

        # C2 with its loads is held at its value where the run starts, or at the one given
        c1 = parameters.c1
        c2 = self.c2 = float(parameters.c2_at(self.vctrl) if c2 is None else c2)
        self.capacitance = c1 + c2
        self.share_c1 = c1 / self.capacitance
        self.share_c2 = c2 / self.capacitance
        self.tau = parameters.r1 * c1 * c2 / self.capacitance
        self.tau_precharge = parameters.precharge_resistance * self.capacitance

    # settable state

    @property
    def band(self):
        return self._band

    @band.setter
    def band(self, value):
        if not 0 <= value < BANDS:
            raise ValueError(f"band {value} is outside 0..{BANDS - 1}")
        if self.curves[value] is None:
            raise ParameterError(f"band {value} was not measured")
        self._band = int(value)

    @property
    def code(self):
        return self._code

    @code.setter
    def code(self, value):
        if not 0 <= value < CODES:
            raise ValueError(f"pump code {value} is outside 0..{CODES - 1}")
        self._code = int(value)

    def hold(self, tap):
        """Precharge: tie vctrl and vc1 together onto a tap voltage, or release them with None.

        The switches are far below the tap's source resistance, so the two nodes share their
        charge at once and then settle together.
        """
        if tap is not None:
            merged = self.share_c1 * self.vc1 + self.share_c2 * self.vctrl
            self.vctrl = self.vc1 = merged
        self._precharge = tap

    @property
    def precharge(self):
        return self._precharge

    @precharge.setter
    def precharge(self, tap):
        self.hold(tap)

    def copy(self):
        return copy.copy(self)

    # detector

    def reference_edge(self):
        if self.reset_at is None:
            self.up = True
            self._arm_reset()

    def divider_edge(self):
        if self.reset_at is None:
            self.down = True
            self._arm_reset()

    def reset_detector(self):
        """Hold the detector in reset: both outputs low and no reset pending."""
        self.up = self.down = False
        self.reset_at = None

    def _arm_reset(self):
        if self.up and self.down:
            self.reset_at = self.time + self.parameters.reset_width

    @property
    def detector(self):
        return {"up": self.up, "down": self.down, "reset_at": self.reset_at}

    def current(self):
        if not self.pump_enabled:
            return 0.0
        current = 0.0
        if self.up:
            current += self.parameters.icp_up[self.code]
        if self.down:
            current -= self.parameters.icp_dn[self.code]
        return current

    # oscillator

    def frequency(self):
        return self.curves[self.band].fast(self.vctrl) if self.oscillator_enabled else 0.0

    def _voltages(self, current, duration):
        """vctrl and vc1 after a duration at a constant pump current, in closed form."""
        if self._precharge is not None:
            final = self._precharge + current * self.parameters.precharge_resistance
            level = final + (self.vctrl - final) * math.exp(-duration / self.tau_precharge)
            return level, level
        mean = self.share_c1 * self.vc1 + self.share_c2 * self.vctrl + current * duration / self.capacitance
        final = current * self.tau / self.c2
        difference = final + (self.vctrl - self.vc1 - final) * math.exp(-duration / self.tau)
        return mean + self.share_c1 * difference, mean - self.share_c2 * difference

    def _cycles(self, current, duration):
        """Oscillator cycles over a duration at a constant pump current."""
        if not self.oscillator_enabled:
            return 0.0
        curve = self.curves[self._band]
        total = 0.0
        for node, weight in zip(GAUSS_NODES, GAUSS_WEIGHTS):
            total += weight * curve.fast(self._voltages(current, node * duration)[0])
        return total * duration

    def _step(self, current, duration, end=None):
        self.phase += self._cycles(current, duration)
        self.vctrl, self.vc1 = self._voltages(current, duration)
        self.time = self.time + duration if end is None else end

    def _run(self, until, target=None):
        """Move on to `until`, or to the moment the phase reaches `target`; True if it did."""
        while True:
            if self.reset_at is not None and self.reset_at <= self.time:
                self.up = self.down = False
                self.reset_at = None
            if self.time >= until:
                return False
            limit = until if self.reset_at is None else min(until, self.reset_at)
            current = self.current()
            if current == 0.0 and self.settled():
                if self._coast(limit, target):
                    return True
                continue
            if limit == math.inf and (target is None or not self.oscillator_enabled):
                raise ModelError("the loop was asked to run without end")
            duration = limit - self.time
            end = limit
            if duration > SUBSTEP:
                duration, end = SUBSTEP, None
            if target is not None:
                cycles = self._cycles(current, duration)
                if self.phase + cycles >= target:
                    self._step(current, self._solve(current, target - self.phase, duration, cycles))
                    self.phase = target
                    return True
            self._step(current, duration, end)

    def settled(self):
        """True while a tap holds the filter and both nodes sit on it, so the frequency no longer moves."""
        tap = self._precharge
        return tap is not None and abs(self.vctrl - tap) < SETTLED and abs(self.vc1 - tap) < SETTLED

    def _coast(self, until, target):
        """Settled and with no pump current, the oscillator runs at one frequency, so the phase is a straight line."""
        frequency = self.frequency()
        if target is not None and frequency > 0:
            needed = (target - self.phase) / frequency
            if self.time + needed <= until:
                self.vctrl, self.vc1 = self._voltages(0.0, needed)
                self.time += needed
                self.phase = target
                return True
        if until == math.inf:
            raise ModelError("the oscillator is stopped and nothing else is to come")
        self.phase += (until - self.time) * frequency
        self.vctrl, self.vc1 = self._voltages(0.0, until - self.time)
        self.time = until
        return False

    def _solve(self, current, cycles, duration, cycles_at_end):
        """Time within a sub-step at which the oscillator has made `cycles` more cycles."""
        time = duration * cycles / cycles_at_end
        for _ in range(8):
            error = self._cycles(current, time) - cycles
            slope = self.curves[self._band].fast(self._voltages(current, time)[0])
            time -= error / slope
            if abs(error) < PHASE_TOLERANCE:
                break
        return min(max(time, 0.0), duration)

    def advance(self, duration):
        if duration < 0:
            raise ValueError("cannot advance by a negative time")
        self._run(self.time + duration)

    def advance_to_phase(self, target, until):
        """Advance until the oscillator's phase reaches target or the time reaches until; True if the phase did."""
        if target <= self.phase:
            return True
        return self._run(until, target)

    def cycles_in(self, duration):
        """Oscillator cycles over the next duration, on the present trajectory with no new edge."""
        probe = self.copy()
        probe._run(probe.time + duration)
        return probe.phase - self.phase

    def time_to_cycles(self, count):
        """Time until `count` more oscillator cycles, on the present trajectory with no new edge."""
        if count <= 0:
            return 0.0
        if not self.oscillator_enabled:
            return math.inf
        probe = self.copy()
        target = probe.phase + count
        horizon = probe.time + 4 * count / max(probe.frequency(), 1.0) + 1e-6
        if not probe._run(horizon, target):
            raise ModelError(f"the oscillator made no {count} cycles within {horizon - self.time:.3g} s")
        return probe.time - self.time


@dataclass
class Run:
    reference: np.ndarray
    divider: np.ndarray
    frequency: np.ndarray
    vctrl: np.ndarray
    words: list = field(default_factory=list)
    moduli: list = field(default_factory=list)

    def mean(self, cycles):
        """Oscillator frequency averaged over `cycles` reference cycles, ending at each cycle."""
        if len(self.frequency) < cycles:
            raise ValueError(f"a run of {len(self.frequency)} cycles has no {cycles}-cycle mean")
        return np.convolve(self.frequency, np.ones(cycles) / cycles, mode="valid")


def simulate(parameters, word, cycles, band, code, vctrl, vc1=None, phase_error=0.0, first_cycles=None,
             spread=False, profile_phase=0, start_phase=0.0, first_reference=None, oscillator_start=0.0,
             curves=None, c2=None):
    """The closed loop from the release of its divider and detector at time zero, for `cycles` reference cycles.

    The first reference edge comes `first_reference` after the release (one period unless given),
    and the others follow a period apart. `word` is the NINT.FRAC ratio word, or a list of ratio
    words for successive divider cycles (the last then holds); the modulator reads them through
    the profile's output register. The divider's first output edge comes `phase_error` after the
    first reference edge, or, with `first_cycles`, that many oscillator cycles after the release
    plus its delay. With `oscillator_start` the oscillator runs only from that time on. C2 is the one
    at the starting vctrl unless given.
    Returns the reference and divider edges, the oscillator's mean frequency over each reference
    cycle, vctrl at each reference edge, and the words and moduli the modulator took.
    """
    period = parameters.period
    delay = parameters.divider_delay
    first_reference = period if first_reference is None else first_reference
    if not 0 < first_reference <= period:
        raise ValueError(f"the first reference edge {first_reference:.3g} s after release is outside one period")
    loop = Loop(parameters, band, code, vctrl, vc1, curves, c2)
    loop.phase = start_phase
    loop.oscillator_enabled = oscillator_start <= 0
    sequence = [word] if isinstance(word, (int, np.integer)) else list(word)
    profile = Profile(sequence[0], enabled=spread, phase=profile_phase)
    modulator = mash.Mash()

    if first_cycles is None:
        if not delay < first_reference + phase_error < first_reference + period:
            raise ValueError(f"a first edge {phase_error:.3g} s from the reference edge is outside the next cycle")
        if not loop.oscillator_enabled:
            raise ValueError("a first edge set by its phase error needs the oscillator running at release")
        boundary = loop.phase + loop.cycles_in(first_reference + phase_error - delay)
    else:
        boundary = math.floor(loop.phase) + first_cycles

    reference, divider, phases, voltages, words, moduli = [], [], [], [], [], []
    edge = 0
    next_reference = first_reference
    output = None
    while edge <= cycles:
        upcoming = next_reference if output is None else min(next_reference, output)
        if not loop.oscillator_enabled:
            upcoming = min(upcoming, oscillator_start)
        if loop.advance_to_phase(boundary, upcoming):
            # the count is done: the next one takes the modulus on the modulator's output now
            if output is not None:
                raise ModelError("the divider finished a count before its previous edge came out")
            output = loop.time + delay
            moduli.append(modulator.modulus(profile.held))
            boundary += moduli[-1]
            continue
        if not loop.oscillator_enabled and loop.time >= oscillator_start:
            loop.oscillator_enabled = True
            continue
        if output is not None and output <= next_reference:
            loop.divider_edge()
            divider.append(loop.time)
            words.append(profile.held)
            modulator.clock(profile.held)
            profile.clock()
            if len(words) < len(sequence):
                profile.base = sequence[len(words)]
            output = None
            continue
        loop.reference_edge()
        reference.append(loop.time)
        phases.append(loop.phase)
        voltages.append(loop.vctrl)
        edge += 1
        next_reference = first_reference + edge * period

    phases = np.array(phases)
    return Run(np.array(reference), np.array(divider), np.diff(phases) / period, np.array(voltages[:-1]), words,
               moduli)


def sampled_loop(parameters, moduli, ratio, kvco, icp_up, icp_dn, c2=None):
    """Detector errors (s, the divider's edge late positive) and the oscillator's phase (cycles, against
    `ratio` times f_ref) at each reference cycle, one modulus a cycle, in the sampled domain.

    It is the loop of `Loop` reduced to one step a cycle about its lock point. The oscillator runs at
    the ratio's frequency plus kvco times the change of vctrl. The divider's count ends divider_delay
    before its edge, and the pump's whole charge lands at the reference edge. Both halves stay on for
    the reset width past the later edge, so a cycle's charge is
    icp_up (max(error, 0) + reset_width) - icp_dn (max(-error, 0) + reset_width). The filter moves
    as in `Loop`, with C2 of the filter alone unless given.
    """
    moduli = np.asarray(moduli, dtype=float)
    if moduli.ndim != 1 or moduli.size == 0 or not np.all(np.isfinite(moduli)):
        raise ValueError("moduli must be a finite, non-empty list")
    for name, value in (("ratio", ratio), ("kvco", kvco), ("icp_up", icp_up), ("icp_dn", icp_dn)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    period, delay, overlap = parameters.period, parameters.divider_delay, parameters.reset_width
    if delay >= period:
        raise ModelError(f"a divider delay of {delay:.3g} s leaves no sampled cycle")
    c1 = parameters.c1
    c2 = parameters.c2 if c2 is None else c2
    capacitance = c1 + c2
    share_c1 = c1 / capacitance
    tau = parameters.r1 * c1 * c2 / capacitance
    f_osc = ratio * parameters.f_ref
    before, after = delay, period - delay
    decay_before, decay_after = math.exp(-before / tau), math.exp(-after / tau)
    swing_before, swing_after = tau * (1 - decay_before), tau * (1 - decay_after)

    # filter mean and difference about the lock point, then the oscillator's cycles and the count's end,
    # both against the ratio's, each read where a count ends
    mean = difference = phase = boundary = 0.0
    errors, phases = np.empty(moduli.size), np.empty(moduli.size)
    for index, modulus in enumerate(moduli.tolist()):
        error = (boundary - phase) / (f_osc + kvco * (mean + share_c1 * difference))
        if error > 0:
            charge = icp_up * (error + overlap) - icp_dn * overlap
        else:
            charge = icp_up * overlap - icp_dn * (overlap - error)
        errors[index], phases[index] = error, phase

        made = mean * before + share_c1 * difference * swing_before
        difference = difference * decay_before + charge / c2
        mean += charge / capacitance
        made += mean * after + share_c1 * difference * swing_after
        difference *= decay_after
        phase += kvco * made
        boundary += modulus - ratio
    if not np.all(np.abs(errors) < period / 2):
        raise ModelError("the sampled loop slips a cycle")
    return errors, phases


# calibration rule

def search_band(parameters, ratio, curves=None):
    """Band that the binary search and its neighbour check pick, counting at the spread's centre."""
    curves = whole(curves if curves is not None else tuning(parameters))
    target = design.search_ratio(ratio)
    mid = parameters.taps[1]
    counts = {}

    def count(band):
        if band not in counts:
            counts[band] = design.edge_count(float(curves[band](mid)), target, design.SEARCH_CYCLES)
        return counts[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if count(band | bit) >= design.SEARCH_CYCLES:
            band |= bit
    neighbour = band + 1 if count(band) >= design.SEARCH_CYCLES else band - 1
    if 0 <= neighbour < BANDS and abs(count(neighbour) - design.SEARCH_CYCLES) < abs(count(band) - design.SEARCH_CYCLES):
        band = neighbour
    return band


def calibrate(parameters, ratio, band, curves=None, target=None):
    """Pump code from the counts at the three taps, or None where calibration fails."""
    curves = curves if curves is not None else tuning(parameters)
    if curves[band] is None:
        raise ParameterError(f"band {band} was not measured")
    counts = [design.edge_count(float(curves[band](tap)), design.search_ratio(ratio)) for tap in parameters.taps]
    return design.pump_code(*counts, target=target)


def pump_setting(parameters, ratio, band, curves=None, target=None):
    """The calibrated code and True, or where calibration fails, the end of the range it asks past and False.

    The logic stops at a failed calibration. The model goes on at the nearest code, so that the
    rows show how far the loop then lies from its limits.
    """
    code = calibrate(parameters, ratio, band, curves, target)
    if code is not None:
        return code, True
    curves = curves if curves is not None else tuning(parameters)
    counts = [design.edge_count(float(curves[band](tap)), design.search_ratio(ratio)) for tap in parameters.taps]
    lower, upper = design.chord(*counts)
    target = design.gain_target() if target is None else target
    asked = math.inf if upper <= lower else target / (design.ICP_UNIT_SHARE * (upper - lower)) - design.CODE_OFFSET
    return (CODES - 1 if asked > 0 else 0), False


# linear loop

def impedance(s, r1, c1, c2):
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def open_loop(frequency, parameters, icp, kvco, ratio, c2=None):
    """T(j 2 pi f) with the detector's half-period sampling delay and the divider's delay; C2 of the
    filter alone unless given."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    c2 = parameters.c2 if c2 is None else c2
    delay = parameters.period / 2 + parameters.divider_delay
    detector = icp / (2 * np.pi)
    oscillator = 2 * np.pi * kvco / (s * ratio)
    return detector * impedance(s, parameters.r1, parameters.c1, c2) * oscillator * np.exp(-s * delay)


def third_pole(parameters, c2):
    """The filter's pole (Hz) above its zero, at a C2."""
    c1, r1 = parameters.c1, parameters.r1
    return (c1 + np.asarray(c2, dtype=float)) / (2 * np.pi * r1 * c1 * np.asarray(c2, dtype=float))


def crossover(parameters, icp, kvco, ratio, c2=None):
    """Unity-gain frequency (Hz) and phase margin (degrees), element by element.

    |T| falls monotonically with frequency for this filter, so a bisection on log f finds the
    one crossing. The phase is summed term by term to avoid wrapping.
    """
    c2 = parameters.c2 if c2 is None else c2
    icp, kvco, ratio, c2 = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (icp, kvco, ratio, c2)))
    if np.any(kvco <= 0) or np.any(icp <= 0):
        raise ModelError("the loop gain must be positive for a crossover")
    if np.any(c2 <= 0):
        raise ModelError("C2 must be positive for a crossover")
    low = np.full(icp.shape, 1e3)
    high = np.full(icp.shape, 1e9)
    for _ in range(60):
        middle = np.sqrt(low * high)
        above = np.abs(open_loop(middle, parameters, icp, kvco, ratio, c2)) > 1
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    frequency = np.sqrt(low * high)
    omega = 2 * np.pi * frequency
    c1, r1 = parameters.c1, parameters.r1
    delay = parameters.period / 2 + parameters.divider_delay
    phase = (np.arctan(omega * r1 * c1) - np.arctan(omega * r1 * c1 * c2 / (c1 + c2)) - omega * delay)
    return frequency, np.degrees(phase)


def closed_loop(parameters, icp, kvco, ratio, c2=None, points=1201):
    """The closed loop's -3 dB frequency (Hz) and its peaking (dB), element by element.

    H = T / (1 + T) takes the reference's phase to the divided oscillator's, so it is the jitter transfer
    with unit gain at low offsets. The peak is found on a log grid and refined on a parabola through its
    neighbours, and the -3 dB point by bisection past the peak.
    """
    c2 = parameters.c2 if c2 is None else c2
    icp, kvco, ratio, c2 = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (icp, kvco, ratio, c2)))
    if np.any(kvco <= 0) or np.any(icp <= 0) or np.any(c2 <= 0):
        raise ModelError("the loop gain and C2 must be positive for a closed-loop response")
    grid = np.logspace(3, 9, points)
    shape = icp.shape

    def response(frequency):
        gain = open_loop(frequency, parameters, icp, kvco, ratio, c2)
        return np.abs(gain / (1 + gain))

    levels = 20 * np.log10(np.stack([response(np.full(shape, frequency)) for frequency in grid], axis=-1))
    top = np.clip(np.argmax(levels, axis=-1), 1, points - 2)
    left, centre, right = (np.take_along_axis(levels, (top + shift)[..., None], -1)[..., 0] for shift in (-1, 0, 1))
    curvature = left - 2 * centre + right
    offset = np.where(curvature < 0, 0.5 * (left - right) / np.where(curvature < 0, curvature, -1), 0.0)
    peaking = centre - 0.25 * (left - right) * offset

    below = (levels < -10 * math.log10(2)) & (np.arange(points) > top[..., None])
    if not np.all(below.any(axis=-1)):
        raise ModelError("the closed loop does not fall 3 dB below 1 GHz")
    index = np.argmax(below, axis=-1)
    low, high = grid[index - 1], grid[index]
    for _ in range(50):
        middle = np.sqrt(low * high)
        above = response(middle) >= math.sqrt(0.5)
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return np.sqrt(low * high), np.maximum(peaking, 0.0)


# lock points over the ratio range and the spread

@dataclass
class LockPoint:
    ratio: float
    spread: str
    band: int
    code: int
    vctrl: float
    kvco: float
    calibrated: bool = True
    bandwidth: float = 0.0
    phase_margin: float = 0.0
    c2: float = 0.0
    closed_bandwidth: float = 0.0
    peaking: float = 0.0

    @property
    def locked_ratio(self):
        return self.ratio * (1 if self.spread == "top" else 1 - design.SPREAD_DEPTH)


def lock_points(parameters, curves=None, step=0.01, target=None):
    """Band, code, control voltage, gain, C2, bandwidth, phase margin and the closed loop's -3 dB point and
    peaking at the top and bottom of the spread of every ratio. A point without gain has no crossover, and
    its bandwidth, margin and closed-loop figures read zero."""
    curves = curves if curves is not None else tuning(parameters)
    low, high = design.RATIO_RANGE
    ratios = np.round(np.arange(low, high + step / 2, step), 6)
    points = []
    for ratio in ratios:
        band = search_band(parameters, ratio, curves)
        code, calibrated = pump_setting(parameters, ratio, band, curves, target)
        for name in ("top", "bottom"):
            point = LockPoint(float(ratio), name, band, code, 0.0, 0.0, calibrated)
            point.vctrl = curves[band].lock_point(point.locked_ratio * parameters.f_ref)
            point.kvco = float(curves[band].slope(point.vctrl))
            point.c2 = float(parameters.c2_at(point.vctrl))
            points.append(point)

    gaining = [point for point in points if point.kvco > 0]
    if gaining:
        bandwidth, margin = crossover(parameters, [parameters.icp(point.code) for point in gaining],
                                      [point.kvco for point in gaining], [point.locked_ratio for point in gaining],
                                      [point.c2 for point in gaining])
        for point, fc, pm in zip(gaining, bandwidth, margin):
            point.bandwidth, point.phase_margin = float(fc), float(pm)
        closed, peaking = closed_loop(parameters, [parameters.icp(point.code) for point in gaining],
                                      [point.kvco for point in gaining], [point.locked_ratio for point in gaining],
                                      [point.c2 for point in gaining])
        for point, f3db, peak in zip(gaining, closed, peaking):
            point.closed_bandwidth, point.peaking = float(f3db), float(peak)
    return points


# band coverage

def coverage(curves, low=design.VCTRL_LOW, high=design.VCTRL_HIGH):
    """Lowest and highest frequency of the bank over the window, and the least overlap of adjacent bands.

    The overlap of two neighbours is the frequency range that both reach, over the wider band's width.
    """
    ranges = [curve.window(low, high) for curve in whole(curves)]
    overlaps = []
    for (low_a, high_a), (low_b, high_b) in zip(ranges[:-1], ranges[1:]):
        shared = min(high_a, high_b) - max(low_a, low_b)
        overlaps.append(shared / max(high_a - low_a, high_b - low_b))
    return min(r[0] for r in ranges), max(r[1] for r in ranges), min(overlaps)


# time-domain figures

def settled_time(times, means, target, tolerance_ppm=100):
    """Time after which every mean stays within tolerance of the target; inf if the last one is outside."""
    times = np.asarray(times, dtype=float)
    error = np.abs(np.asarray(means, dtype=float) / target - 1) * 1e6
    if times.shape != error.shape or times.size == 0:
        raise ValueError("times and means must be equal, non-empty lists")
    if not np.all(np.isfinite(error)):
        raise ValueError("means that are not finite")
    outside = np.nonzero(error > tolerance_ppm)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == error.size - 1:
        return math.inf
    return float(times[outside[-1] + 1])


def relock(parameters, band, code, ratio, phases=16, duration=RELOCK_DURATION, windows=(32, 8), curves=None):
    """Worst time from en to 100 ppm on wake, over `phases` restart instants across one reference period.

    The wake follows the logic. The filter has been precharged to the mid tap with the detector
    held, en rises on a reference edge, and the oscillator restarts restart_time after it, later
    by a swept share of a period, at the mid tap's frequency. The divider, detector and pump are
    released together on the falling reference edge WAKE_RELEASE_CYCLES after en. The divider's
    first output edge comes first_delay after the release, or after the restart where that is
    later. The frequency is averaged over each of `windows` reference cycles, ending at every
    reference edge, and one worst time is returned for each; inf where a run has not settled. C2 is the
    one at the lock point.
    """
    curves = curves if curves is not None else tuning(parameters)
    if parameters.first_delay is None:
        raise ModelError("relock needs the divider's first edge after release (first_delay)")
    period = parameters.period
    word = mash.word_from_ratio(ratio)
    target = mash.ratio_from_word(word) * parameters.f_ref
    mid = parameters.taps[1]
    start_frequency = float(curves[band](mid))
    first = max(1, round((parameters.first_delay - parameters.divider_delay) * start_frequency))
    release = WAKE_RELEASE_CYCLES * period
    cycles = int(math.ceil(duration / period))
    c2 = parameters.c2_at(curves[band].lock_point(target))
    worst = [0.0] * len(windows)
    for index in range(phases):
        restart = parameters.restart_time + index * period / phases
        running = max(release - restart, 0.0)
        run = simulate(parameters, word, cycles, band, code, mid, mid, first_cycles=first,
                       start_phase=(start_frequency * running) % 1.0, first_reference=period / 2,
                       oscillator_start=max(restart - release, 0.0), curves=curves, c2=c2)
        for position, window in enumerate(windows):
            means = run.mean(window)
            settled = settled_time(run.reference[window:window + means.size], means, target)
            worst[position] = max(worst[position], release + settled)
    return tuple(worst)


def relock_bound(parameters, duration=RELOCK_DURATION):
    """What a relock run that has not settled reads: its own length, which is a lower bound."""
    return (WAKE_RELEASE_CYCLES + 0.5 + math.ceil(duration / parameters.period)) * parameters.period


def spread_figures(frequency, command, window=32, shifts=range(0, 129)):
    """Depth of a down-spread output and its largest deviation from the commanded triangle.

    Both are per-reference-cycle frequencies over the same cycles, the output covering at least
    one whole profile period. Each is averaged over `window` cycles, and the command is delayed
    by the whole number of cycles that fits it best in the least-squares sense, since the loop lags
    its command; a fit on the largest deviation would hide a local error by tilting the rest. Returns the
    depth as a fraction of the top frequency and the error in % of the depth.
    """
    frequency = np.asarray(frequency, dtype=float)
    command = np.asarray(command, dtype=float)
    if frequency.ndim != 1 or frequency.shape != command.shape:
        raise ValueError("output and command must be equal lists")
    if frequency.size < design.PROFILE_CYCLES + window + max(shifts):
        raise ValueError(f"{frequency.size} cycles hold no whole profile period after the fit's shifts")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(command))):
        raise ValueError("frequencies that are not finite")
    kernel = np.ones(window) / window
    output = np.convolve(frequency, kernel, mode="valid")
    ideal = np.convolve(command, kernel, mode="valid")
    span = output.size - max(shifts)
    output = output[max(shifts):]
    top, bottom = output.max(), output.min()
    depth = (top - bottom) / top
    if depth <= 0:
        raise ValueError("the output holds no spread")
    deviations = [output - ideal[max(shifts) - shift:max(shifts) - shift + span] for shift in shifts]
    best = min(deviations, key=lambda deviation: float(np.mean(deviation ** 2)))
    return depth, 100 * float(np.max(np.abs(best))) / (top - bottom)


def spread(parameters, ratio, band, code, settle=512, curves=None):
    curves = curves if curves is not None else tuning(parameters)
    word = mash.word_from_ratio(ratio)
    vctrl = curves[band].lock_point(mash.ratio_from_word(word) * parameters.f_ref)
    cycles = settle + design.PROFILE_CYCLES + 32 + 128
    run = simulate(parameters, word, cycles, band, code, vctrl, spread=True, curves=curves)
    # a loop that slips gives fewer divider edges than reference cycles; its command then holds at
    # the last word, and the slip shows as profile error
    words = (run.words + run.words[-1:] * cycles)[:cycles]
    command = np.array(words, dtype=float) / mash.FRAC_ONE * parameters.f_ref
    try:
        return spread_figures(run.frequency[settle:], command[settle:])
    except ValueError as error:
        raise ModelError(f"spread at {ratio}: {error}") from None


def lock_error(parameters, band, code, duration=2.2e-6, window=32, curves=None):
    """The loop bench's step, 29.6 to 29.65 with 0.3 ns of preset error, judged over its last two windows."""
    curves = curves if curves is not None else tuning(parameters)
    vctrl = curves[band].lock_point(design.N_NOMINAL * parameters.f_ref)
    word = mash.word_from_ratio(design.N_STEP)
    cycles = int(round(duration / parameters.period))
    run = simulate(parameters, word, cycles, band, code, vctrl, phase_error=0.3e-9, curves=curves)
    target = mash.ratio_from_word(word) * parameters.f_ref
    errors = [1e6 * (run.frequency[start:start + window].mean() / target - 1)
              for start in (cycles - 2 * window, cycles - window)]
    return max(errors, key=abs)


# step response against the transistor loop

def step_trajectory(parameters, band, code, vctrl, ratio_from, ratio_to, phase_error, duration, curves=None):
    """Times from release and oscillator frequencies, each averaged over a block of 8 reference cycles.

    The loop starts at vctrl, or at ratio_from's lock point in the band where vctrl is None, and
    runs at ratio_to with the divider's first edge phase_error after the first reference edge.
    """
    curves = curves if curves is not None else tuning(parameters)
    if vctrl is None:
        vctrl = curves[band].lock_point(ratio_from * parameters.f_ref)
    cycles = int(round(duration / parameters.period))
    run = simulate(parameters, mash.word_from_ratio(ratio_to), cycles, band, code, vctrl,
                   phase_error=phase_error, curves=curves)
    blocks = run.frequency.size // 8
    frequencies = run.frequency[:blocks * 8].reshape(blocks, 8).mean(axis=1)
    times = run.reference[0] + (np.arange(blocks) * 8 + 4) * parameters.period
    return times, frequencies


def model_error_pct(model, measured, step):
    """Largest difference of two 8-cycle-mean frequency trajectories, in % of the frequency step.

    Each trajectory is a list of frequencies, or a pair of times and frequencies; with times,
    the model is read at the measured times, which it must cover.
    """
    def unpack(trajectory, name):
        if isinstance(trajectory, tuple) and len(trajectory) == 2:
            times, values = (np.asarray(part, dtype=float) for part in trajectory)
        else:
            times, values = None, np.asarray(trajectory, dtype=float)
        if values.ndim != 1 or values.size < 2 or (times is not None and times.shape != values.shape):
            raise ValueError(f"the {name} trajectory must be a list of two or more frequencies")
        if not np.all(np.isfinite(values)) or (times is not None and not np.all(np.isfinite(times))):
            raise ValueError(f"the {name} trajectory holds values that are not finite")
        return times, values

    model_times, model_values = unpack(model, "model")
    measured_times, measured_values = unpack(measured, "measured")
    if not math.isfinite(step) or step == 0:
        raise ValueError(f"the frequency step must be a nonzero number, not {step!r}")
    if measured_times is None or model_times is None:
        if model_values.shape != measured_values.shape:
            raise ValueError("trajectories without times must have equal lengths")
    else:
        if measured_times[0] < model_times[0] - 1e-12 or measured_times[-1] > model_times[-1] + 1e-12:
            raise ValueError("the model's trajectory does not cover the measured one")
        model_values = np.interp(measured_times, model_times, model_values)
    return float(100 * np.max(np.abs(model_values - measured_values)) / abs(step))


# rows

def worst(points, key, pick):
    return pick(points, key=lambda point: getattr(point, key))


def where(prefix, point):
    return [(f"{prefix}_ratio", point.ratio), (f"{prefix}_spread_bottom", int(point.spread == "bottom")),
            (f"{prefix}_band", point.band), (f"{prefix}_code", point.code),
            (f"{prefix}_vctrl_v", point.vctrl), (f"{prefix}_kvco_mhz_per_v", point.kvco / 1e6),
            (f"{prefix}_c2_pf", point.c2 * 1e12)]


SPREAD_RATIOS = (design.N_NOMINAL, 28.8, 29.05, 30.08)


def start_error(parameters, point, curves):
    """The frequency at the mid tap against the lock point's, as a fraction: the error a wake starts from."""
    return float(curves[point.band](parameters.taps[1])) / (point.locked_ratio * parameters.f_ref) - 1


def evaluate(parameters, missing=None):
    """The model's rows as (name, value) pairs; a name may repeat where a row has several cases.

    A group of rows that the model cannot compute is left out and its reason added to the list
    `missing`. Without that list the first reason raises ModelError once the other rows are done.
    A missing or garbled input raises ParameterError.
    """
    reasons = [] if missing is None else missing
    curves = whole(tuning(parameters))
    rows = []

    def group(name, compute):
        try:
            rows.extend(compute())
        except ModelError as error:
            reasons.append(f"no {name} rows: {error}")

    f_low, f_high, overlap = coverage(curves)
    rows += [("f_low_ghz", f_low / 1e9), ("f_high_ghz", f_high / 1e9), ("band_overlap", overlap)]

    points = lock_points(parameters, curves)
    narrowest = worst(points, "bandwidth", min)
    widest = worst(points, "bandwidth", max)
    least = worst(points, "phase_margin", min)
    rows += [("bandwidth_mhz", narrowest.bandwidth / 1e6), ("bandwidth_mhz", widest.bandwidth / 1e6),
             ("phase_margin_deg", least.phase_margin)]
    rows += where("bandwidth_min", narrowest) + where("bandwidth_max", widest) + where("phase_margin_min", least)
    rows += [("closed_loop_3db_min_mhz", worst(points, "closed_bandwidth", min).closed_bandwidth / 1e6),
             ("closed_loop_3db_max_mhz", worst(points, "closed_bandwidth", max).closed_bandwidth / 1e6),
             ("closed_loop_peaking_max_db", worst(points, "peaking", max).peaking)]
    largest = worst(points, "c2", max)
    rows += [("c2_min_pf", min(point.c2 for point in points) * 1e12), ("c2_max_pf", largest.c2 * 1e12),
             ("third_pole_min_mhz", float(third_pole(parameters, largest.c2)) / 1e6)]
    outside = [point for point in points if not design.VCTRL_LOW <= point.vctrl <= design.VCTRL_HIGH]
    rows.append(("lock_points_outside_window", len(outside)))
    rows.append(("calibration_failures", len({point.ratio for point in points if not point.calibrated})))

    # relock from the largest start errors above and below the lock points
    def relocks():
        cases = [max(points, key=lambda point: start_error(parameters, point, curves)),
                 min(points, key=lambda point: start_error(parameters, point, curves))]
        runs = [relock(parameters, point.band, point.code, point.locked_ratio, curves=curves) for point in cases]
        end = relock_bound(parameters)
        found = [("relock_us", min(times[0], end) * 1e6) for times in runs]
        slowest = max(range(len(cases)), key=lambda index: runs[index][0])
        found += where("relock_worst", cases[slowest])
        found.append(("relock_worst_start_error_pct", 100 * start_error(parameters, cases[slowest], curves)))
        found.append(("relock_8_cycle_mean_us", min(max(times[1] for times in runs), end) * 1e6))
        found.append(("relock_unsettled_cases", sum(not math.isfinite(times[0]) for times in runs)))
        return found

    group("relock", relocks)

    for ratio in SPREAD_RATIOS:
        def spreads(ratio=ratio):
            band = search_band(parameters, ratio, curves)
            code, _ = pump_setting(parameters, ratio, band, curves)
            depth, error = spread(parameters, ratio, band, code, curves=curves)
            case = f"{ratio:.2f}".replace(".", "p")
            return [("spread_depth_pct", 100 * depth), ("profile_error_pct", error),
                    (f"spread_depth_pct_{case}", 100 * depth), (f"profile_error_pct_{case}", error)]

        group(f"spread at {ratio}", spreads)

    def lock():
        band = search_band(parameters, design.N_NOMINAL, curves)
        code, _ = pump_setting(parameters, design.N_NOMINAL, band, curves)
        return [("lock_ppm_predicted", abs(lock_error(parameters, band, code, curves=curves)))]

    group("lock", lock)
    if missing is None and reasons:
        raise ModelError(reasons[0])
    return rows


def problems(rows):
    """Rows that cannot stand as figures: a value that is not finite."""
    return [f"{name} is {value}" for name, value in rows if not math.isfinite(value)]


def print_rows(rows, stream=None):
    for name, value in rows:
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}", file=stream)


def main(argv=None):
    import argparse
    import time

    parser = argparse.ArgumentParser(description="The loop model's rows for one set of parameters.")
    parser.add_argument("parameters", help="parameters JSON")
    arguments = parser.parse_args(argv)
    started = time.process_time()
    missing = []
    try:
        rows = evaluate(Parameters.load(arguments.parameters), missing)
    except (ParameterError, ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_rows(rows)
    print(f"model_cpu_s = {time.process_time() - started:.1f}")

    # rows that the model could not compute must fail the check rather than go unjudged
    reasons = missing + problems(rows)
    for reason in reasons:
        print(f"model: {reason}", file=sys.stderr)
    return 1 if reasons else 0


if __name__ == "__main__":
    raise SystemExit(main())
