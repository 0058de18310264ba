# ======================================================================
# test_results_table.py    results table of the README
# ======================================================================
import json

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
