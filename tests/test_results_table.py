# ======================================================================
# test_results_table.py    results table of the README
# ======================================================================
import json
from pathlib import Path

import pytest

from measure import results_table as rt

ROW_MAX = {"name": "ripple", "max": 20, "unit": "mV"}
ROW_MIN = {"name": "efficiency", "min": 50, "unit": "%"}


@pytest.mark.parametrize("values", [[3.0, 9.0], [9.0, 3.0]])
def test_worst_of_a_max_row_is_the_largest(values):
    entries = [("tt vset=0.8", values[0], "schematic"), ("tt vset=2.4", values[1], "schematic")]
    assert rt.worst(ROW_MAX, entries) == 9.0


@pytest.mark.parametrize("values", [[55.0, 70.0], [70.0, 55.0]])
def test_worst_of_a_min_row_is_the_smallest(values):
    entries = [("tt", values[0], "schematic"), ("ff_hot", values[1], "schematic")]
    assert rt.worst(ROW_MIN, entries) == 55.0


REPORT = {"checks": {"spec": {"items": [
    {"name": "ripple", "status": "pass", "text": "8.5 mV (at most 20) at tt"},
    {"name": "efficiency", "status": "fail", "text": "49 % (at least 50) at tt"},
    {"name": "wakeup", "status": "fail", "text": "3.0 us (at most 2) at ss_cold", "pending": "precharge ends early"},
]}}}


def test_status_is_taken_from_the_report(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(REPORT))
    statuses = rt.load_statuses(path)
    assert rt.status(ROW_MAX, statuses) == "met"
    assert rt.status(ROW_MIN, statuses) == "missed"
    assert rt.status({"name": "wakeup", "max": 2}, statuses) == "pending, missed"
    assert rt.status({"name": "absent", "max": 1}, statuses) == "not run"
    assert rt.status({"name": "absent", "max": 1, "stretch": True}, statuses) == "stretch, gates nothing"


def test_status_does_not_judge_the_figure():
    # a passing figure that the report failed stays failed
    statuses = {"ripple": ("fail", None)}
    assert rt.status(ROW_MAX, statuses) == "missed"


def test_report_missing_or_garbled(tmp_path):
    with pytest.raises(rt.ResultsError):
        rt.load_statuses(tmp_path / "absent.json")
    path = tmp_path / "report.json"
    path.write_text("{not json")
    with pytest.raises(rt.ResultsError):
        rt.load_statuses(path)
    path.write_text(json.dumps({"checks": {"lock": {"items": []}}}))
    with pytest.raises(rt.ResultsError):
        rt.load_statuses(path)


def test_samples_kept_apart():
    corners, samples = rt.split([("tt", 1.0, "s"), ("tt sample 2", 5.0, "s"), ("ss_cold", 2.0, "s")])
    assert [v for _, v, _ in corners["tt"]] == [1.0]
    assert [v for _, v, _ in samples] == [5.0]


def test_values_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nripple,tt vset=0.8,8.5,mV,schematic\n")
    assert rt.load_values(path) == {"ripple": [("tt vset=0.8", 8.5, "schematic")]}


def test_values_missing_or_garbled(tmp_path):
    with pytest.raises(rt.ResultsError):
        rt.load_values(tmp_path / "absent.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nripple,tt,eight,mV,schematic\n")
    with pytest.raises(rt.ResultsError):
        rt.load_values(path)


def test_readme_needs_markers():
    with pytest.raises(rt.ResultsError):
        rt.replace_block("no markers here", "table")
    text = f"a\n{rt.BEGIN}\nold\n{rt.END}\nb"
    assert rt.replace_block(text, "new") == f"a\n{rt.BEGIN}\nnew\n{rt.END}\nb"


@pytest.mark.parametrize("values", [[6.3, -8.1], [-8.1, 6.3]])
def test_worst_of_a_two_sided_row_is_nearest_a_bound(values):
    row = {"name": "la_offset_mismatch", "min": -10, "max": 10, "unit": "mV"}
    entries = [("tt sample 1", values[0], "schematic"), ("tt sample 2", values[1], "schematic")]
    assert rt.worst(row, entries) == -8.1


# ----------------------------------------------------------------------
# Characteristics page
# ----------------------------------------------------------------------
RUN = Path(__file__).parent / "cases" / "signoff_run"
ROOT = Path(__file__).parent.parent


def page_rows(text):
    """{row name: cells} of the list tables in a page."""
    rows, cells = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            cells = [line[7:]]
            rows[cells[0].strip("`")] = cells
        elif line.startswith("     - ") and cells is not None:
            cells.append(line[7:])
    return rows


def test_figure_cells_by_corner_and_samples():
    row = {"name": "tracking", "max": 40}
    entries = [("tt", 16.6, "extracted"), ("ss_cold", 29.3, "extracted")]
    assert rt.figure_cells(row, entries) == ["16.6", "29.3", "not run", rt.DASH]
    tt_only = {"name": "efficiency", "min": 50, "corners": ["tt"]}
    assert rt.figure_cells(tt_only, [("tt", 66.3, "extracted")]) == ["66.3", rt.DASH, rt.DASH, rt.DASH]
    sampled = {"name": "tracking_mismatch", "max": 40, "samples": 4}
    assert rt.figure_cells(sampled, [("tt sample 1", 18.2, "extracted"), ("tt sample 2", 19.6, "extracted")]) == \
        [rt.DASH, rt.DASH, rt.DASH, "19.6"]


CELLS = """* The cells of bench {bench}
* gdrv, extracted by Magic
.subckt gdrv IN EN VIN VSS GHP GHN GL
.ends gdrv
* la
.subckt la VIN VSS VENV VFB VOUT EN ENB IB GP GN
.ends la
"""


def write_cells(folder, bench, run, text):
    path = folder / "spec" / bench / run / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.format(bench=bench))
    return path


def test_cells_split_into_extracted_and_schematic(tmp_path):
    path = write_cells(tmp_path, "wake", "tt", CELLS)
    assert rt.load_cells(path) == ({"gdrv"}, {"la"})


@pytest.mark.parametrize("text", ["", "* gdrv\n.subckt gdrv A\n.ends\n", "* The cells of bench {bench}\n* la\n",
                                  "* The cells of bench {bench}\n* pstage, extracted by Magic\n.subckt la A\n"])
def test_cells_garbled(tmp_path, text):
    with pytest.raises(rt.ResultsError):
        rt.load_cells(write_cells(tmp_path, "wake", "tt", text))


def test_cells_missing(tmp_path):
    with pytest.raises(rt.ResultsError):
        rt.load_cells(tmp_path / "cells.spice")
    assert rt.bench_cells(tmp_path, "wake") is None


def test_cells_must_agree_across_runs(tmp_path):
    write_cells(tmp_path, "wake", "tt_vset_0.8", CELLS)
    write_cells(tmp_path, "wake", "tt_vset_2.4", CELLS.replace("* gdrv, extracted by Magic", "* gdrv"))
    with pytest.raises(rt.ResultsError):
        rt.bench_cells(tmp_path, "wake")


def test_source_text():
    assert rt.source_text({"pstage", "gdrv"}, {"la"}) == "extracted gdrv, pstage, other blocks schematic"
    assert rt.source_text(set(), {"la"}) == "schematic"
    assert rt.source_text({"pstage"}, set()) == "extracted"


def test_row_source(tmp_path):
    row = {"name": "wakeup", "figure": "wake.settle_us", "max": 2}
    entries = [("tt vset=0.8", 1.0, "schematic")]
    assert rt.row_source(row, [], tmp_path, {}) == rt.DASH
    assert rt.row_source(row, entries, tmp_path, {"wake": "model"}) == "model"
    with pytest.raises(rt.ResultsError, match="--source wake="):
        rt.row_source(row, entries, tmp_path, {})
    write_cells(tmp_path, "wake", "tt_vset_0.8", CELLS)
    assert rt.row_source(row, entries, tmp_path, {}) == "extracted gdrv, other blocks schematic"


def test_page_from_a_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "characteristics.rst"
    assert rt.main([str(RUN), "--run", "the fixture run", "--rst", str(out)]) == 0
    text = out.read_text()
    assert "Generated by measure/results_table.py from the fixture run; do not edit." in text
    rows = page_rows(text)
    names = [row["name"] for row in rt.load_rows(rt.LIMITS, rt.CONFIG)]
    assert set(names) <= set(rows)
    # Row, Parameter, Limit, tt, ss_cold, ff_hot, Mismatch, Status, Source
    whole = "extracted gdrv, pstage, other blocks schematic"
    assert rows["ripple"][2:] == ["<= 20 mV", "15.4", "not run", "28.2", rt.DASH, "pending, missed", whole]
    assert rows["la_offset_mismatch"][6:] == ["-8.1", "met", "schematic"]
    assert rows["wakeup_charged"][8] == whole
    assert rows["efficiency"][3:7] == ["66.3", rt.DASH, rt.DASH, rt.DASH]
    assert rows["power_down"][3:] == ["not run", "not run", "not run", rt.DASH, "not run", rt.DASH]
    assert text.index("``wakeup_charged``") > text.index("Rows of the project")


def test_page_leaves_the_readme_alone(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    readme = tmp_path / "README.md"
    readme.write_text("no markers")
    assert rt.main([str(RUN), "--run", "x", "--rst", str(tmp_path / "page.rst"), "--readme", str(readme)]) == 0
    assert readme.read_text() == "no markers"


def test_page_fails_on_a_bad_source_argument(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert rt.main([str(RUN), "--run", "x", "--rst", str(tmp_path / "page.rst"), "--source", "model"]) == 1


def test_page_fails_without_a_report(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text((RUN / "spec" / "values.csv").read_text())
    out = tmp_path / "page.rst"
    assert rt.main([str(run), "--run", "x", "--rst", str(out)]) == 1
    assert not out.exists()
