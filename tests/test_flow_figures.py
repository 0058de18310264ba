# ======================================================================
# test_flow_figures.py    figures of the controller flow
# ======================================================================
import shutil

import pytest

from measure import flow_figures as ff

CASES = "tests/cases/flow"


def corner(setup, hold, antenna=0, derate=5):
    return {"derate_pct": derate, "setup_slack_ns": setup, "hold_slack_ns": hold,
            "antenna_violations": antenna, "logic_cells": 190}


def test_corner_log_is_read():
    figures = ff.read_corner(f"{CASES}/slow.log")
    assert figures["setup_slack_ns"] == 6.21
    assert figures["hold_slack_ns"] == 0.9
    assert figures["derate_pct"] == 5


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_is_the_smallest_in_either_order(order):
    timed = {"slow": corner(6.21, 0.90), "fast": corner(12.5, 0.31, antenna=2)}
    worst = ff.combine({name: timed[name] for name in order}, 5)
    assert worst["setup_slack_ns"] == 6.21
    assert worst["hold_slack_ns"] == 0.31
    assert worst["antenna_violations"] == 2


def test_negative_slack_stays_negative():
    worst = ff.combine({"slow": corner(-0.4, 0.2), "fast": corner(3.0, -0.05)}, 5)
    assert worst["setup_slack_ns"] == -0.4
    assert worst["hold_slack_ns"] == -0.05


def test_corner_without_the_derate_fails():
    with pytest.raises(ff.FlowError):
        ff.combine({"slow": corner(6.21, 0.9), "fast": corner(12.5, 0.31, derate=0)}, 5)


def test_no_corner_fails():
    with pytest.raises(ff.FlowError):
        ff.combine({}, 5)


def test_route_and_klayout_counts():
    assert ff.route_violations(f"{CASES}/route.json") == 3
    assert ff.klayout_violations(f"{CASES}/drc.lyrdb") == 2
    assert ff.klayout_violations(f"{CASES}/drc_clean.lyrdb") == 0


def test_whole_run_prints_the_figures(capsys):
    status = ff.main(["--route-metrics", f"{CASES}/route.json", "--klayout-drc", f"{CASES}/drc.lyrdb",
                      "--timing", f"{CASES}/slow.log", f"{CASES}/fast.log", "--derate-pct", "5"])
    printed = capsys.readouterr().out.splitlines()
    assert status == 0
    assert "drc_violations = 5" in printed
    assert "antenna_violations = 2" in printed
    assert "setup_slack_ns = 6.2100" in printed
    assert "hold_slack_ns = 0.3100" in printed
    assert "derate_pct = 5" in printed


@pytest.mark.parametrize("timing, route, drc", [
    ("no_hold.log", "route.json", "drc.lyrdb"),
    ("garbled.log", "route.json", "drc.lyrdb"),
    ("underated.log", "route.json", "drc.lyrdb"),
    ("absent.log", "route.json", "drc.lyrdb"),
    ("fast.log", "route_missing.json", "drc.lyrdb"),
    ("fast.log", "garbled.log", "drc.lyrdb"),
    ("fast.log", "route.json", "drc_cut.lyrdb"),
    ("fast.log", "route.json", "route.json"),
])
def test_missing_or_garbled_input_fails(timing, route, drc, capsys):
    status = ff.main(["--route-metrics", f"{CASES}/{route}", "--klayout-drc", f"{CASES}/{drc}",
                      "--timing", f"{CASES}/slow.log", f"{CASES}/{timing}", "--derate-pct", "5"])
    assert status == 1
    assert "drc_violations" not in capsys.readouterr().out


def test_corner_printed_twice_fails(tmp_path):
    doubled = tmp_path / "slow.log"
    shutil.copy(f"{CASES}/slow.log", doubled)
    doubled.write_text(doubled.read_text() + "hold_slack_ns = 5.0\n")
    with pytest.raises(ff.FlowError):
        ff.read_corner(doubled)
