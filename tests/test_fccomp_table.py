# ======================================================================
# test_fccomp_table.py    balance comparator mismatch page
# ======================================================================
import shutil
from pathlib import Path

import pytest

from measure import fccomp_table as ft

CASE = Path(__file__).parent / "cases" / "fccomp_run"


def copy_case(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    return run


def sample_log(run, number):
    return run / "spec" / "fccomp_mismatch" / f"tt_sample_{number}" / "run.log"


def test_spread_known():
    mean, sigma, low, high = ft.spread([1.0, 2.0, 3.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(1.0)
    assert (low, high) == (1.0, 3.0)


@pytest.mark.parametrize("numbers", [[-1.6, 0.8, -0.4], [0.8, -0.4, -1.6]])
def test_lowest_and_highest_in_either_order(numbers):
    assert ft.spread(numbers)[2:] == (-1.6, 0.8)


def test_page_from_sample_runs(tmp_path):
    page = tmp_path / "page.rst"
    assert ft.main([str(CASE), str(page), "--samples", "3"]) == 0
    text = page.read_text()
    rows = {cells[0]: cells[1:] for line in text.splitlines() if line.startswith("| ")
            for cells in [[cell.strip() for cell in line.strip("|").split("|")]]}
    assert rows["B, CF rising"] == ["%", "2.000", "1.000", "1.000", "3.000", "0.8", "missed"]
    assert rows["BLO, CF falling"] == ["%", "-0.400", "1.200", "-1.600", "0.800", "0.8", "missed"]
    assert rows["B, CF falling"][1:3] == ["0.500", "0.250"]
    assert rows["B delay, rising"][-2:] == ["", ""]
    assert "3 fixed-seed mismatch samples" in text


def test_sigma_within_the_limit_is_met():
    runs = [{name: 0.0 for name, *_ in ft.FIGURES} for _ in range(3)]
    for run, value in zip(runs, [-0.5, 0.0, 0.5]):
        run["b_rise_pct"] = value
    assert ft.table(runs).count("| missed") == 0


def test_too_few_samples_fail(tmp_path):
    assert ft.main([str(CASE), str(tmp_path / "page.rst")]) == 1


def test_missing_figure_fails(tmp_path):
    run = copy_case(tmp_path)
    log = sample_log(run, 2)
    log.write_text(log.read_text().replace("bhi_delay_ns = ", "bhi_delay = "))
    assert ft.main([str(run), str(tmp_path / "page.rst"), "--samples", "3"]) == 1


@pytest.mark.parametrize("word", ["", "nan", "1.2.3"])
def test_garbled_figure_fails(tmp_path, word):
    run = copy_case(tmp_path)
    log = sample_log(run, 3)
    lines = [f"b_fall_pct = {word}" if line.startswith("b_fall_pct = ") else line for line in log.read_text().splitlines()]
    log.write_text("\n".join(lines) + "\n")
    assert ft.main([str(run), str(tmp_path / "page.rst"), "--samples", "3"]) == 1


def test_missing_folder_fails(tmp_path):
    assert ft.main([str(tmp_path / "absent"), str(tmp_path / "page.rst"), "--samples", "2"]) == 1
