# ======================================================================
# results_table.py    README results table from a sign-off run
# ======================================================================
"""Write the results table of README.md, or the datasheet's characteristics page, from a sign-off run.

The figures come from the run's spec/values.csv and each row's status from
its report.json, so the table judges nothing itself.
"""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]
LIMITS = "signoff/ermtrack.limits.toml"
CONFIG = "signoff/ermtrack.toml"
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
    """The worst value against the row's limit, or None.

    For a row with both bounds it is the value nearest to, or furthest
    beyond, either of them.
    """
    if not entries:
        return None
    numbers = [value for _, value, _ in entries]
    if "min" in row and "max" in row:
        return min(numbers, key=lambda value: min(value - row["min"], row["max"] - value))
    return min(numbers) if "min" in row else max(numbers)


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


# ----------------------------------------------------------------------
# Characteristics page of the datasheet
# ----------------------------------------------------------------------
PAGE_HEAD = """\
.. ======================================================================
.. characteristics.rst    electrical characteristics from a sign-off run
.. ======================================================================
.. Generated by measure/results_table.py from {run}; do not edit.

The following table gives every row of the specification with its limit,
its worst figure at each corner, the worst of the fixed-seed mismatch
samples at tt where the row has samples, the sign-off's status and the
netlist that the figures come from. A row swept over a parameter gives
its worst figure over the sweep. A dash marks a corner that the row does
not hold, and "not run" a figure that the run did not give. The source
names the blocks simulated from their extracted layouts, every other
block being simulated from its schematic.

"""

PAGE_OWN = """
The rows that the project adds to the specification follow in the same form.

"""

PAGE_FOOT = """
Figures from {run}.
"""

HEADS = ["Row", "Parameter", "Limit", "tt", "ss_cold", "ff_hot", "Mismatch", "Status", "Source"]
DASH = "\u2013"


def load_cells(path):
    """(extracted, schematic) names of the cells in one run's cells.spice."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no cells of a run")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise ResultsError(f"{path}: not the cells of a bench run")
    cells, extracted = set(), set()
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            cells.add(words[1])
        match = re.match(r"\* (\S+), extracted by ", line)
        if match:
            extracted.add(match.group(1))
    if not cells:
        raise ResultsError(f"{path}: no cells")
    if not extracted <= cells:
        raise ResultsError(f"{path}: {', '.join(sorted(extracted - cells))} extracted but not defined")
    return extracted, cells - extracted


def bench_cells(folder, bench):
    """(extracted, schematic) over every run of a bench, or None when no run left its cells."""
    paths = sorted((Path(folder) / "spec" / bench).glob("*/cells.spice"))
    if not paths:
        return None
    extracted, schematic = set(), set()
    for path in paths:
        more_extracted, more_schematic = load_cells(path)
        extracted |= more_extracted
        schematic |= more_schematic
    if extracted & schematic:
        raise ResultsError(f"bench {bench}: {', '.join(sorted(extracted & schematic))} "
                           "extracted in one run and schematic in another")
    return extracted, schematic


def source_text(extracted, schematic):
    """Where a bench's figures come from, as the datasheet names it."""
    if extracted and schematic:
        return f"extracted {', '.join(sorted(extracted))}, other blocks schematic"
    return "extracted" if extracted else "schematic"


def row_source(row, entries, folder, given):
    """The source of a row's figures: its bench's cells, or as given for a bench without cells."""
    if not entries:
        return DASH
    bench = row["figure"].split(".")[0]
    if bench in given:
        return given[bench]
    cells = bench_cells(folder, bench)
    if cells is None:
        raise ResultsError(f"bench {bench} left no cells.spice; give its source with --source {bench}=TEXT")
    return source_text(*cells)


def figure_cells(row, entries):
    """The tt, ss_cold, ff_hot and mismatch cells of one row."""
    corners, samples = split(entries)
    held = row.get("corners", CORNERS)
    cells = []
    for corner in CORNERS:
        if "samples" in row or corner not in held:
            cells.append(DASH)
            continue
        value = worst(row, corners.get(corner, []))
        cells.append("not run" if value is None else f"{value:.4g}")
    if "samples" in row:
        value = worst(row, samples)
        cells.append("not run" if value is None else f"{value:.4g}")
    else:
        cells.append(DASH)
    return cells


def list_table(title, rows, values, statuses, sources):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    body = [HEADS]
    for row in rows:
        entries = values.get(row["name"], [])
        body.append([f"``{row['name']}``", row.get("about", ""), limit_text(row),
                     *figure_cells(row, entries), status(row, statuses), sources.get(row["name"], DASH)])
    for cells in body:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(lines) + "\n"


def page(specification, own, values, statuses, sources, run):
    """The characteristics page: the specification's rows, then the project's own.

    sources gives each row's source by name; a row without one gets a dash.
    """
    text = PAGE_HEAD.format(run=run)
    text += list_table("Specification", specification, values, statuses, sources)
    if own:
        text += PAGE_OWN + list_table("Rows of the project", own, values, statuses, sources)
    return text + PAGE_FOOT.format(run=run)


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
    parser.add_argument("--rst", help="write the datasheet's characteristics page here, not the README")
    parser.add_argument("--source", action="append", default=[], metavar="BENCH=TEXT",
                        help="source of a bench that leaves no cells.spice (a command bench)")
    args = parser.parse_args(argv)
    try:
        specification, own = load_rows(LIMITS), load_rows(CONFIG)
        folder = Path(args.run_folder)
        values = load_values(folder / "spec" / "values.csv")
        statuses = load_statuses(folder / "report.json")
        if args.rst:
            given = {}
            for text in args.source:
                bench, equals, words = text.partition("=")
                if not equals or not bench or not words:
                    raise ResultsError(f"--source {text!r} is not BENCH=TEXT")
                given[bench] = words
            sources = {row["name"]: row_source(row, values.get(row["name"], []), folder, given)
                       for row in specification + own}
            text = page(specification, own, values, statuses, sources, args.run)
            Path(args.rst).write_text(text, encoding="utf-8")
            return 0
        block = table(specification + own, values, statuses)
        block += f"\n\nRun: {args.run}."
        readme = Path(args.readme)
        readme.write_text(replace_block(readme.read_text(), block))
    except (OSError, ResultsError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
