# ======================================================================
# test_plots.py    datasheet plots and their sweep figures
# ======================================================================
import shutil
from pathlib import Path

import matplotlib.image
import pytest

from measure import plot_ripple, plot_wake, plotting
from measure.plotting import PlotError
from measure.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
RUN = CASES / "plot_run"
ROOT = Path(__file__).parent.parent


def entries(pairs, corner="tt", netlist="extracted"):
    return [(f"{corner} vset={vset}", value, netlist) for vset, value in pairs]


# ----------------------------------------------------------------------
# Where a figure was taken
# ----------------------------------------------------------------------
@pytest.mark.parametrize("where, expected", [
    ("tt", ("tt", {}, None)),
    ("ff_hot vset=2.4", ("ff_hot", {"vset": 2.4}, None)),
    ("tt vset=0.8 cfstart=1.3", ("tt", {"vset": 0.8, "cfstart": 1.3}, None)),
    ("tt sample 3", ("tt", {}, 3)),
    ("tt vset=0.8 sample 12", ("tt", {"vset": 0.8}, 12)),
])
def test_where_known(where, expected):
    assert plotting.parse_where(where) == expected


@pytest.mark.parametrize("where", ["", "vset=0.8", "tt vset", "tt vset=high", "tt sample", "tt sample two", "tt =1"])
def test_where_garbled(where):
    with pytest.raises(PlotError):
        plotting.parse_where(where)


# ----------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------
@pytest.mark.parametrize("pairs", [[(0.8, 9.0), (2.4, 4.0)], [(2.4, 4.0), (0.8, 9.0)]])
def test_sweep_is_keyed_and_sorted_by_the_parameter(pairs):
    points = plotting.sweep(entries(pairs), "tt", "vset", [0.8, 2.4])
    assert list(points.items()) == [(0.8, 9.0), (2.4, 4.0)]


def test_sweep_leaves_out_other_corners_and_samples():
    mixed = entries([(0.8, 9.0)]) + entries([(0.8, 30.0)], corner="ff_hot") + \
        [("tt vset=0.8 sample 1", 50.0, "extracted")]
    assert plotting.sweep(mixed, "tt", "vset", [0.8]) == {0.8: 9.0}


def test_sweep_needs_every_wanted_value():
    with pytest.raises(PlotError, match="1.65"):
        plotting.sweep(entries([(0.8, 9.0), (2.4, 4.0)]), "tt", "vset", [0.8, 1.65, 2.4])


def test_sweep_rejects_a_value_run_twice():
    with pytest.raises(PlotError):
        plotting.sweep(entries([(0.8, 9.0), (0.8, 4.0)]), "tt", "vset", [0.8])


def test_sweep_rejects_a_figure_without_the_parameter():
    with pytest.raises(PlotError):
        plotting.sweep([("tt", 9.0, "extracted")], "tt", "vset", [])


# ----------------------------------------------------------------------
# Source and limits
# ----------------------------------------------------------------------
def test_source_of_a_run_folder():
    assert plotting.source(RUN, "ripple") == "extracted gdrv, pstage, other blocks schematic"


def test_source_fails_without_cells(tmp_path):
    with pytest.raises(PlotError):
        plotting.source(RUN, "track")
    cells = tmp_path / "spec" / "ripple" / "tt" / "cells.spice"
    cells.parent.mkdir(parents=True)
    cells.write_text("* gdrv\n.subckt gdrv A\n.ends\n")
    with pytest.raises(PlotError):
        plotting.source(tmp_path, "ripple")


def test_limits_from_the_specification(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert plotting.limit("ripple", "max") == 20
    assert plotting.limit("wakeup", "max") == 2
    with pytest.raises(PlotError):
        plotting.limit("ripple", "min")
    with pytest.raises(PlotError):
        plotting.limit("ripple", "max", path=CASES / "absent.toml")


# ----------------------------------------------------------------------
# Wake record
# ----------------------------------------------------------------------
def test_wake_record_starts_at_the_enable_edge():
    record = plot_wake.wake_record(RUN / "spec" / "wake" / "tt_vset_0.8" / "wake.dat")
    # EN rises between 0.200 and 0.201 us, and CF reaches VIN/2 at 0.8 us
    reached = record["time"][record["cf"] >= 1.65][0]
    assert reached == pytest.approx(0.5995e-6, abs=1e-9)
    assert record["half"][0] == pytest.approx(1.65)


def test_wake_record_without_an_edge(tmp_path):
    path = tmp_path / "wake.dat"
    path.write_text("time v(env) v(en_s) v(vout_b) v(xb.cfp_b) v(xb.cf_bottom) v(xb.vin)\n"
                    "0 0.8 1.8 0 0 0 3.3\n1e-6 0.8 1.8 0.8 1.65 0 3.3\n")
    with pytest.raises(WaveformError):
        plot_wake.wake_record(path)


# ----------------------------------------------------------------------
# Plot commands
# ----------------------------------------------------------------------
@pytest.mark.parametrize("module, vset", [(plot_ripple, "0.8,1.2,1.65,2.0,2.4"), (plot_wake, "0.8,2.4")])
def test_plot_is_small_and_of_the_datasheet_size(tmp_path, monkeypatch, module, vset):
    monkeypatch.chdir(ROOT)
    png = tmp_path / "plot.png"
    assert module.main([str(RUN), str(png), "--vset", vset, "--run", "test run"]) == 0
    assert png.stat().st_size <= plotting.MAX_BYTES
    height, width = matplotlib.image.imread(png).shape[:2]
    assert (width, height) == (700, 450)


@pytest.mark.parametrize("module, vset", [(plot_ripple, "0.8"), (plot_wake, "0.8")])
def test_plot_fails_on_a_missing_run(tmp_path, monkeypatch, module, vset):
    monkeypatch.chdir(ROOT)
    png = tmp_path / "plot.png"
    assert module.main([str(tmp_path / "absent"), str(png), "--vset", vset, "--run", "x"]) == 1
    assert not png.exists()


def test_ripple_plot_fails_on_a_missing_point(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert plot_ripple.main([str(RUN), str(tmp_path / "plot.png"), "--vset", "0.8,1.0", "--run", "x"]) == 1


def test_wake_plot_fails_on_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "spec" / "wake" / "tt_vset_2.4" / "wake.dat").unlink()
    assert plot_wake.main([str(run), str(tmp_path / "plot.png"), "--vset", "0.8,2.4", "--run", "x"]) == 1
