import math
import re
import resource
import sys
import time as clock

import numpy as np

from medra import measure, spice
from medra.measure import MeasureError
from medra.spice import SimulationError

LENGTHS_UM = (0.13, 0.14, 0.15, 0.16, 0.17, 0.18, 0.19, 0.20, 0.25, 0.30)
PAIR = ("xn1", "xn2", "xp1", "xp2")
BAND = 8
VTUNE = 0.55
IBIAS = 50e-6
OFFSET = 1e6
F_TARGET = 3.70e9

# trim
TRIM_STOP = 40e-9
TRIM_FROM = 25e-9
TRIM_RUNS = 7
F_TOLERANCE = 3e-4
I_TOLERANCE = 2e-3
F0_TOLERANCE = 1e-3
CMIM_DENSITY = 1.5e-3
TRIM_START_SIDE = 7e-6
COIL = 1.2e-9

KICKS = 24
KICK_CYCLES = 30
WINDOW_CYCLES = 8
KICK_CHARGE = 10e-15
KICK_EDGE = 2e-12
KICK_FLAT = 2e-12
SETTLE = 30e-9
STEPS_PER_CYCLE = 200
FROZEN_POINTS = 32
HARMONICS = 5
GROUPS = ("pair", "core", "tank", "bench")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise SimulationError(f"{word!r} is not a plain SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


# core netlist

def resize_pair(netlist, length):
    """The netlist with vco_core's cross-coupled devices at the given length (m), keeping each gate's area and
    finger width.

    Returns the new text and {instance: (w, l, ng)} as they were before."""
    lines = re.sub(r"\n[ \t]*\+", " ", netlist).split("\n")
    inside, found = False, {}
    for index, line in enumerate(lines):
        words = re.sub(r"\s*=\s*", "=", line).split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "vco_core"
        elif head.startswith(".ends"):
            inside = False
        elif inside and head in PAIR:
            values = {word.split("=")[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}
            if not {"w", "l"} <= values.keys():
                raise SimulationError(f"{head} in vco_core has no w and l")
            width, old = spice_number(values["w"]), spice_number(values["l"])
            fingers = int(round(spice_number(values.get("ng", "1"))))
            found[head] = (width, old, fingers)
            scale = old / length
            sizes = {"w": f"{width * scale * 1e6:.6g}u", "l": f"{length * 1e6:.6g}u",
                     "ng": str(max(1, round(fingers * scale)))}
            kept = [word for word in words if "=" not in word or word.split("=")[0].lower() not in sizes]
            lines[index] = " ".join(kept + [f"{key}={value}" for key, value in sizes.items()])
    missing = [name for name in PAIR if name not in found]
    if missing:
        raise SimulationError(f"vco_core has no {', '.join(missing)}")
    return "\n".join(lines), found


# decks

def controls(vdd):
    text = f"vsupply vdd 0 {vdd}\nvenable en_drive 0 {vdd}\nrenable en_drive en 1k\n"
    for bit in range(4):
        text += f"vb{bit} b{bit}_drive 0 {vdd * ((BAND >> bit) & 1)}\nrb{bit} b{bit}_drive b{bit} 1k\n"
        text += f"vb{bit}b b{bit}b_drive 0 {vdd * (1 - ((BAND >> bit) & 1))}\nrb{bit}b b{bit}b_drive b{bit}b 1k\n"
    return text + f"vtune tune_drive 0 {VTUNE}\n"


def trim_parameters(ibias, side):
    """The .param lines of the bias reference (A) and the side of each square trim capacitor (m)."""
    if not ibias > 0 or not side > 0:
        raise SimulationError(f"no trim can hold a bias of {ibias:.4g} A and a capacitor side of {side:.4g} m")
    return f".param ibias_value={ibias:.6g} trim_side={side * 1e6:.6g}u\n"


def oscillator(name, p, n):
    """One core, tank and coil with its own bias, tuning network and buffer load, so that copies do not couple.

    The core draws its supply through vcore_NAME, whose current is the tail current."""
    text = (f"rtune_{name} tune_drive vtune_{name} 100\nctune_{name} vtune_{name} 0 2.5p\n"
            f"ibias_{name} vdd bias_{name} {{ibias_value}}\nrbias_{name} bias_{name} ibias_{name} 20k\n"
            f"vcore_{name} vdd core_{name} 0\n"
            f"xcore_{name} core_{name} 0 en ibias_{name} {p} {n} vco_core\n"
            f"xtank_{name} 0 vtune_{name} b0 b1 b2 b3 b0b b1b b2b b3b {p} {n} tank\n"
            f"xcoil_{name} {p} {n} 0 coil\n")

    # frequency trim, one kit capacitor from each tank node to ground
    text += (f"xtrim_p_{name} {p} 0 cap_cmim w={{trim_side}} l={{trim_side}}\n"
             f"xtrim_n_{name} {n} 0 cap_cmim w={{trim_side}} l={{trim_side}}\n")

    # copy of the buffer's input devices on each tank node
    text += (f"xbuffer_p_{name} vdd {p} buffer_{name} 0 sg13_lv_nmos w=8u l=0.13u ng=4\n"
             f"xbuffer_n_{name} vdd {n} buffer_{name} 0 sg13_lv_nmos w=8u l=0.13u ng=4\n"
             f"ibuffer_{name} buffer_{name} 0 1.2m\n")
    for side, node in (("p", p), ("n", n)):
        text += (f"xcouple_{side}_{name} {node} clock_{side}_{name} cap_cmim w=6u l=6u\n"
                 f"xclock_p_{side}_{name} clock_mid_{side}_{name} clock_{side}_{name} vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1\n"
                 f"xclock_n_{side}_{name} clock_mid_{side}_{name} clock_{side}_{name} 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1\n"
                 f"xclock_r_{side}_{name} clock_{side}_{name} clock_mid_{side}_{name} 0 rppd w=0.5u l=40u\n"
                 f"cwire_{side}_{name} {node} 0 3f\n")
    return text


def frozen_deck(header, cells, vdd, trim):
    return (f"* frozen oscillator\n.include \"{header}\"\n.include \"{cells}\"\n" + trim + controls(vdd) +
            oscillator("f", "p", "n") +
            "vfreeze_p p 0 dc 0.6 ac 1\nvfreeze_n n 0 dc 0.6\n"
            "hsense_p sense_p 0 vfreeze_p 1\nhsense_n sense_n 0 vfreeze_n 1\n"
            "vprobe probe 0 dc 0 ac 1\nxcoil_probe probe 0 0 coil\n.end\n")


def twin_deck(label, header, cells, frozen, raw, table, vdd, trim):
    """Two equal oscillators, one kicked and one left alone, then .noise on a frozen copy at points of the cycle.

    What is read back goes to the file table, because ngspice's messages on stderr can split a number in the log."""
    current = KICK_CHARGE / (KICK_FLAT + KICK_EDGE)
    deck = f"* lopt twin oscillators {label}\n.include \"{header}\"\n.include \"{cells}\"\n" + trim
    deck += ".options method=trap\n.param kick_period=1\n" + controls(vdd)
    deck += oscillator("a", "pa", "na") + oscillator("b", "pb", "nb")
    deck += "istart_a 0 pa pulse(0 1m 0.1n 10p 10p 30p 1)\nistart_b 0 pb pulse(0 1m 0.1n 10p 10p 30p 1)\n"
    deck += f"ikick 0 pa pulse(0 {current:.6g} {SETTLE:.6g} {KICK_EDGE:.6g} {KICK_EDGE:.6g} {KICK_FLAT:.6g} {{kick_period}})\n"
    deck += ".control\nset noaskquit\nset filetype=binary\n"
    deck += f"let lopt_frozen_p = vector({FROZEN_POINTS})\nlet lopt_frozen_n = vector({FROZEN_POINTS})\n"
    deck += "let lopt_period = 0\nlet lopt_stop = 0\nlet lopt_f0 = 0\n"
    deck += "save pa na pb nb i(vcore_b)\n"

    # period from a coarse start
    deck += f"tran 2p {SETTLE:.6g} 0 {1 / F_TARGET / 50:.4g}\n"
    deck += "let swing = v(pb) - v(nb)\n"
    deck += f"meas tran first when swing=0 rise=1 from={SETTLE - 12e-9:.6g}\n"
    deck += f"meas tran second when swing=0 rise=2 from={SETTLE - 12e-9:.6g}\n"
    deck += "meas tran last when swing=0 rise=last\n"
    deck += "let cycles = floor((last - first) / (second - first) + 0.5)\nlet period = (last - first) / cycles\n"
    deck += f"let spacing = ({KICK_CYCLES} + 1 / {KICKS}) * period\n"
    deck += f"let step = period / {STEPS_PER_CYCLE}\n"
    deck += f"let stop = {SETTLE:.6g} + {KICKS} * spacing + period\n"
    deck += f"let keep = {SETTLE:.6g} - {WINDOW_CYCLES + 3} * period\n"
    deck += "let const.lopt_period = period\nlet const.lopt_stop = stop\n"
    deck += f"echo lopt_spacing $&spacing >> {table}\n"
    deck += "alterparam kick_period = $&spacing\nreset\n"

    # kicks
    deck += "tran 1p $&stop $&keep $&step\n"
    deck += f"write {raw} v(pa) v(na) v(pb) v(nb) i(vcore_b)\n"
    deck += "let swing = v(pb) - v(nb)\nlet from = const.lopt_stop - 3 * const.lopt_period\n"
    deck += "meas tran zero when swing=0 rise=1 from=$&from\nmeas tran next when swing=0 rise=2 from=$&from\n"
    deck += "let cycle = next - zero\nlet const.lopt_f0 = 1 / cycle\n"
    for point in range(FROZEN_POINTS):
        deck += f"let at = zero + {point} * cycle / {FROZEN_POINTS}\n"
        deck += f"meas tran frozen_p{point} find v(pb) at=$&at\nmeas tran frozen_n{point} find v(nb) at=$&at\n"
        deck += f"let const.lopt_frozen_p[{point}] = frozen_p{point}\nlet const.lopt_frozen_n[{point}] = frozen_n{point}\n"

    # noise at frozen points of the cycle
    # drop the transient plots first, because a print that falls back on them fills the disk
    deck += "destroy all\n"
    deck += f"source {frozen}\n"
    deck += f"let f0 = const.lopt_f0\necho lopt_f0 $&f0 >> {table}\n"
    for point in range(FROZEN_POINTS):
        deck += f"let level = const.lopt_frozen_p[{point}]\nalter vfreeze_p dc = $&level\n"
        deck += f"let level = const.lopt_frozen_n[{point}]\nalter vfreeze_n dc = $&level\n"
        deck += "let f0 = const.lopt_f0\n"
        for output, probe in (("p", "v(sense_p)"), ("n", "v(sense_n)"), ("d", "v(sense_p,sense_n)")):
            deck += f"noise {probe} vfreeze_p lin 1 $&f0 $&f0 1\necho lopt_point {point} {output} >> {table}\nprint all >> {table}\n"
            deck += "destroy all\n"
    deck += "let f0 = const.lopt_f0\nac lin 1 $&f0 $&f0\n"
    deck += f"let inductance = imag(-1 / i(vprobe)) / (2 * pi * f0)\necho lopt_coil $&inductance >> {table}\ndestroy all\n"
    deck += f"echo lopt_done >> {table}\n.endc\n.end\n"
    return deck


def trim_deck(label, header, cells, raw, vdd, trim):
    deck = f"* lopt trim {label}\n.include \"{header}\"\n.include \"{cells}\"\n" + trim
    deck += ".options method=trap\n" + controls(vdd) + oscillator("t", "p", "n")
    deck += "istart_t 0 p pulse(0 1m 0.1n 10p 10p 30p 1)\n"
    deck += ".control\nset noaskquit\nset filetype=binary\nsave p n i(vcore_t)\n"
    deck += f"tran 1p {TRIM_STOP:.6g} 0 {1 / F_TARGET / 100:.4g}\n"
    deck += f"write {raw} v(p) v(n) i(vcore_t)\n.endc\n.end\n"
    return deck


# trim

def whole_period_mean(time, signal, edges):
    """Mean of the signal from the first to the last edge, which span whole periods."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or len(edges) < 2 or not time[0] <= edges[0] < edges[-1] <= time[-1]:
        raise MeasureError("the edges do not span a window of the run")
    inside = (time > edges[0]) & (time < edges[-1])
    grid = np.concatenate(([edges[0]], time[inside], [edges[-1]]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (edges[-1] - edges[0]))


def settled_point(time, p, n, current, start=TRIM_FROM):
    """Frequency and mean tail current over the whole periods after start."""
    edges = measure.crossings(time, np.asarray(p) - np.asarray(n), 0.0)
    edges = edges[edges >= start]
    frequency = measure.mean_frequency(edges, start, time[-1])
    tail = whole_period_mean(time, current, edges)
    if tail <= 0:
        raise MeasureError(f"the core draws {tail:.3g} A; is the supply current's sign right?")
    return frequency, tail


def next_trim(history, current_target=None, coil=COIL):
    """The next (bias, capacitor side) from the runs so far, [(bias, side, frequency, tail current)].

    The capacitor's area moves 1/f^2 along the secant of the last two runs, or along the slope of the coil and
    the kit's MIM density after the first. The bias scales with the current, and stays put without a target."""
    if not history:
        raise MeasureError("no trim run to start from")
    bias, side, frequency, tail = history[-1]
    target = 1 / F_TARGET ** 2
    area = side ** 2
    slope = (2 * math.pi) ** 2 * coil / 2 * CMIM_DENSITY
    if len(history) > 1:
        _, side_before, frequency_before, _ = history[-2]
        rise = 1 / frequency ** 2 - 1 / frequency_before ** 2
        if side != side_before and rise != 0:
            slope = rise / (area - side_before ** 2)
    if not slope > 0:
        raise MeasureError("the trim capacitor did not lower the frequency")
    area += (target - 1 / frequency ** 2) / slope
    if area < 1e-12:
        raise MeasureError(f"the oscillator runs at {frequency / 1e9:.4f} GHz with less than 1 um^2 of trim")
    if current_target is not None:
        bias *= current_target / tail
    return bias, math.sqrt(area)


def trimmed(history, current_target=None):
    _, _, frequency, tail = history[-1]
    held = abs(frequency / F_TARGET - 1) < F_TOLERANCE
    return held and (current_target is None or abs(tail / current_target - 1) < I_TOLERANCE)


def trim(label, corner, start, current_target=None):
    """Bias and capacitor side that hold F_TARGET, and with a target the tail current, with the runs made."""
    folder = corner["folder"]
    cells, raw = f"cells_{label}.spice", f"trim_{label}.raw"
    bias, side = start
    history = []
    for run in range(TRIM_RUNS):
        deck = trim_deck(label, corner["header"], cells, raw, corner["vdd"], trim_parameters(bias, side))
        spice.run(deck, folder, f"trim_{label}_{run}", minutes=5)
        waves = measure.read_raw(folder / raw)
        frequency, tail = settled_point(waves["time"], waves["v(p)"], waves["v(n)"], waves["i(vcore_t)"])
        history.append((bias, side, frequency, tail))
        print(f"lopt: {label} trim {run}: {bias * 1e6:.3f} uA, {side * 1e6:.3f} um, {frequency / 1e9:.5f} GHz, "
              f"{tail * 1e3:.4f} mA", file=sys.stderr, flush=True)
        if trimmed(history, current_target):
            return bias, side, history
        bias, side = next_trim(history, current_target)
    raise MeasureError(f"{label}: no trim within {TRIM_RUNS} runs holds {F_TARGET / 1e9:.2f} GHz")


# waveforms

def phase_lead(time, kicked, reference):
    """Rising edges of the reference, the kicked waveform's phase lead over it there (rad), and the mean period."""
    edges_kicked = measure.crossings(time, kicked, 0.0)
    edges_reference = measure.crossings(time, reference, 0.0)
    if edges_reference.size < 3 or edges_kicked.size < 3:
        raise MeasureError("fewer than three rising edges in a waveform")
    period = float(np.median(np.diff(edges_reference)))
    after = np.clip(np.searchsorted(edges_kicked, edges_reference), 1, edges_kicked.size - 1)
    nearest = np.where(np.abs(edges_kicked[after] - edges_reference) < np.abs(edges_kicked[after - 1] - edges_reference),
                       after, after - 1)
    lead = edges_reference - edges_kicked[nearest]
    paired = np.abs(lead) < period / 4
    inner = np.nonzero(paired)[0]
    if inner.size < 3 or not paired[inner[0]:inner[-1] + 1].all() or inner[0] > 1 or inner[-1] < paired.size - 2:
        raise MeasureError("the kicked and reference edges do not pair up")
    return edges_reference[inner], 2 * np.pi * lead[inner] / period, period


def kick_steps(edges, lead, kicks, spacing, period, window_cycles=WINDOW_CYCLES):
    """Phase step of each kick: the mean of the window before the next kick, less the line through the window
    before this one, extended to there.

    The extension removes the drift that earlier kicks still add, so that only the new step remains."""

    def line(stop):
        inside = (edges > stop - (window_cycles + 0.5) * period) & (edges < stop - 0.5 * period)
        if inside.sum() < 3:
            raise MeasureError(f"fewer than three edges in the window ending at {stop:.4g} s")
        slope = np.polyfit(edges[inside], lead[inside], 1)[0]
        return slope, float(np.mean(lead[inside])), float(np.mean(edges[inside]))

    steps = []
    for kick in np.asarray(kicks, dtype=float):
        slope, level, centre = line(kick)
        _, settled, later = line(kick + spacing)
        steps.append(settled - level - slope * (later - centre))
    return np.array(steps)


def kick_phases(edges, kicks, period):
    """Phase of each kick after the last rising edge of the reference before it, in [0, 2 pi)."""
    edges = np.asarray(edges, dtype=float)
    phases = []
    for kick in np.asarray(kicks, dtype=float):
        before = edges[edges <= kick]
        if before.size == 0 or kick - before[-1] > 1.5 * period:
            raise MeasureError(f"no reference edge within a period before the kick at {kick:.4g} s")
        phases.append(2 * np.pi * ((kick - before[-1]) / period % 1.0))
    return np.array(phases)


# impulse sensitivity function

def fit_isf(phases, values, harmonics=HARMONICS):
    """Fourier coefficients [c0, a1, b1, a2, b2, ...] of Gamma(x) = c0 + sum(a_k cos kx + b_k sin kx)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 2:
        raise MeasureError(f"{phases.size} kicks cannot fit {harmonics} harmonics")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a kick's phase step is not finite")
    ordered = np.sort(phases % (2 * np.pi))
    gaps = np.diff(np.append(ordered, ordered[0] + 2 * np.pi))
    if gaps.max() > 2 * np.pi / (2 * harmonics + 1):
        raise MeasureError(f"the kicks leave a gap of {gaps.max() / (2 * np.pi):.2f} cycle")
    return np.linalg.lstsq(isf_basis(phases, harmonics), values, rcond=None)[0]


def isf_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phases), np.sin(k * phases)]
    return np.stack(columns, axis=1)


def isf(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    return isf_basis(phases, (len(coefficients) - 1) // 2) @ coefficients


def isf_rms(coefficients):
    return math.sqrt(coefficients[0] ** 2 + 0.5 * float(np.sum(np.square(coefficients[1:]))))


# phase noise

def phase_noise_dbc(sensitivity_p, sensitivity_n, noise_p, noise_n, noise_difference, offset=OFFSET):
    """L(offset) in dBc/Hz from the phase per charge (rad/C) of each tank node and the frozen noise currents.

    L = 10 log10( 1/(2 dw^2) * (1/2pi) integral h(x)^T S(x) h(x) dx ), with h = Gamma / q_max per node and S the
    2x2 cross-spectrum (A^2/Hz) of the noise currents into p and n at phase x; with one node and white noise this
    is the usual Gamma_rms^2 * (i_n^2/df) / (2 q_max^2 dw^2). The cross term comes from the noise of i_p - i_n."""
    arrays = [np.asarray(value, dtype=float) for value in (sensitivity_p, sensitivity_n, noise_p, noise_n, noise_difference)]
    if len({array.shape for array in arrays}) != 1 or not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("sensitivities and noise must be finite arrays of one length")
    h_p, h_n, s_pp, s_nn, s_dd = arrays
    if np.any(s_pp < 0) or np.any(s_nn < 0) or np.any(s_dd < 0):
        raise MeasureError("a noise density is negative")
    cross = (s_pp + s_nn - s_dd) / 2
    uncorrelated = float(np.mean(h_p ** 2 * s_pp + h_n ** 2 * s_nn))
    effective = float(np.mean(h_p ** 2 * s_pp + h_n ** 2 * s_nn + 2 * h_p * h_n * cross))
    if effective <= 1e-9 * uncorrelated:
        raise MeasureError("the weighted noise is not positive")
    return 10 * math.log10(effective / (2 * (2 * math.pi * offset) ** 2))


# ngspice output

def read_noise(log, points, frequency):
    """{(point, output): {device: A/sqrt(Hz)}} from the frozen .noise runs, with the total under 'total'."""
    found, current = {}, None
    for line in log.splitlines():
        marker = re.match(r"\s*lopt_point (\d+) ([pnd])\s*$", line)
        if marker:
            current = found.setdefault((int(marker[1]), marker[2]), {})
            continue
        if current is None:
            continue
        match = re.match(r"\s*(frequency|onoise_\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                current.setdefault(match[1], float(match[2]))
            except ValueError:
                raise MeasureError(f"garbled noise line: {line.strip()}") from None
    result = {}
    for point in range(points):
        for output in "pnd":
            vectors = found.get((point, output))
            if not vectors or "onoise_spectrum" not in vectors or "frequency" not in vectors:
                raise MeasureError(f"no noise printed at point {point} for output {output}")
            if abs(vectors["frequency"] / frequency - 1) > 1e-6:
                raise MeasureError(f"noise at point {point} ran at {vectors['frequency']:.6g} Hz, not {frequency:.6g} Hz")
            names = [name for name in vectors if name not in ("frequency", "onoise_spectrum")]
            devices = {name[len("onoise_"):]: vectors[name] for name in names
                       if not any(name.startswith(other + "_") for other in names if other != name)}
            total = vectors["onoise_spectrum"]
            values = np.array(list(devices.values()) + [total])
            if not np.all(np.isfinite(values)) or total <= 0:
                raise MeasureError(f"noise at point {point} for output {output} is not finite and positive")
            if abs(math.sqrt(sum(value ** 2 for value in devices.values())) / total - 1) > 0.01:
                raise MeasureError(f"device noise at point {point} for output {output} does not add up to the total")
            result[(point, output)] = devices | {"total": total}
    return result


def group(device):
    parts = device.split(".")[1:]
    if parts and parts[0] == "xcore_f":
        return "pair" if len(parts) > 1 and parts[1] in PAIR else "core"
    if parts and parts[0] in ("xtank_f", "xcoil_f", "xtrim_p_f", "xtrim_n_f"):
        return "tank"
    return "bench"


def noise_densities(noise, points, name=None):
    """Squared densities (A^2/Hz) into p, into n and of p - n at each point, of every device or of one group."""
    table = np.zeros((3, points))
    for (point, output), devices in noise.items():
        if name is None:
            power = devices["total"] ** 2
        else:
            power = sum(value ** 2 for device, value in devices.items() if device != "total" and group(device) == name)
        table["pnd".index(output), point] = power
    return table


def printed(log, name):
    match = re.findall(rf"(?m)^\s*{name}\s+(\S+)\s*$", log)
    if not match:
        raise MeasureError(f"the run printed no {name}")
    try:
        return float(match[-1])
    except ValueError:
        raise MeasureError(f"the run printed a garbled {name}: {match[-1]}") from None


# one oscillator

def simulate(label, corner, bias, side):
    folder = corner["folder"]
    cells, frozen, raw, table = f"cells_{label}.spice", f"frozen_{label}.sp", f"twin_{label}.raw", f"lopt_{label}.txt"
    parameters = trim_parameters(bias, side)
    (folder / frozen).write_text(frozen_deck(corner["header"], cells, corner["vdd"], parameters))
    (folder / table).unlink(missing_ok=True)
    deck = twin_deck(label, corner["header"], cells, frozen, raw, table, corner["vdd"], parameters)
    spice.run(deck, folder, f"lopt_{label}", minutes=30)
    log = (folder / table).read_text()
    if not re.search(r"(?m)^\s*lopt_done\s*$", log):
        raise SimulationError(f"lopt_{label} stopped before its last noise point")

    spacing, f0 = printed(log, "lopt_spacing"), printed(log, "lopt_f0")
    waves = measure.read_raw(folder / raw)
    time = waves["time"]
    edges, lead, period = phase_lead(time, waves["v(pa)"] - waves["v(na)"], waves["v(pb)"] - waves["v(nb)"])
    if abs(period * f0 - 1) > 0.01:
        raise MeasureError(f"{label}: period {period:.4g} s from the edges disagrees with f0 {f0:.6g} Hz")
    if abs(f0 / F_TARGET - 1) > F0_TOLERANCE:
        raise MeasureError(f"{label}: the trimmed oscillator ran at {f0 / 1e9:.5f} GHz by the end of the kicks")
    window = time > time[-1] - 10 * period
    amplitude = (np.max(waves["v(pb)"][window]) - np.min(waves["v(pb)"][window])) / 2
    if amplitude < 0.05:
        raise SimulationError(f"{label}: no oscillation (single-ended amplitude {amplitude:.3g} V)")

    kicks = SETTLE + np.arange(KICKS) * spacing
    centres = kicks + KICK_EDGE + KICK_FLAT / 2
    steps = kick_steps(edges, lead, kicks, spacing, period)
    phases = kick_phases(edges, centres, period)
    if np.max(np.abs(steps)) < 1e-5:
        raise MeasureError(f"{label}: the kicks moved the phase by less than 10 urad")

    # q_max = C_tank V_max, with C_tank = 2 / (w0^2 L_coil) the single-ended capacitance resonating with the coil
    coil = printed(log, "lopt_coil")
    if not 0.1e-9 < coil < 10e-9:
        raise MeasureError(f"{label}: the coil reads {coil:.4g} H at f0")
    tank = 2 / ((2 * math.pi * f0) ** 2 * coil)
    q_max = tank * amplitude
    coefficients = fit_isf(phases, steps * q_max / KICK_CHARGE, HARMONICS)

    noise = read_noise(log, FROZEN_POINTS, f0)
    instants = 2 * np.pi * np.arange(FROZEN_POINTS) / FROZEN_POINTS
    h_p, h_n = isf(coefficients, instants) / q_max, isf(coefficients, instants + np.pi) / q_max
    tail = whole_period_mean(time, waves["i(vcore_b)"], edges[edges > time[-1] - 10 * period])
    result = {"label": label, "ibias_ua": bias * 1e6, "trim_side_um": side * 1e6, "tail_ma": tail * 1e3,
              "f0_ghz": f0 / 1e9, "amplitude_v": amplitude, "c_tank_pf": tank * 1e12, "q_max_pc": q_max * 1e12,
              "gamma_rms": isf_rms(coefficients), "gamma_dc": float(coefficients[0]),
              "pn_dbc": phase_noise_dbc(h_p, h_n, *noise_densities(noise, FROZEN_POINTS))}
    for name in GROUPS:
        result[f"pn_{name}_dbc"] = phase_noise_dbc(h_p, h_n, *noise_densities(noise, FROZEN_POINTS, name))
    result["pn_norm_dbc"] = result["pn_dbc"] + 20 * math.log10(F_TARGET / f0)
    return result


def optimum(sweep):
    """The sweep point with the lowest phase noise once scaled to the target frequency."""
    if not sweep:
        raise MeasureError("the sweep is empty")
    return min(sweep, key=lambda row: row["pn_norm_dbc"])


# outputs

COLUMNS = ("label", "length_um", "wn_um", "wp_um", "ibias_ua", "trim_side_um", "tail_ma", "trim_runs", "f0_ghz", "amplitude_v", "c_tank_pf", "q_max_pc", "gamma_rms", "gamma_dc",
           "pn_dbc", "pn_norm_dbc", "pn_pair_dbc", "pn_core_dbc", "pn_tank_dbc", "pn_bench_dbc")


def write_csv(path, rows):
    lines = ["# generated by `make lopt` from medra/lopt.py", ",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join(row[key] if isinstance(row[key], str) else f"{row[key]:.5g}" for key in COLUMNS))
    path.write_text("\n".join(lines) + "\n")


def write_plot(path, sweep, provisional, best):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    lengths = [row["length_um"] for row in sweep]
    axes.plot(lengths, [row["pn_norm_dbc"] for row in sweep], "o-", color="black", label="total")
    for name, marker in (("pair", "s"), ("core", "^"), ("tank", "v")):
        axes.plot(lengths, [row[f"pn_{name}_dbc"] for row in sweep], marker + "--", linewidth=0.8, markersize=4,
                  label=f"{name} alone")
    axes.plot([provisional["length_um"]], [provisional["pn_norm_dbc"]], "r*", markersize=10, label="core as drawn")
    axes.axvline(best, color="grey", linewidth=0.8)
    axes.set_xticks(lengths)
    axes.set_xticklabels([f"{length:g}" for length in lengths], fontsize=7)
    axes.set_xlabel("cross-coupled gate length (um), gate area fixed")
    axes.set_ylabel("L(1 MHz) estimate (dBc/Hz)")
    axes.set_title("ISF and .noise estimate at 3.70 GHz, tail current held", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    started = clock.time()
    corner = spice.corner()
    folder = corner["folder"]
    netlist = corner["netlist"].read_text()
    plans = [("provisional", netlist)]
    plans += [(f"l{round(length * 1000):03d}", resize_pair(netlist, length * 1e-6)[0]) for length in LENGTHS_UM]

    # the provisional core at its own bias sets the tail current that every length holds
    done, rows = {}, []
    setting, current_target = (IBIAS, TRIM_START_SIDE), None
    for label, text in plans:
        _, sizes = resize_pair(text, 1e-6)
        key = tuple((name, round(width * 1e12), round(length * 1e12), fingers) for name, (width, length, fingers) in sizes.items())
        if key not in done:
            print(f"lopt: trimming {label}", file=sys.stderr, flush=True)
            (folder / f"cells_{label}.spice").write_text(text)
            bias, side, history = trim(label, corner, setting, current_target)
            if current_target is None:
                current_target = history[-1][3]
            setting = (bias, side)
            print(f"lopt: simulating {label}", file=sys.stderr, flush=True)
            done[key] = simulate(label, corner, bias, side) | {"trim_runs": str(len(history))}
        rows.append({"label": label, "length_um": sizes["xn1"][1] * 1e6, "wn_um": sizes["xn1"][0] * 1e6,
                     "wp_um": sizes["xp1"][0] * 1e6} | {name: value for name, value in done[key].items() if name != "label"})

    provisional, sweep = rows[0], rows[1:]
    best = optimum(sweep)
    print(f"pn_1mhz_dbc = {provisional['pn_dbc']:.2f}")
    print(f"gamma_rms = {provisional['gamma_rms']:.4f}")
    print(f"gamma_dc = {provisional['gamma_dc']:.4f}")
    print(f"tail_ma = {provisional['tail_ma']:.4f}")
    for row in sweep:
        print(f"pn_{row['label']} = {row['pn_dbc']:.2f}")
    print(f"l_opt_um = {best['length_um']:.3g}")

    write_csv(folder / "lopt.csv", rows)
    write_plot(folder / "lopt.png", sweep, provisional, best["length_um"])
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    print(f"cpu_total_s = {used:.1f}")
    print(f"lopt: {len(done)} oscillators in {used / 60:.1f} min of CPU, {(clock.time() - started) / 60:.1f} min of wall time",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, OSError) as error:
        print(f"lopt failed: {error}", file=sys.stderr)
        sys.exit(1)
