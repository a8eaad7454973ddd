import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_raw(path):
    """Vectors of an ngspice raw file (binary or ASCII, real), by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    data = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header has no data section")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header["no. variables"])
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 2:
                    raise MeasureError(f"{path}: garbled variable list")
                names.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()

    if "complex" in header.get("flags", "").lower():
        raise MeasureError(f"{path}: complex data is not read here")
    try:
        points = int(header["no. points"])
        count = int(header["no. variables"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks its counts") from None
    if len(names) != count or count == 0:
        raise MeasureError(f"{path}: variable list does not match its count")

    if key == "binary":
        table = np.frombuffer(data, dtype="<f8", count=points * count, offset=position) \
            if len(data) - position >= points * count * 8 else None
        if table is None:
            raise MeasureError(f"{path}: holds fewer points than its header says")
        table = table.reshape(points, count)
    else:
        numbers = re.findall(rb"\S+", data[position:])
        rows = []
        for index in range(points):
            chunk = numbers[index * (count + 1):(index + 1) * (count + 1)]
            if len(chunk) != count + 1:
                raise MeasureError(f"{path}: holds fewer points than its header says")
            rows.append([float(word) for word in chunk[1:]])
        table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds values that are not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def crossings(time, signal, level, edge="rise"):
    """Times at which the signal crosses level, rising or falling, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal vectors of two or more points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    before, after = signal[:-1], signal[1:]
    if edge == "rise":
        hit = (before < 0) & (after >= 0)
    elif edge == "fall":
        hit = (before > 0) & (after <= 0)
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    index = np.nonzero(hit)[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def mean_frequency(edges, start, stop):
    """Mean frequency of the edges inside [start, stop], from the first to the last edge there."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasureError(f"fewer than three edges between {start:.4g} s and {stop:.4g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def ppm(frequency, target):
    if target <= 0:
        raise MeasureError("the target frequency must be positive")
    return 1e6 * (frequency - target) / target


def worst_ppm(edges, windows, target):
    """The larger frequency error, in ppm, over the given (start, stop) windows, with its sign."""
    if not windows:
        raise MeasureError("no window given")
    errors = [ppm(mean_frequency(edges, start, stop), target) for start, stop in windows]
    return max(errors, key=abs)


def supply_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply in [start, stop], in watts.

    ngspice gives a voltage source's current flowing into its positive node, so a supply that
    delivers power reads negative.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    grid = np.linspace(start, stop, 20001)
    drawn = -np.interp(grid, time, current) * vdd
    power = np.trapezoid(drawn, grid) / (stop - start)
    if power <= 0:
        raise MeasureError(f"the supply delivered no power ({power:.3g} W); is the current's sign right?")
    return power


def period_ratio(slow_edges, fast_edges, start, stop):
    """Mean period of the slow signal over that of the fast one, inside [start, stop]."""
    return mean_frequency(fast_edges, start, stop) / mean_frequency(slow_edges, start, stop)


VCD_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def vcd_rises(path, signal):
    """Times in seconds at which a one-bit signal of a VCD file goes from 0 to 1."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such VCD file")
    text = path.read_text(errors="replace")
    scale = re.search(r"\$timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if scale is None:
        raise MeasureError(f"{path}: no timescale")
    unit = int(scale[1]) * VCD_UNITS[scale[2]]
    codes = [code for code, name in re.findall(r"\$var\s+\S+\s+1\s+(\S+)\s+(\S+)(?:\s+\S+)?\s+\$end", text)
             if name == signal]
    if len(codes) != 1:
        raise MeasureError(f"{path}: {len(codes)} one-bit variables named {signal}")
    code = codes[0]
    body = text.partition("$enddefinitions")[2]
    if not body:
        raise MeasureError(f"{path}: no $enddefinitions")

    rises, time, level = [], None, None
    for word in body.split():
        if word.startswith("#"):
            try:
                now = int(word[1:])
            except ValueError:
                raise MeasureError(f"{path}: garbled time {word}") from None
            if time is not None and now < time:
                raise MeasureError(f"{path}: time runs back at {word}")
            time = now
        elif word[1:] == code and word[0] in "01xXzZ":
            if word[0] == "1" and level == "0":
                if time is None:
                    raise MeasureError(f"{path}: a change before the first time")
                rises.append(time * unit)
            level = word[0].lower()
    return np.array(rises)


def filter_admittance(frequency, r1, c1, c2, conductance=0.0):
    """Admittance of the loop filter (R1 in series with C1, C2 across both) with a shunt conductance."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return conductance + s * c2 + s * c1 / (1 + s * r1 * c1)


def filter_fit(frequencies, admittances, iterations=50, tolerance=0.02):
    """R1, C1, C2 and the shunt conductance from the admittance at three rising frequencies.

    The lowest, far below the zero, gives the conductance, the middle one, near the zero, R1 and C1,
    and the highest, above the third pole, C2. Each reading takes the other branches off with the
    last estimates, which converge in a few rounds. The fit must give back all three admittances.
    The tolerance allows for the loss that the pump and the varactors add at the highest frequency,
    which leaves its real part about 1% above the filter's.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    admittances = np.asarray(admittances, dtype=complex)
    if frequencies.shape != (3,) or admittances.shape != (3,):
        raise MeasureError("the fit takes three frequencies and three admittances")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(admittances))):
        raise MeasureError("frequencies or admittances that are not finite")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise MeasureError(f"frequencies must be positive and rise: {frequencies}")
    omega = 2 * np.pi * frequencies
    low, mid, high = admittances

    conductance, c2 = 0.0, high.imag / omega[2]
    r1 = c1 = math.nan
    for _ in range(iterations):
        branch = 1 / (mid - conductance - 1j * omega[1] * c2)
        r1, c1 = branch.real, -1 / (omega[1] * branch.imag)
        if not (r1 > 0 and c1 > 0):
            break
        series = filter_admittance(frequencies, r1, c1, 0.0)
        c2 = (high.imag - series[2].imag) / omega[2]
        conductance = (low - series[0]).real
    if not (r1 > 0 and c1 > 0 and c2 > 0):
        raise MeasureError(f"the admittance is no filter's: R1 {r1:.4g} ohm, C1 {c1:.4g} F, C2 {c2:.4g} F")
    error = np.abs(filter_admittance(frequencies, r1, c1, c2, conductance) - admittances) / np.abs(admittances)
    if np.max(error) > tolerance:
        raise MeasureError(f"the filter's fit misses the admittance by {np.max(error):.3g}")
    return float(r1), float(c1), float(c2), float(conductance)
