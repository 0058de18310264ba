# ======================================================================
# results_table.py    README results table from a sign-off run
# ======================================================================
"""Write the results table of README.md from a run's spec/values.csv."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]
BEGIN = "<!-- results: made by measure/results_table.py -->"
END = "<!-- end of results -->"


class ResultsError(Exception):
    """A run's values or the limits cannot be read."""


def load_rows(*paths):
    """Specification rows of the given TOML files, in file order."""
    rows = []
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ResultsError(f"{path}: {error}") from None
        rows.extend(data.get("spec", []))
    return rows


def load_values(path):
    """{row: [(where, value, netlist)]} from a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no values from a run")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ResultsError(f"{path}: not a values table")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise ResultsError(f"{path}: row {record['row']}: value {record['value']!r}") from None
            values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    return values


def worst(row, entries):
    """The worst value against the row's limit, or None."""
    if not entries:
        return None
    numbers = [value for _, value, _ in entries]
    return min(numbers) if "min" in row and "max" not in row else max(numbers)


def split(entries):
    """Entries by corner, with mismatch samples apart."""
    corners = {corner: [] for corner in CORNERS}
    samples = []
    for entry in entries:
        where = entry[0]
        if "sample" in where:
            samples.append(entry)
        else:
            corner = where.split()[0]
            corners.setdefault(corner, []).append(entry)
    return corners, samples


def status(row, value, pending):
    if value is None:
        return "pending, not measured" if pending else "not measured"
    ok = ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])
    if row.get("stretch"):
        return "stretch, met" if ok else "stretch, missed"
    if ok:
        return "met"
    return "pending, missed" if pending else "missed"


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " ".join(parts) + (f" {unit}" if unit else "")


def table(rows, values, pending_keys, name):
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Mismatch | Status |",
             "|-----|-------|----|---------|--------|----------|--------|"]
    for row in rows:
        entries = values.get(row["name"], [])
        corners, samples = split(entries)
        cells = []
        for corner in CORNERS:
            value = worst(row, corners.get(corner, []))
            cells.append("" if value is None else f"{value:.4g}")
        sample = worst(row, samples)
        every = worst(row, entries)
        pending = f"{name}:spec:{row['name']}" in pending_keys
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) +
                     f" | {'' if sample is None else f'{sample:.4g}'} | {status(row, every, pending)} |")
    return "\n".join(lines)


def pending_keys(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def replace_block(text, block):
    if BEGIN not in text or END not in text:
        raise ResultsError("README has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + BEGIN + "\n" + block + "\n" + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="words naming the run, printed under the table")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--name", default="ermtrack")
    args = parser.parse_args(argv)
    try:
        rows = load_rows("signoff/ermtrack.limits.toml", "signoff/ermtrack.toml")
        values = load_values(args.values)
        block = table(rows, values, pending_keys("signoff/pending"), args.name)
        block += f"\n\nRun: {args.run}."
        readme = Path(args.readme)
        readme.write_text(replace_block(readme.read_text(), block))
    except ResultsError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
