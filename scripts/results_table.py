"""Results table for the README from a full run's values.

Reads the values.csv that `signoff run` writes for each configuration and
prints one Markdown row per row of the limits, with its limit and the value
at each corner. Rows whose bench holds the fine array are marked extracted,
because every such bench simulates the drawn array's extraction.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "fast_hot")

# Benches whose decks hold the fine array, and so its extraction
ARRAY_BENCHES = {"tuning", "finedac", "noise", "startup", "coarse", "pushing", "oppoint", "array_step"}


def rows_of(paths):
    """Return the [[spec]] rows of the configurations and the files they include, in order."""
    rows = []
    for path in paths:
        data = tomllib.loads(path.read_text())
        if "include" in data:
            rows += rows_of([ROOT / data["include"]])
        rows += data.get("spec", [])
    return rows


def read_values(path):
    """Return {row: {where: (value, unit)}} from one values.csv."""
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{path} has no column {', '.join(sorted(missing))}")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise ValueError(f"{path}: {record['row']} at {record['where']} is not a number") from None
            values.setdefault(record["row"], {}).setdefault(record["where"], []).append((value, record["unit"]))
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts)
    if row.get("stretch"):
        text += " (stretch)"
    return text


def cell(readings):
    """Return one corner's text: a value, or the range of several (samples, or two readings)."""
    if not readings:
        return ""
    numbers = sorted(value for value, _ in readings)
    unit = readings[0][1]
    low, high = f"{numbers[0]:.4g}", f"{numbers[-1]:.4g}"
    return f"{low} {unit}" if low == high else f"{low} to {high} {unit}"


def table(rows, values):
    lines = ["| Row | Limit | tt | slow_cold | fast_hot | Source |", "|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        found = values.get(name, {})
        corners = {corner: found.get(corner, []) for corner in CORNERS}
        samples = [reading for where, readings in found.items() if "sample" in where for reading in readings]
        if samples:
            corners["tt"] = samples
        bench = row["figure"].split(".")[0]
        source = "extracted array" if bench in ARRAY_BENCHES else ("RTL" if bench == "decoder" else "schematic")
        texts = [cell(corners[corner]) for corner in CORNERS]
        if not any(texts):
            texts[0] = "not measured"
            source = ""
        lines.append(f"| {row.get('about', name)} (`{name}`) | {limit_text(row)} | {' | '.join(texts)} | {source} |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "signoff")
    arguments = parser.parse_args(argv)
    print("results_table: reading the values of whittlestep and fine_array", file=sys.stderr)
    rows = rows_of([ROOT / "signoff" / "whittlestep.toml", ROOT / "signoff" / "fine_array.toml"])
    values = {}
    for name in ("whittlestep", "fine_array"):
        values.update(read_values(arguments.build / name / "spec" / "values.csv"))
    print(table(rows, values))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ValueError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)
