# ======================================================================
# test_mismatch_table.py    amplifier mismatch page
# ======================================================================
import pytest

from measure import mismatch_table as mt
from measure.results_table import ResultsError


def entries(values):
    return [(f"tt sample {index + 1}", value, "schematic") for index, value in enumerate(values)]


def test_spread_known():
    count, mean, sigma, worst = mt.spread(entries([2.0, 2.5, 3.0, 3.5]))
    assert count == 4
    assert mean == pytest.approx(2.75)
    assert sigma == pytest.approx(0.6455, rel=1e-3)
    assert worst == 3.5


@pytest.mark.parametrize("values", [[-7.0, 3.0, 5.0], [5.0, 3.0, -7.0]])
def test_worst_keeps_the_sign_of_the_largest_magnitude(values):
    assert mt.spread(entries(values))[3] == -7.0


def test_nominal_run_is_not_a_sample():
    with pytest.raises(ResultsError):
        mt.spread([("tt", 2.5, "schematic"), ("tt sample 1", 2.6, "schematic")])


def test_page_from_a_values_file(tmp_path):
    values = tmp_path / "values.csv"
    lines = ["row,where,value,unit,netlist"]
    lines += [f"la_quiescent_mismatch,tt sample {i},{2 + 0.1 * i},mA,schematic" for i in range(1, 5)]
    lines += [f"la_offset_mismatch,tt sample {i},{(-1) ** i * i},mV,schematic" for i in range(1, 5)]
    values.write_text("\n".join(lines) + "\n")
    page = tmp_path / "page.rst"
    assert mt.main([str(values), str(page)]) == 0
    text = page.read_text()
    assert "| Idle current" in text and "2.250" in text and "4.000" in text
    assert "4 samples at tt" in text
    assert "| missed" not in text


def test_a_worst_beyond_the_limit_is_missed():
    grid, _ = mt.table({"la_quiescent_mismatch": entries([2.5, 3.4]), "la_offset_mismatch": entries([-11.0, 4.0])})
    assert grid.count("| missed") == 2


def test_missing_row_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nla_quiescent_mismatch,tt sample 1,2.5,mA,schematic\n")
    assert mt.main([str(values), str(tmp_path / "page.rst")]) == 1


def test_missing_file_fails(tmp_path):
    assert mt.main([str(tmp_path / "absent.csv"), str(tmp_path / "page.rst")]) == 1
