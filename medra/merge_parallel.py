import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
# per-unit junction geometry, averaged over the merged units so that their sum is kept
GEOMETRY = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def merge(text):
    """The netlist with each set of parallel MOS units of equal size written as one instance with m."""
    lines = text.splitlines()
    groups = OrderedDict()
    kept = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6 or words[5] not in MOS:
            kept.append((index, line))
            continue
        name, drain, gate, source, bulk, model = words[:6]
        parameters = OrderedDict()
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise MergeError(f"unreadable parameter {word!r} in: {line}")
            parameters[key.lower()] = value
        if "m" in parameters:
            raise MergeError(f"already multiplied: {line}")
        if drain > source:
            drain, source = source, drain
            for first, second in (("ad", "as"), ("pd", "ps")):
                parameters[first], parameters[second] = parameters.get(second, "0"), parameters.get(first, "0")
        size = tuple((key, value) for key, value in parameters.items() if key not in GEOMETRY)
        key = (model, drain, gate, source, bulk, size)
        if key not in groups:
            groups[key] = {"index": index, "name": name, "units": []}
        groups[key]["units"].append(parameters)

    merged = list(kept)
    for (model, drain, gate, source, bulk, size), group in groups.items():
        units = group["units"]
        words = [group["name"], drain, gate, source, bulk, model]
        for key in GEOMETRY:
            total = sum(number(unit.get(key, "0")) for unit in units)
            words.append(f"{key}={total / len(units):.6g}")
        words += [f"{key}={value}" for key, value in size]
        words.append(f"m={len(units)}")
        merged.append((group["index"], " ".join(words)))
    merged.sort()
    return "\n".join(line for _, line in merged) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel MOS units of an extracted netlist into m.")
    parser.add_argument("source")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    text = Path(arguments.source).read_text()
    if ".subckt" not in text.lower():
        raise MergeError(f"{arguments.source} holds no subcircuit")
    Path(arguments.output).write_text(merge(text))


if __name__ == "__main__":
    try:
        main()
    except (MergeError, OSError) as error:
        print(f"merge failed: {error}", file=sys.stderr)
        sys.exit(1)
