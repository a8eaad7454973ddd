"""The crossings table of doc/crossings.rst, from the runs of make crossings."""

import argparse
import re
import sys
from pathlib import Path

from medra import spice
from medra.spice import SimulationError

CORNERS = ["ss_cold", "ff_hot", "ss_bcs", "ff_wcs"]

# bench, printed name, label, scale, digits, need in the loop
FIGURES = [
    ("bias", "i_pump", "Pump branch current (µA)", 1e6, 2, ""),
    ("bias", "i_vco", "Oscillator tail reference (µA)", 1e6, 1, ""),
    ("bias", "t_start", "Start from power-up (ns)", 1e9, 0, "≤ 1000"),
    ("bias", "t_enable", "Start from standby (ns)", 1e9, 0, ""),
    ("bias", "p_bias", "Power (µW)", 1e6, 0, "≤ 200"),
    ("pfd", "t_reset", "Reset overlap at zero offset (ps)", 1e12, 0, ""),
    ("pfd", "t_delay", "Reset delay cell (ps)", 1e12, 0, "150 to 250"),
    ("pfd", "w_up_p50", "Up width, div 50 ps late (ps)", 1e12, 1, "dn width + 50"),
    ("pfd", "w_dn_p50", "Dn width, div 50 ps late (ps)", 1e12, 1, ""),
    ("pfd", "w_up_p300", "Up width, div 300 ps late (ps)", 1e12, 1, "dn width + 300"),
    ("pfd", "w_dn_p300", "Dn width, div 300 ps late (ps)", 1e12, 1, ""),
    ("pfd", "v_up_rst", "Up held in reset (µV)", 1e6, 1, "low"),
    ("cp", "mismatch_pct_max", "Up/down mismatch, every code, 0.25 to 0.85 V (%)", 1, 2, "≤ 2"),
    ("cp", "up_flatness_pct_max", "Up current spread over the window (%)", 1, 2, ""),
    ("cp", "iup_c00_v2", "Up current, code 0, 0.55 V (µA)", 1e6, 1, ""),
    ("cp", "iup_c15_v2", "Up current, code 15, 0.55 V (µA)", 1e6, 1, "31/16 of code 0"),
    ("cp", "charge_error_up_pct", "Charge of a 1 ns up pulse against static (%)", 1, 2, ""),
    ("lf", "r1", "R1 (kΩ)", 1e-3, 2, ""),
    ("lf", "c1", "C1 (pF)", 1e12, 2, ""),
    ("lf", "c2", "C2 (pF)", 1e12, 3, ""),
    ("precharge", "v_tap_mid", "Mid tap, bench's own ladder bias (V)", 1, 3, ""),
    ("precharge", "t_settle_vctrl_down", "Settling to 1% of the mid tap from vdd (µs)", 1e6, 2, "≤ 5"),
    ("precharge", "t_settle_vc1_step", "Settling, low tap to high tap, vc1 (µs)", 1e6, 2, "≤ 5"),
    ("precharge", "i_leak_release", "Leakage onto vctrl when released (pA)", 1e12, 2, ""),
    ("vco_buf", "f_osc", "Oscillator, band 7 at 0.55 V (GHz)", 1e-9, 4, ""),
    ("vco_buf", "t_start", "Oscillator start to 90% (ns)", 1e9, 2, ""),
    ("vco_buf", "out_swing", "Buffer differential swing, peak to peak (V)", 1, 3, ""),
    ("vco_buf", "clk_duty", "Clock to div2_out, duty", 1, 3, ""),
    ("vco_buf", "oxide_max", "Largest voltage across a gate oxide (V)", 1, 3, ""),
    ("vco_buf", "i_core", "Core current (mA)", 1e3, 3, ""),
    ("div23_cml", "div_p0_f376", "First cell, p = 0, 3.76 GHz (ratio)", 1, 3, "2"),
    ("div23_cml", "div_p1_f376", "First cell, p = 1, long period at 3.76 GHz", 1, 3, "3"),
    ("div23_cml", "div_p1_f400", "First cell, p = 1, long period at 4.0 GHz", 1, 3, "3"),
    ("div23_cml", "modin_window_runs", "Modin offsets counted right, of 14", 1, 0, ""),
    ("div23_cml", "modin_early_ps", "Earliest modin that counts right (ps)", 1, 0, ""),
    ("div23_cml", "modin_late_ps", "Latest modin that counts right (ps)", 1, 0, ""),
    ("cml2cmos", "duty_pct_f180", "Duty at 1.8 GHz (%)", 1, 1, ""),
    ("cml2cmos", "duty_pct_f190", "Duty at 1.9 GHz (%)", 1, 1, ""),
    ("div23", "div_p0", "CMOS cell, p = 0, 1.9 GHz (ratio)", 1, 3, "2"),
    ("div23", "div_p1_long", "CMOS cell, p = 1, long period", 1, 3, "3"),
    ("div23", "pair_p1p1", "Two cells, both p = 1 (ratio)", 1, 3, "7"),
    ("mmd", "ratio_errors", "Periods counted wrong, 27 to 32 at 3.76 GHz, of 10", 1, 0, "0"),
    ("mmd", "delay_ps", "Input edge to div (ps)", 1, 0, ""),
    ("mmd", "current_ma", "Divider current (mA)", 1, 2, ""),
    ("div2_out", "ratio_376", "Core clock ratio at 3.76 GHz", 1, 3, "2"),
    ("div2_out", "ratio_400", "Core clock ratio at 4.0 GHz", 1, 3, "2"),
    ("div2_out", "duty_pct_376", "Core clock duty at 3.76 GHz (%)", 1, 1, ""),
    ("tank", "common_mode_v", "Tank common mode (V)", 1, 3, ""),
    ("tank", "band_overlap", "Least band overlap from the capacitance (of a band)", 1, 3, "≥ 0.333"),
    ("tank", "least_overlap_band", "Lower band of that pair", 1, 0, ""),
    ("bands", "f_low_ghz", "Lowest frequency of the bank (GHz)", 1, 3, "≤ 3.60"),
    ("bands", "f_high_ghz", "Highest frequency of the bank (GHz)", 1, 3, "≥ 3.76"),
    ("bands", "band_overlap", "Least band overlap from the tuning (of a band)", 1, 3, "≥ 0.333"),
    ("bands", "tap_mid", "Mid tap (V)", 1, 3, ""),
    ("bands", "kvco_low_chord_min_mhz", "Gain, low tap to mid tap, least of the bands (MHz/V)", 1, 0, "100 to 150"),
    ("bands", "kvco_high_chord_min_mhz", "Gain, mid tap to high tap, least of the bands (MHz/V)", 1, 0, "100 to 150"),
    ("bands", "code_min", "Pump codes over the ratio range, lowest", 1, 0, "0 to 15"),
    ("bands", "code_max", "Pump codes over the ratio range, highest", 1, 0, "0 to 15"),
    ("bands", "calibration_failures", "Ratios whose calibration fails, of 129", 1, 0, "0"),
    ("bands", "lock_vctrl_min", "Lowest lock point (V)", 1, 3, ""),
    ("bands", "lock_vctrl_max", "Highest lock point (V)", 1, 3, ""),
    ("bands", "lock_points_outside_window", "Lock points outside 0.25 to 0.85 V, of 258", 1, 0, ""),
]

BLOCKS = {"bands": "vco (bands)"}

# the model's rows at each crossing and in the drift cases: printed name, label, digits, least, most
MODEL_ROWS = [
    ("f_low_ghz", "Lowest frequency (GHz)", 3, None, 3.60),
    ("f_high_ghz", "Highest frequency (GHz)", 3, 3.76, None),
    ("band_overlap", "Least band overlap (of a band)", 3, 0.33334, None),
    ("bandwidth_mhz", "Bandwidth, every lock point (MHz)", 2, 1.2, 2.0),
    ("phase_margin_deg", "Phase margin, every lock point (°)", 1, 50, None),
    ("relock_us", "Relock (µs)", 2, None, 3.0),
    ("spread_depth_pct", "Spread depth (%)", 3, 0.45, 0.55),
    ("profile_error_pct", "Profile error (% of the depth)", 2, None, 5),
]

# searched at the first corner, locked at the second
DRIFTS = [("ss", "ss_high_cold", "drift_ss.log"), ("ss_high_cold", "ss", "drift_ss_reverse.log")]

# the closed transistor loop: printed name, label, scale, digits
LOOP_FIGURES = [
    ("band", "Band", 1, 0),
    ("pump_code", "Pump code", 1, 0),
    ("pump_code_logic", "Pump code of the logic's rule on the counts", 1, 0),
    ("lock_ppm", "Frequency error after settling (ppm, ≤ 100)", 1, 1),
    ("out_ratio", "Core clock over oscillator period (1.99 to 2.01)", 1, 5),
    ("model_error_pct", "Model against transistors (% of the step, ≤ 20)", 1, 1),
]


def log_path(root, corner, bench):
    """The run's log: signoff's run.log of a deck, command.log of a command bench, or for bands a
    bands_read.log where the bands were read back from another bench's run."""
    base = Path(root) / corner / bench / "spec" / bench / corner
    for name in ("run.log", "command.log"):
        if (base / name).is_file():
            return base / name
    read_back = Path(root) / corner / f"{bench}_read.log"
    return read_back if read_back.is_file() else None


def every_value(path, prefix=""):
    """{name: [each value printed under it]} of a log, with the prefix taken off; a failed run raises."""
    text = Path(path).read_text(errors="replace")
    spice.values(text)
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", text):
        name = match[1].lower()
        if name.startswith(prefix):
            found.setdefault(name[len(prefix):], []).append(float(match[2]))
    return found


def judged(found, name, digits, least, most):
    """'low to high' of every value printed under name, with 'missed' where one leaves the limits."""
    if found is None:
        return "not run"
    if name not in found:
        raise SimulationError(f"the log holds no {name}")
    low, high = min(found[name]), max(found[name])
    text = f"{low:.{digits}f}" if low == high else f"{low:.{digits}f} to {high:.{digits}f}"
    if (least is not None and low < least) or (most is not None and high > most):
        text += ", missed"
    return text.replace("-", "−")


def limits_text(least, most):
    if least is not None and most is not None:
        return f"{least:g} to {most:g}"
    return f"≥ {least:g}" if least is not None else f"≤ {most:g}"


def model_table(root, corners=CORNERS, drifts=DRIFTS):
    """The model's rows at each crossing and in each drift case."""
    columns = [(corner, Path(root) / corner / "model_crossing" / "spec" / "model_crossing" / corner / "command.log", "")
               for corner in corners]
    columns += [(f"{chosen} → {moved}", Path(root) / name, "model.") for chosen, moved, name in drifts]
    found = [every_value(path, prefix) if path.is_file() else None for _, path, prefix in columns]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row"]
    lines += [f"     - {label}" for label, _, _ in columns] + ["     - Limit"]
    for name, label, digits, least, most in MODEL_ROWS:
        lines.append(f"   * - {label}")
        for (column, _, _), values in zip(columns, found):
            try:
                lines.append(f"     - {judged(values, name, digits, least, most)}")
            except SimulationError as error:
                raise SimulationError(f"model at {column}: {error}") from None
        lines.append(f"     - {limits_text(least, most)}")
    return "\n".join(lines) + "\n"


def loop_table(root, corner="ss_cold"):
    """The closed transistor loop at one crossing."""
    path = log_path(root, corner, "loop")
    values = None if path is None else spice.read_log(path)
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", f"     - {corner}"]
    for name, label, scale, digits in LOOP_FIGURES:
        try:
            lines += [f"   * - {label}", f"     - {cell(values, name, scale, digits)}"]
        except SimulationError as error:
            raise SimulationError(f"loop at {corner}: {error}") from None
    return "\n".join(lines) + "\n"


def cpu_seconds(root, corner, bench):
    """User plus system seconds from the run's /usr/bin/time file, or None where it has none."""
    path = Path(root) / corner / f"{bench}.time"
    if not path.is_file():
        return None
    words = path.read_text().split()
    try:
        user, system = float(words[-3]), float(words[-2])
    except (IndexError, ValueError):
        raise SimulationError(f"{path}: no user and system seconds") from None
    return user + system


def collect(root, corners=CORNERS):
    """{(bench, corner): {name: value}}, None for a run that has no log."""
    found = {}
    for bench in dict.fromkeys(figure[0] for figure in FIGURES):
        for corner in corners:
            path = log_path(root, corner, bench)
            found[bench, corner] = None if path is None else spice.read_log(path)
    return found


def cell(values, name, scale, digits):
    if values is None:
        return "not run"
    if name not in values:
        raise SimulationError(f"the log holds no {name}")
    number = values[name] * scale
    text = f"{number:.{digits}f}"
    return text.replace("-", "−")


def table(root, corners=CORNERS):
    found = collect(root, corners)
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Block", "     - Figure"]
    lines += [f"     - {corner}" for corner in corners] + ["     - Need"]
    for bench, name, label, scale, digits, need in FIGURES:
        lines.append(f"   * - {BLOCKS.get(bench, bench)}")
        lines.append(f"     - {label}")
        for corner in corners:
            try:
                lines.append(f"     - {cell(found[bench, corner], name, scale, digits)}")
            except SimulationError as error:
                raise SimulationError(f"{bench} at {corner}: {error}") from None
        lines.append(f"     - {need}")
    return "\n".join(lines) + "\n"


def cpu_table(root, corners=CORNERS):
    benches = list(dict.fromkeys(figure[0] for figure in FIGURES)) + ["model_crossing", "loop"]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench"] + [f"     - {corner}" for corner in corners]
    for bench in benches:
        lines.append(f"   * - {bench}")
        for corner in corners:
            seconds = cpu_seconds(root, corner, bench)
            lines.append("     - " + ("no time file" if seconds is None else f"{seconds:.0f} s"))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="The crossings table from the runs of make crossings.")
    parser.add_argument("--root", default="build/crossings")
    parser.add_argument("--out", default="doc/crossings_table.rst")
    arguments = parser.parse_args(argv)
    try:
        text = (".. generated by python3 -m medra.crossings from the runs under build/crossings\n\n"
                + table(arguments.root)
                + "\nThe model's rows at each crossing, and with the band and pump code searched at one end of the "
                  "drift and locked at the other:\n\n" + model_table(arguments.root)
                + "\nThe closed transistor loop at slow and cold:\n\n" + loop_table(arguments.root)
                + "\nCPU time of each run, user and system:\n\n" + cpu_table(arguments.root))
    except (SimulationError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
