import argparse
import re
import sys
from pathlib import Path

from medra import spice

LIMIT_PCT = 7.0
CODES = ("00", "08", "15")
LEVELS = (0, 1, 16, 31, -1, -16, -32)
M_PERIODS = 8
# The deck prints six digits, which move a recomputed gain by about 0.001 points.
AGREEMENT_PCT = 0.01

LINE = re.compile(r"\s*([a-z_][\w-]*)\s*=\s*(\S*)\s*")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class QncDacError(Exception):
    pass


def read_log(path):
    """{name: value} of every 'name = number' line of one qnc_dac run log."""
    if not path.is_file():
        raise QncDacError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    if error := spice.ERROR.search(text):
        raise QncDacError(f"{path}: ngspice reported '{error.group(0).strip()}'")
    values = {}
    for line in text.splitlines():
        match = LINE.fullmatch(line)
        if not match or not re.match(r"(icp|charge|window|gain|offset|inl|p_dac)", match[1]):
            continue
        name, word = match.groups()
        if not NUMBER.fullmatch(word):
            raise QncDacError(f"{path}: {name} = {word!r} is not a number")
        if name in values:
            raise QncDacError(f"{path}: {name} is printed twice")
        values[name] = float(word)
    return values


def wanted(values, path, name):
    if name not in values:
        raise QncDacError(f"{path}: no {name}")
    return values[name]


def figures(path):
    """Gain error per sign and code in percent, offset in fC and INL in LSB, recomputed from the charges."""
    values = read_log(path)
    result = {"gain": {}, "offset": {}, "inl": {}}
    for code in CODES:
        charge = {level: wanted(values, path, f"charge_fc_c{code}_q{level}") for level in LEVELS}
        window = wanted(values, path, f"window_ps_c{code}") * 1e-12
        lsb = {"up": (charge[31] - charge[0]) / 31, "dn": (charge[0] - charge[-32]) / 32}
        for side in ("up", "dn"):
            current = wanted(values, path, f"icp_{side}_ua_c{code}") * 1e-6
            ideal = current * window / (16 * M_PERIODS) * 1e15
            gain = 100 * (lsb[side] / ideal - 1)
            printed = wanted(values, path, f"gain_error_{side}_pct_c{code}")
            if abs(gain - printed) > AGREEMENT_PCT:
                raise QncDacError(f"{path}: gain_error_{side}_pct_c{code} = {printed} but the charges give {gain:.4f}")
            result["gain"][(code, side)] = gain
        result["offset"][code] = charge[0]
        result["inl"][code] = max(abs((charge[level] - charge[0]) / lsb["up" if level > 0 else "dn"] - level)
                                  for level in LEVELS if level not in (0, 31, -32))
    return result


def summary(results):
    """The worst gain error, offset and INL over a set of runs, each with the sign of its value."""
    gains = [value for result in results for value in result["gain"].values()]
    offsets = [value for result in results for value in result["offset"].values()]
    inls = [value for result in results for value in result["inl"].values()]
    return {
        "gain_low": min(gains), "gain_high": max(gains), "gain_worst": max(map(abs, gains)),
        "offset_low": min(offsets), "offset_high": max(offsets), "inl_max": max(inls),
    }


def runs(folder, name):
    paths = sorted((Path(folder) / "spec/qnc_dac").glob(f"{name}/run.log"))
    if not paths:
        raise QncDacError(f"{folder}: no qnc_dac run matches {name}")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain, offset and INL of the cancellation DAC from its bench's run logs.")
    parser.add_argument("--sim", required=True, help="output folder of signoff sim's qnc_dac runs at the corners")
    parser.add_argument("--samples", help="output folder of signoff sim's qnc_dac runs over mismatch samples")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args(argv)

    groups = [(corner, runs(arguments.sim, corner)) for corner in arguments.corners]
    if arguments.samples:
        groups.append(("tt samples", runs(arguments.samples, "tt_sample_*")))
    failed = False
    for label, paths in groups:
        try:
            worst = summary([figures(path) for path in paths])
        except QncDacError as error:
            print(f"{label}: not checked: {error}")
            failed = True
            continue
        verdict = "over" if worst["gain_worst"] > LIMIT_PCT else "within"
        print(f"{label}: {len(paths)} run(s), gain error {worst['gain_low']:+.2f} to {worst['gain_high']:+.2f}%, "
              f"offset {worst['offset_low']:+.4f} to {worst['offset_high']:+.4f} fC, INL up to {worst['inl_max']:.3f} LSB, "
              f"{verdict} the plan's {LIMIT_PCT}%")
        failed |= worst["gain_worst"] > LIMIT_PCT
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
