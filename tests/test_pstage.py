# ======================================================================
# test_pstage.py    no p-type body on the switch node
# ======================================================================
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "spice" / "pstage.spice"
CASES = Path(__file__).parent / "cases"


def subckt_devices(path, name):
    """(instance, nodes, model) of every X device in one .subckt, continuation lines joined."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} not built (run make)")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    devices, inside, ports = [], False, None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1] == name:
            inside, ports = True, fields[2:]
            continue
        if inside and fields[0].lower().startswith(".ends"):
            break
        if inside and fields[0][0] in "xX":
            model = next(f for f in fields[1:] if f.startswith("sky130_fd_pr__"))
            nodes = fields[1:fields.index(model)]
            devices.append((fields[0], nodes, model))
    if ports is None:
        raise ValueError(f"{path}: no .subckt {name}")
    return ports, devices


def pmos_bodies_on(path, name, net):
    ports, devices = subckt_devices(path, name)
    if net not in ports:
        raise ValueError(f"{name} has no port {net}")
    return [inst for inst, nodes, model in devices if "pfet" in model and nodes[3] == net]


def test_no_pmos_body_on_lx():
    assert pmos_bodies_on(NETLIST, "pstage", "LX") == []


def test_stage_has_pmos_switches():
    _, devices = subckt_devices(NETLIST, "pstage")
    assert any("pfet" in model for _, _, model in devices)


def test_checker_finds_a_body_on_lx():
    assert pmos_bodies_on(CASES / "pstage_lx_body.spice", "pstage", "LX") == ["XQ2P"]


def test_checker_needs_the_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        pmos_bodies_on(tmp_path / "pstage.spice", "pstage", "LX")
