# ======================================================================
# results_table.py    README results table from a sign-off run
# ======================================================================
"""Write the results table of README.md from a sign-off run.

The figures come from the run's spec/values.csv and each row's status from
its report.json, so the table judges nothing itself.
"""

import argparse
import csv
import json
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


def load_statuses(path):
    """{row: (status, pending reason or None)} from a sign-off report.json."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no report from a run")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        return {item["name"]: (item["status"], item.get("pending")) for item in items}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ResultsError(f"{path}: not a report with a spec check ({error})") from None


def status(row, statuses):
    """The row's status as the sign-off report gives it."""
    if row["name"] not in statuses:
        return "stretch, gates nothing" if row.get("stretch") else "not run"
    verdict, pending = statuses[row["name"]]
    if verdict == "pass":
        return "met"
    if verdict == "fail":
        return "pending, missed" if pending else "missed"
    return verdict


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " ".join(parts) + (f" {unit}" if unit else "")


def table(rows, values, statuses):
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
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) +
                     f" | {'' if sample is None else f'{sample:.4g}'} | {status(row, statuses)} |")
    return "\n".join(lines)


def replace_block(text, block):
    if BEGIN not in text or END not in text:
        raise ResultsError("README has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + BEGIN + "\n" + block + "\n" + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="build/signoff/NAME of a signoff run")
    parser.add_argument("--run", required=True, help="words naming the run, printed under the table")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)
    try:
        rows = load_rows("signoff/ermtrack.limits.toml", "signoff/ermtrack.toml")
        folder = Path(args.run_folder)
        values = load_values(folder / "spec" / "values.csv")
        block = table(rows, values, load_statuses(folder / "report.json"))
        block += f"\n\nRun: {args.run}."
        readme = Path(args.readme)
        readme.write_text(replace_block(readme.read_text(), block))
    except ResultsError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
