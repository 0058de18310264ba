# ======================================================================
# test_results_table.py    results table of the README
# ======================================================================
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


def test_status_and_pending():
    assert rt.status(ROW_MAX, 19.9, False) == "met"
    assert rt.status(ROW_MAX, 20.1, True) == "pending, missed"
    assert rt.status(ROW_MIN, 49.0, False) == "missed"
    assert rt.status(ROW_MAX, None, True) == "pending, not measured"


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
