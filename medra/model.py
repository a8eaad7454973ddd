import copy
import json
import math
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

# integration
SUBSTEP = 2e-9
PHASE_TOLERANCE = 1e-7
GAUSS_NODES = (0.5 - 0.5 * math.sqrt(0.6), 0.5, 0.5 + 0.5 * math.sqrt(0.6))
GAUSS_WEIGHTS = (5 / 18, 8 / 18, 5 / 18)


class ParameterError(ValueError):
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
    corner: str = "tt"
    # the mid tap's share of the ladder below it, 11 units of 1.25 kohm, in series with its switches
    precharge_resistance: float = 14e3
    source: str = ""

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
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError(f"corner must be a name, not {self.corner!r}")

        if not isinstance(self.curves, (list, tuple)) or len(self.curves) != BANDS:
            raise ParameterError(f"curves must hold {BANDS} bands")
        curves = []
        for band, curve in enumerate(self.curves):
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

    def to_dict(self):
        data = asdict(self)
        data["curves"] = [[list(map(float, vctrl)), list(map(float, frequency))] for vctrl, frequency in self.curves]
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
    curves = [Curve(vctrl, frequency) for vctrl, frequency in parameters.curves]
    for band, curve in enumerate(curves):
        if np.any(np.diff(curve.points) <= 0):
            raise ParameterError(f"band {band} does not tune upwards over its points")
    return curves


class Loop:
    """The detector, pump, filter and oscillator between the divider's and the reference's edges.

    The caller brings the edges: `reference_edge` and `divider_edge` are detector events at the
    present time, `advance` moves the analog state on, and `time_to_cycles` says when the
    oscillator will have made a number of further cycles. Between events the pump current is
    constant, so the filter is integrated exactly and the oscillator's phase by Gauss-Legendre
    quadrature over sub-steps of at most 2 ns.
    """

    def __init__(self, parameters, band, code, vctrl, vc1=None, curves=None):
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
        self.precharge = None

        c1, c2 = parameters.c1, parameters.c2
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
        """Precharge: tie vctrl and vc1 together onto a tap voltage; None releases them.

        The switches are far below the tap's source resistance, so the two nodes share their
        charge at once and then settle together.
        """
        if tap is not None:
            merged = self.share_c1 * self.vc1 + self.share_c2 * self.vctrl
            self.vctrl = self.vc1 = merged
        self.precharge = tap

    def copy(self):
        duplicate = copy.copy(self)
        return duplicate

    # detector

    def reference_edge(self):
        if self.reset_at is None:
            self.up = True
            self._arm_reset()

    def divider_edge(self):
        if self.reset_at is None:
            self.down = True
            self._arm_reset()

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
        return self.curves[self.band].fast(self.vctrl)

    def _voltages(self, current, duration):
        """vctrl and vc1 after a duration at a constant pump current, in closed form."""
        if self.precharge is not None:
            final = self.precharge + current * self.parameters.precharge_resistance
            level = final + (self.vctrl - final) * math.exp(-duration / self.tau_precharge)
            return level, level
        mean = self.share_c1 * self.vc1 + self.share_c2 * self.vctrl + current * duration / self.capacitance
        final = current * self.tau / self.parameters.c2
        difference = final + (self.vctrl - self.vc1 - final) * math.exp(-duration / self.tau)
        return mean + self.share_c1 * difference, mean - self.share_c2 * difference

    def _cycles(self, current, duration):
        """Oscillator cycles over a duration at a constant pump current."""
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
            duration = limit - self.time
            end = limit
            if duration > SUBSTEP:
                duration, end = SUBSTEP, None
            current = self.current()
            if target is not None:
                cycles = self._cycles(current, duration)
                if self.phase + cycles >= target:
                    self._step(current, self._solve(current, target - self.phase, duration, cycles))
                    self.phase = target
                    return True
            self._step(current, duration, end)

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
        probe = self.copy()
        target = probe.phase + count
        horizon = probe.time + 4 * count / max(probe.frequency(), 1.0) + 1e-6
        if not probe._run(horizon, target):
            raise RuntimeError(f"the oscillator made no {count} cycles within {horizon - self.time:.3g} s")
        return probe.time - self.time


@dataclass
class Run:
    reference: np.ndarray
    divider: np.ndarray
    frequency: np.ndarray
    vctrl: np.ndarray
    words: list = field(default_factory=list)

    def mean(self, cycles):
        """Oscillator frequency averaged over `cycles` reference cycles, ending at each cycle."""
        if len(self.frequency) < cycles:
            raise ValueError(f"a run of {len(self.frequency)} cycles has no {cycles}-cycle mean")
        return np.convolve(self.frequency, np.ones(cycles) / cycles, mode="valid")


def simulate(parameters, word, cycles, band, code, vctrl, vc1=None, phase_error=0.0, first_cycles=None,
             spread=False, profile_phase=0, start_phase=0.0, curves=None):
    """The closed loop from its release on a reference edge at time zero, for `cycles` reference cycles.

    `word` is the NINT.FRAC ratio word, or a list of words taken one a divider cycle (the last
    then holds). The divider's first output edge comes `phase_error` after the next reference
    edge, or, with `first_cycles`, that many oscillator cycles after the release plus its delay.
    Returns the reference and divider edges, the oscillator's mean frequency over each reference
    cycle and vctrl at each reference edge.
    """
    period = parameters.period
    delay = parameters.divider_delay
    loop = Loop(parameters, band, code, vctrl, vc1, curves)
    loop.phase = start_phase
    sequence = [word] if isinstance(word, (int, np.integer)) else list(word)
    profile = Profile(sequence[0], enabled=spread, phase=profile_phase)
    modulator = mash.Mash()

    if first_cycles is None:
        boundary = loop.phase + loop.cycles_in(period + phase_error - delay)
    else:
        boundary = math.floor(loop.phase) + first_cycles

    reference, divider, phases, voltages, words = [], [], [], [], []
    edge = 1
    next_reference = period
    output = None
    while edge <= cycles + 1:
        upcoming = next_reference if output is None else min(next_reference, output)
        if loop.advance_to_phase(boundary, upcoming):
            # the count is done: the next one takes the modulus the modulator holds now
            output = loop.time + delay
            boundary += modulator.modulus(profile.word)
            continue
        if output is not None and output <= next_reference:
            loop.divider_edge()
            divider.append(loop.time)
            modulator.clock(profile.word)
            words.append(profile.word)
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
        next_reference = edge * period

    phases = np.array(phases)
    return Run(np.array(reference), np.array(divider), np.diff(phases) / period, np.array(voltages[:-1]), words)
