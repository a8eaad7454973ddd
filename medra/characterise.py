from dataclasses import dataclass

import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from medra import design, measure, spice, tank_bench
from medra.measure import MeasureError
from medra.spice import SimulationError

DECKS = spice.ROOT / "benches/loop"
HIERARCHY = ["spice/vco.sp", "spice/mmd.sp", "spice/medra.sp"]
BENCH_CELLS = {"sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_buf_1", "sg13g2_buf_4"}
RESET_MODULUS = 29
START = 6e-9
TRAJECTORY_CYCLES = 8
# the filter's admittance at 10 hz, 100 khz and 10 mhz, by their places in the deck's sweep
FILTER_INDICES = (0, 40, 60)
# nets of the benches that carry the tank as a load, by the tank's port names
TANK_NETS = {"vss": "vss", "vtune": "vtune", "p": "p", "n": "n", **{f"b{bit}": f"b{bit}" for bit in range(4)}}


@dataclass(frozen=True)
class Window:
    """Oscillator count: from rise `first` to rise `last` after `start`, in a run that ends at `stop`."""
    first: int
    last: int
    stop: float
    step: float
    start: float = 0.0


# twenty periods from 6.5 ns, after the oscillator's start-up has settled (the vco_tuning bench's start)
LOOP_WINDOW = Window(1, 21, 13e-9, 4.505e-12, start=6.5e-9)


@dataclass(frozen=True)
class Sweep:
    """Control voltage stepped within one run: the first point held until `start`, each later one for `hold`,
    and `cycles` rises counted from `lead` after each step.

    The first point counts `first_cycles` rises from `first_from` after time zero, by default `cycles` rises
    from `lead` after where a step would have been.
    """
    start: float
    hold: float
    lead: float
    cycles: int
    step: float
    first_from: float = None
    first_cycles: int = None

    @property
    def first(self):
        first_from = self.start - self.hold + self.lead if self.first_from is None else self.first_from
        return first_from, self.cycles if self.first_cycles is None else self.first_cycles


# ten periods counted from 6.5 ns at the first point, the window of the vco_tuning bench;
# each later point counts ten periods from 0.8 ns after its step, with room for them down to 2.9 GHz
MODEL_SWEEP = Sweep(10.3e-9, 4.6e-9, 0.8e-9, 11, 4.505e-12)


class Corner:
    """The corner that signoff hands a command bench, and the decks run at it."""

    def __init__(self):
        corner = spice.corner()
        self.name = corner["name"]
        self.vdd = corner["vdd"]
        self.folder = corner["folder"]
        netlist = corner["netlist"].read_text()
        hierarchy = "".join((spice.ROOT / path).read_text() for path in HIERARCHY)
        needed = spice.used_kit_cells(hierarchy) | BENCH_CELLS
        extra = spice.kit_cells(needed, spice.subcircuits(netlist))
        self.includes = (f'.include "{corner["header"]}"\n.include "{corner["netlist"]}"\n{extra}'
                         + "".join(f'.include "{spice.ROOT / path}"\n' for path in HIERARCHY)
                         + tank_load(netlist) + quasi_static_tank(netlist)
                         + tank_load(netlist, "tank_load_quasi_static", "tank_quasi_static"))

    def run(self, deck, name, parameters=None, minutes=60):
        """Run benches/loop/DECK.sp in its own folder NAME, beside its corner.sp and params.sp."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "corner.sp").write_text(self.includes)
        (folder / "params.sp").write_text(spice.parameter_lines(parameters or {}))
        return spice.run_file(DECKS / f"{deck}.sp", folder, folder / f"{deck}.log", minutes)


def tank_ports(netlist):
    """The port names of the tank subcircuit in a netlist, continuation lines included."""
    match = re.search(r"(?im)^\s*\.subckt\s+tank\s+([^\n]*(?:\n\s*\+[^\n]*)*)", netlist)
    if not match:
        raise SimulationError("the netlist holds no tank subcircuit")
    ports = match[1].replace("+", " ").split()
    ports = [port.lower() for port in ports if "=" not in port]
    if not ports:
        raise SimulationError("the tank subcircuit has no ports")
    return ports


def tank_load(netlist, name="tank_load", tank="tank"):
    """A subcircuit NAME (vdd vss vtune b0 b1 b2 b3 p n) around TANK, which has the netlist's tank's ports.

    The benches that load vctrl with the tank name it through this cell, so that its port list is read from
    one place, the tank itself. A complement port bNb is driven from bN by a kit inverter.
    """
    nets, complements = [], []
    for port in tank_ports(netlist):
        complement = re.fullmatch(r"b([0-3])b", port)
        if port in TANK_NETS:
            nets.append(TANK_NETS[port])
        elif complement:
            nets.append(port)
            complements.append(f"xcomplement{complement[1]} {port} b{complement[1]} vdd vss sg13g2_inv_1\n")
        else:
            raise SimulationError(f"the tank's port {port} has no net in the benches")
    missing = set(TANK_NETS) - set(nets)
    if missing:
        raise SimulationError(f"the tank has no port {', '.join(sorted(missing))}")
    return (f".subckt {name} vdd vss vtune b0 b1 b2 b3 p n\n" + "".join(complements)
            + f"xtank {' '.join(nets)} {tank}\n.ends {name}\n")


def quasi_static_tank(netlist):
    """The netlist's tank as a subcircuit tank_quasi_static, its band switches on the kit's quasi-static model.

    A band switch is a kit nmos whose gate is a band bit or its complement. The varactors keep the RF model.
    At ss_cold the non-quasi-static states of the on switches held the settling run to steps of 0.13 ps,
    while vctrl only sees the bank through the varactors at the loop's rate.
    """
    block = re.search(r"(?ims)^[ \t]*\.subckt\s+tank\b.*?^[ \t]*\.ends\b[^\n]*", netlist)
    if not block:
        raise SimulationError("the netlist holds no tank subcircuit")
    lines = re.sub(r"[ \t]*\n[ \t]*\+[ \t]*", " ", block[0]).splitlines()
    gates = {f"b{bit}" for bit in range(4)} | {f"b{bit}b" for bit in range(4)}
    switches = 0
    for number, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        positional = [word for word in words if "=" not in word]
        if len(positional) != 6 or positional[5].lower() != "sg13_lv_nmos" or positional[2].lower() not in gates:
            continue
        switches += 1
        if re.search(r"(?i)\brfmode\s*=", line):
            lines[number] = re.sub(r"(?i)\brfmode\s*=\s*\S+", "rfmode=0", line)
        else:
            lines[number] = line + " rfmode=0"
    if not switches:
        raise SimulationError("the tank has no band switch")
    lines[0] = re.sub(r"(?i)(\.subckt\s+)tank\b", r"\1tank_quasi_static", lines[0])
    lines[-1] = ".ends tank_quasi_static"
    return "\n".join(lines) + "\n"


def found(log, names, deck):
    values = spice.values(log)
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{deck} printed no {', '.join(missing[:4])}")
    return [values[name] for name in names]


# oscillator tuning

def tuning(corner, name, bands, points, window=LOOP_WINDOW, keep_tank=False):
    """{band: [frequency at each point]} for consecutive bands and evenly spaced control voltages.

    With keep_tank, each point's tank voltages are written to tank_bBAND_vPOINT.raw in the run's folder.
    """
    bands, points = list(bands), list(points)
    if bands != list(range(bands[0], bands[-1] + 1)):
        raise ValueError(f"bands must be consecutive: {bands}")
    step = points[1] - points[0] if len(points) > 1 else 0.1
    if not np.allclose(np.diff(points), step):
        raise ValueError(f"points must be evenly spaced: {points}")
    log = corner.run("tuning", name, {
        "band_first": bands[0], "band_last": bands[-1],
        "vctrl_first": points[0], "vctrl_step": round(step, 9), "vctrl_count": len(points),
        "count_from": window.start, "rise_first": window.first, "rise_last": window.last, "stop": window.stop,
        "step_max": window.step, "keep_tank": int(keep_tank),
    })
    curves = {}
    for band in bands:
        curves[band] = found(log, [f"f_b{band}_v{point}" for point in range(len(points))], "tuning")
    return curves


def tank_common_mode(corner, name, band, count, window=LOOP_WINDOW):
    """Tank common mode of the running oscillator, the mean over the `count` points of a tuning run made
    with keep_tank.

    Each point is averaged over the whole periods of its counting window, as the tank bench does it.
    """
    if count < 1:
        raise ValueError(f"a common mode needs one point or more, not {count}")
    levels = []
    for point in range(count):
        path = corner.folder / name / f"tank_b{band}_v{point}.raw"
        try:
            waves = measure.read_raw(path)
            level, _ = tank_bench.common_mode(waves["time"], waves["v(xvco.p)"], waves["v(xvco.n)"], window.start)
        except (MeasureError, KeyError) as error:
            raise SimulationError(f"tank common mode from {path}: {error}") from None
        levels.append(level)
    return float(np.mean(levels))


def tuning_sweep(corner, name, bands, points, sweep=MODEL_SWEEP):
    """({band: [frequency at each point]}, {band: start-up time}), the control voltage stepped in one run a band.

    The start-up time runs from time zero, with the oscillator biased and kicked at 0.1 ns, to 90% of its swing.
    """
    bands, points = list(bands), list(points)
    if bands != list(range(bands[0], bands[-1] + 1)) or len(points) < 2:
        raise ValueError(f"bands must be consecutive and points two or more: {bands}, {points}")
    step = points[1] - points[0]
    if not np.allclose(np.diff(points), step):
        raise ValueError(f"points must be evenly spaced: {points}")
    first_from, first_cycles = sweep.first
    log = corner.run("tuning_sweep", name, {
        "band_first": bands[0], "band_last": bands[-1],
        "vctrl_first": points[0], "vctrl_step": round(step, 9), "vctrl_count": len(points),
        "start": sweep.start, "hold": sweep.hold, "lead": sweep.lead, "cycles": sweep.cycles, "step_max": sweep.step,
        "first_from": first_from, "first_cycles": first_cycles,
    })
    curves, starts = {}, {}
    for band in bands:
        count = range(len(points))
        curves[band] = found(log, [f"f_b{band}_v{point}" for point in count], "tuning_sweep")
        applied = found(log, [f"vctrl_b{band}_v{point}" for point in count], "tuning_sweep")
        if not np.allclose(applied, points, atol=1e-3):
            raise SimulationError(f"band {band} counted at {applied} V, not at {points} V")
        starts[band], = found(log, [f"start_b{band}"], "tuning_sweep")
    return curves, starts


def sweep_common_modes(corner, name, bands, count):
    """{band: [tank common mode at each point]} of a finished tuning_sweep run, each the mean over its count."""
    found = spice.read_log(corner.folder / name / "tuning_sweep.log")
    levels = {}
    for band in bands:
        names = [f"common_b{band}_v{point}" for point in range(count)]
        missing = [key for key in names if key not in found]
        if missing:
            raise SimulationError(f"tuning_sweep printed no {', '.join(missing[:3])}")
        levels[band] = [found[key] for key in names]
    return levels


class Unmeasured(Exception):
    def __init__(self, band):
        super().__init__(f"band {band} is not measured")
        self.band = band


def band_search(frequency, target):
    """Binary search on the band code against the target, then the nearer neighbour, on frequency(band)."""
    band = 0
    for bit in (8, 4, 2, 1):
        if frequency(band | bit) >= target:
            band |= bit
    neighbour = min(band + 1, 15) if frequency(band) >= target else max(band - 1, 0)
    if abs(frequency(neighbour) - target) < abs(frequency(band) - target):
        band = neighbour
    return band


def bands_ahead(measured, target, count):
    """Up to `count` bands that the search asks for next, taking both answers of each unmeasured band in turn."""
    ahead, branches = [], [dict(measured)]
    while branches and len(ahead) < count:
        known = branches.pop(0)

        def frequency(band):
            if band not in known:
                raise Unmeasured(band)
            return known[band]

        try:
            band_search(frequency, target)
        except Unmeasured as missing:
            if missing.band not in ahead:
                ahead.append(missing.band)
            branches += [{**known, missing.band: math.inf}, {**known, missing.band: -math.inf}]
    return ahead


def search_band(corner, target, vctrl=design.VCTRL_MID, window=LOOP_WINDOW, workers=1):
    """Band of the binary search and its neighbour check at vctrl, and every band's frequency it measured.

    With more than one worker, the bands that the next answers may ask for are run side by side.
    """
    measured = {}
    with ThreadPoolExecutor(workers) as pool:
        while True:
            ahead = bands_ahead(measured, target, workers)
            if not ahead:
                break
            runs = {band: pool.submit(tuning, corner, f"search_b{band}", [band], [vctrl], window) for band in ahead}
            for band, run in runs.items():
                measured[band] = run.result()[band][0]
    return band_search(measured.__getitem__, target), measured


# precharge, pump, filter and detector

def taps(corner):
    return taps_and_resistance(corner)[0]


def taps_and_resistance(corner):
    """The three tap voltages, and the ladder's source resistance at the mid tap, where wake precharges."""
    log = corner.run("taps", "taps")
    levels = found(log, ["tap1", "tap2", "tap3"], "taps")
    resistances = found(log, ["resistance1", "resistance2", "resistance3"], "taps")
    if min(resistances) <= 0:
        raise SimulationError(f"tap source resistances are not positive: {resistances}")
    return levels, resistances[1]


def pump(corner, codes, vctrl, name="pump"):
    """{code: (up, down)} in amperes, each current flowing in its own direction, output held at vctrl."""
    codes = list(codes)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError(f"codes must be consecutive: {codes}")
    log = corner.run("pump", name, {"code_first": codes[0], "code_last": codes[-1], "vctrl": vctrl})
    currents = {}
    for code in codes:
        up, down = found(log, [f"icp_up_c{code}", f"icp_dn_c{code}"], "pump")
        if up <= 0 or down <= 0:
            raise SimulationError(f"pump code {code} gives {up:.3g} A up and {down:.3g} A down")
        currents[code] = (up, down)
    return currents


def filter_values(corner):
    r1, c1, c2 = found(corner.run("filter", "filter"), ["filter_r1", "filter_c1", "filter_c2"], "filter")
    if min(r1, c1, c2) <= 0:
        raise SimulationError(f"filter values are not positive: {r1:.4g} ohm, {c1:.4g} F, {c2:.4g} F")
    return r1, c1, c2


def filter_loads(corner, band, code, tank_cm, points, name="filter_loads"):
    """(R1, C1, C2, shunt conductance) at each control voltage, from the admittance at vctrl with the tank
    (bits at the band, sides at tank_cm), the idle pump at its code and the released precharge attached."""
    points = list(points)
    step = points[1] - points[0] if len(points) > 1 else 0.1
    if not points or not np.allclose(np.diff(points), step):
        raise ValueError(f"points must be evenly spaced: {points}")
    log = corner.run("filter_loads", name, {
        "band": band, "code": code, "tank_cm": f"{tank_cm:.5f}",
        "vctrl_first": points[0], "vctrl_step": round(step, 9), "vctrl_count": len(points),
    })
    fits = []
    for point, vctrl in enumerate(points):
        applied, = found(log, [f"vctrl_v{point}"], "filter_loads")
        if abs(applied - vctrl) > 1e-6:
            raise SimulationError(f"filter_loads held vctrl at {applied} V, not at {vctrl} V")
        names = [f"{kind}_v{point}_i{index}" for index in FILTER_INDICES for kind in ("f", "y_re", "y_im")]
        frequencies, real, imaginary = np.reshape(found(log, names, "filter_loads"), (-1, 3)).T
        try:
            fits.append(measure.filter_fit(frequencies, real + 1j * imaginary))
        except MeasureError as error:
            raise SimulationError(f"filter with its loads at {vctrl} V: {error}") from None
    return fits


def reset_width(corner):
    width, = found(corner.run("pfd_reset", "pfd_reset"), ["reset_width"], "pfd_reset")
    if not 0 < width < 2e-9:
        raise SimulationError(f"detector reset width {width:.4g} s is outside 0 to 2 ns")
    return width


# divider

def first_edge(corner, band, vctrl, name="first_edge"):
    """Release to the divider's first edge, and its input edge to div, with the real oscillator and mmd."""
    log = corner.run("first_edge", name, {
        "f_ref": design.F_REF, "band": band, "vctrl": f"{vctrl:.5f}", "modulus": RESET_MODULUS, "release": START,
    })
    first, delay = found(log, ["first_delay", "divider_delay"], "first_edge")
    if not 0 < delay < 2e-9 or first <= delay:
        raise SimulationError(f"first edge {first:.4g} s and divider delay {delay:.4g} s are not plausible")
    return first, delay


# frequency trajectory

def trajectory(osc, ref, release, cycles=TRAJECTORY_CYCLES):
    """Oscillator frequency averaged over blocks of reference cycles from release: (middle times, frequencies)."""
    osc, ref = np.asarray(osc, dtype=float), np.asarray(ref, dtype=float)
    if osc.ndim != 1 or ref.ndim != 1 or not np.all(np.isfinite(osc)) or not np.all(np.isfinite(ref)):
        raise MeasureError("edges must be finite vectors")
    if np.any(np.diff(osc) <= 0) or np.any(np.diff(ref) <= 0):
        raise MeasureError("edges must rise strictly")
    starts = ref[ref >= release]
    if starts.size <= cycles:
        raise MeasureError(f"fewer than {cycles + 1} reference edges after release")
    times, frequencies = [], []
    for begin, end in zip(starts[:-cycles:cycles], starts[cycles::cycles]):
        times.append(0.5 * (begin + end) - release)
        frequencies.append(measure.mean_frequency(osc, begin, end))
    return np.array(times), np.array(frequencies)
