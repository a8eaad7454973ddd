import argparse
import re
import sys
from pathlib import Path

from medra import spice

BENCH = "pump_match"
LIMIT_PCT = 2.0
CODES = range(16)
# the deck's control voltages, v0 to v4
WINDOW = [0.25, 0.40, 0.55, 0.70, 0.85]
# The deck prints six digits, which move a recomputed mismatch by about 0.001 points.
AGREEMENT_PCT = 0.01

CURRENT = re.compile(r"\s*(iup|idn)_c(\d+)_v(\d+)\s*=\s*(.*?)\s*")
MAXIMUM = re.compile(r"\s*mismatch_pct_max\s*=\s*(.*?)\s*")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class PumpMatchError(Exception):
    pass


def mismatch_pct(up, down):
    return 200 * abs(up - down) / (up + down)


def number(path, name, text):
    if not NUMBER.fullmatch(text):
        raise PumpMatchError(f"{path}: {name} = {text!r} is not a number")
    return float(text)


def read_log(path):
    """{(code, point): (up, down)} in A and the printed mismatch_pct_max of one pump_match run log."""
    if not path.is_file():
        raise PumpMatchError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    if error := spice.ERROR.search(text):
        raise PumpMatchError(f"{path}: ngspice reported '{error.group(0).strip()}'")

    currents = {"iup": {}, "idn": {}}
    printed = []
    for line in text.splitlines():
        if match := CURRENT.fullmatch(line):
            half, code, point, value = match.groups()
            name = f"{half}_c{code}_v{point}"
            key = (int(code), int(point))
            if key in currents[half]:
                raise PumpMatchError(f"{path}: {name} is printed twice")
            currents[half][key] = number(path, name, value)
            if currents[half][key] <= 0:
                raise PumpMatchError(f"{path}: {name} = {value} is not a positive current")
        elif match := MAXIMUM.fullmatch(line):
            printed.append(number(path, "mismatch_pct_max", match[1]))

    expected = {(code, point) for code in CODES for point in range(len(WINDOW))}
    for half, found in currents.items():
        if missing := sorted(expected - found.keys()):
            code, point = missing[0]
            raise PumpMatchError(f"{path}: no {half}_c{code:02d}_v{point}, {len(missing)} missing in all")
        if extra := sorted(found.keys() - expected):
            code, point = extra[0]
            raise PumpMatchError(f"{path}: {half}_c{code:02d}_v{point} is no code and point of the check")
    if len(printed) != 1:
        raise PumpMatchError(f"{path}: mismatch_pct_max is printed {len(printed)} times, not once")
    return {key: (currents["iup"][key], currents["idn"][key]) for key in sorted(expected)}, printed[0]


def worst(pairs):
    """The (code, point) of the largest mismatch, and that mismatch in percent."""
    key = max(pairs, key=lambda key: mismatch_pct(*pairs[key]))
    return key, mismatch_pct(*pairs[key])


def check(path):
    pairs, printed = read_log(path)
    key, value = worst(pairs)
    if abs(value - printed) > AGREEMENT_PCT:
        raise PumpMatchError(f"{path}: mismatch_pct_max = {printed} but the currents give {value:.6f}")
    return key, value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Up/down mismatch of the pump from the pump_match bench's run logs.")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--sim", required=True, help="output folder of signoff sim's pump_match runs")
    arguments = parser.parse_args(argv)

    failed = False
    for corner in arguments.corners:
        try:
            (code, point), value = check(Path(arguments.sim) / "spec" / BENCH / corner / "run.log")
        except PumpMatchError as error:
            print(f"{corner}: pump match not checked: {error}")
            failed = True
            continue
        verdict = "over" if value > LIMIT_PCT else "within"
        print(f"{corner}: worst up/down mismatch {value:.3f}% at code {code}, {WINDOW[point]:.2f} V, "
              f"{verdict} the {LIMIT_PCT}% limit")
        failed |= value > LIMIT_PCT
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
