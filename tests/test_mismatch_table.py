# ======================================================================
# test_mismatch_table.py    amplifier mismatch page
# ======================================================================
import pytest

from measure import mismatch_table as mt
from measure.results_table import ResultsError


def entries(values):
    return [(f"tt sample {index + 1}", value, "schematic") for index, value in enumerate(values)]


def three_sigma(low, high, count=30):
    return [(f"tt, 3sigma of {count} samples", low, "schematic"), (f"tt, 3sigma of {count} samples", high, "schematic")]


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
    lines += ['la_offset_mismatch,"tt, 3sigma of 4 samples",-8.5,mV,schematic', 'la_offset_mismatch,"tt, 3sigma of 4 samples",9.5,mV,schematic']
    values.write_text("\n".join(lines) + "\n")
    page = tmp_path / "page.rst"
    assert mt.main([str(values), str(page)]) == 0
    text = page.read_text()
    assert "| Idle current" in text and "2.250" in text and "9.500" in text
    assert "4 samples at tt" in text
    assert "| missed" not in text


def test_a_worst_beyond_the_limit_is_missed():
    grid, _ = mt.table({"la_quiescent_mismatch": entries([2.5, 3.4]), "la_offset_mismatch": three_sigma(-11.0, 4.0)})
    assert grid.count("| missed") == 2


def test_three_sigma_bounds_known():
    count, mean, sigma = mt.bounds(three_sigma(-14.0, 16.0))
    assert count == 30
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(5.0)


@pytest.mark.parametrize("pair", [(-14.0, 16.0), (16.0, -14.0)])
def test_three_sigma_bounds_in_either_order(pair):
    assert mt.bounds(three_sigma(*pair))[1:] == pytest.approx((1.0, 5.0))


def test_offset_is_judged_on_three_sigma():
    grid, _ = mt.table({"la_quiescent_mismatch": entries([2.5, 2.6]), "la_offset_mismatch": three_sigma(-14.0, 16.0)})
    assert grid.count("| missed") == 1
    assert "16.000" in grid


@pytest.mark.parametrize("values", [[8.0, 9.0], [-9.0, -8.0]])
def test_three_sigma_is_about_the_mean_of_either_sign(values):
    count, mean, sigma, worst = mt.spread(entries(values))
    assert mt.judged(mean, sigma, worst, "3sigma") == pytest.approx(8.5 + 3 * 0.7071, rel=1e-3)


def test_small_spread_is_met():
    grid, _ = mt.table({"la_quiescent_mismatch": entries([2.5, 2.6]), "la_offset_mismatch": three_sigma(-3.0, 3.0)})
    assert "| missed" not in grid


def test_one_bound_alone_fails():
    with pytest.raises(ResultsError):
        mt.bounds(three_sigma(-14.0, 16.0)[:1])


def test_unknown_statistic_fails():
    with pytest.raises(ResultsError):
        mt.judged(0.0, 1.0, 2.0, "median")


def test_missing_row_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nla_quiescent_mismatch,tt sample 1,2.5,mA,schematic\n")
    assert mt.main([str(values), str(tmp_path / "page.rst")]) == 1


def test_missing_file_fails(tmp_path):
    assert mt.main([str(tmp_path / "absent.csv"), str(tmp_path / "page.rst")]) == 1
