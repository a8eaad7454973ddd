import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
SOURCES = {
    "model": "model",
    "loop": "transistors",
    "spur": "transistors",
    "logic": "RTL in Icarus",
    "flow": "OpenROAD flow",
}
# transistor figures that the model bench makes at typical
FIGURES = {
    "jitter.jitter_ps": "estimate from .noise and impulse sensitivity through the model, jitter bench",
    "model.standby_mw": "transistors, in the model bench",
}


class DatasheetError(Exception):
    pass


def read_rows(limits):
    rows = tomllib.loads(Path(limits).read_text()).get("spec")
    if not rows:
        raise DatasheetError(f"{limits} holds no [[spec]] rows")
    return rows


def read_values(path):
    """{row: {group: [values]}}, a group being the corner or 'tt samples'."""
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        missing = {"row", "where", "value", "netlist"} - set(table.fieldnames or [])
        if missing:
            raise DatasheetError(f"{path} lacks the columns {sorted(missing)}")
        values, netlists = {}, {}
        for line in table:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: unreadable value {line['value']!r} of row {line['row']}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: value {value} of row {line['row']} is not finite")
            words = line["where"].split()
            if not words or words[0] not in CORNERS:
                raise DatasheetError(f"{path}: unknown place {line['where']!r} of row {line['row']}")
            group = f"{words[0]} samples" if "sample" in words else words[0]
            values.setdefault(line["row"], {}).setdefault(group, []).append(value)
            netlists.setdefault(line["row"], set()).add(line["netlist"])
    return values, netlists


def read_pending(path):
    pending = {}
    for line in Path(path).read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    return pending


def worst(row, numbers):
    """The value nearest to failing, and its margin to the limit (negative when missed)."""
    margins = []
    for value in numbers:
        distance = []
        if "max" in row:
            distance.append(row["max"] - value)
        if "min" in row:
            distance.append(value - row["min"])
        margins.append((min(distance), value))
    margin, value = min(margins)
    return value, margin


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"≤ {row['max']:g}{unit}"
    return f"≥ {row['min']:g}{unit}"


def figure_text(numbers):
    low, high = min(numbers), max(numbers)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def source_text(row, netlists):
    """signoff marks a figure 'schematic' while any cell is unlaid, and every bench here runs the drawn
    tank extracted (signoff/medra.toml), so the tank is named as extracted whenever a simulation made it."""
    bench = row["figure"].split(".")[0]
    source = FIGURES.get(row["figure"], SOURCES.get(bench, bench))
    if bench in ("model", "loop", "spur", "jitter"):
        if not netlists <= {"schematic", "configured"}:
            raise DatasheetError(f"row {row['name']}: unknown netlists {sorted(netlists)}")
        source = f"{source}, schematic blocks with the extracted tank"
    return source


def table(rows, values, netlists, pending, name="medra"):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - tt",
        "     - ss",
        "     - ff",
        "     - Mismatch at tt",
        "     - Worst margin",
        "     - Source",
    ]
    for row in rows:
        found = values.get(row["name"], {})
        cells = [figure_text(found[group]) if group in found else "" for group in (*CORNERS, "tt samples")]
        title = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if found:
            _, margin = worst(row, [value for numbers in found.values() for value in numbers])
            unit = f" {row['unit']}" if row.get("unit") else ""
            margin_text = f"{margin:+.3g}{unit}" + ("" if margin >= 0 else ", missed")
            source = source_text(row, netlists.get(row["name"], set()))
        else:
            reason = pending.get(f"{name}:spec:{row['name']}")
            if reason is None:
                raise DatasheetError(f"row {row['name']} has no figure and no pending entry")
            margin_text = "not measured"
            source = f"pending: {reason}"
        lines.append(f"   * - {title}")
        for cell in (limit_text(row), *cells, margin_text, source):
            lines.append(f"     - {cell}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's characteristics table from a sign-off run's values.")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--limits", default="signoff/medra.limits.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run", required=True, help="the run that made the values, for the file's first line")
    parser.add_argument("--out", default="doc/datasheet_rows.rst")
    arguments = parser.parse_args(argv)

    rows = read_rows(arguments.limits)
    values, netlists = read_values(arguments.values)
    body = table(rows, values, netlists, read_pending(arguments.pending))
    header = (f".. generated by python3 -m medra.datasheet from the values of {arguments.run}; "
              "edit the generator, not this file\n\n")
    Path(arguments.out).write_text(header + body)


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
