# ======================================================================
# test_crossed.py    crossed-corner page
# ======================================================================
import pytest

from measure import crossed

OUTPUT = """== la_loop ss_hot
la_loop ss_hot: phase_margin_deg=52.1
row la_phase_margin, met on the schematic: 52.1 deg (at least 45) at ss_hot
== bias_start ff_cold_low
bias_start ff_cold_low: ngspice: doAnalyses: TRAN:  Timestep too small
"""


def test_runs_are_kept_in_order_with_failures():
    runs = crossed.parse(OUTPUT)
    assert [(bench, corner) for bench, corner, _ in runs] == [("la_loop", "ss_hot"), ("bias_start", "ff_cold_low")]
    assert "Timestep too small" in runs[1][2][0]
    text = crossed.page(runs)
    assert "ss_hot" in text and "Timestep too small" in text


@pytest.mark.parametrize("text", ["", "la_loop ss_hot: x=1\n", "== la_loop\nx\n", "== la_loop ss_hot\n"])
def test_garbled_or_empty_output_fails(text):
    with pytest.raises(crossed.CrossedError):
        crossed.parse(text)


def test_missing_output_fails(tmp_path):
    assert crossed.main([str(tmp_path / "absent.txt"), str(tmp_path / "page.rst")]) == 1


def test_cells_page_has_its_own_header(tmp_path):
    runs_file = tmp_path / "runs.txt"
    runs_file.write_text("== sleep_cells tt\nsleep_cells tt: ipd_ua=0.4\n")
    page_file = tmp_path / "page.rst"
    assert crossed.main(["--kind", "cells", str(runs_file), str(page_file)]) == 0
    text = page_file.read_text()
    assert "controller cells" in text and "crossed corners" not in text
    assert "ipd_ua=0.4" in text
