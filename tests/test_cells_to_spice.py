# ======================================================================
# test_cells_to_spice.py    gate-level netlist to transistor cells
# ======================================================================
import pathlib

import pytest

from syn import cells_to_spice

CASES = pathlib.Path(__file__).parent / "cases"


def convert(verilog):
    cells = cells_to_spice.parse_cells((CASES / "hd_cells.spice").read_text())
    netlist = cells_to_spice.parse_verilog(verilog, "etm_ctrl")
    return cells_to_spice.write_spice(*netlist, cells, "etm_ctrl")


def test_ports_aliases_and_supplies():
    text = convert((CASES / "ctrl_gates.v").read_text())
    assert ".subckt etm_ctrl_cells a y q VDD18 VSS" in text
    # The alias y = _0_ keeps the port's name on the net
    assert "x_1_ a VSS VSS VDD18 VDD18 y sky130_fd_sc_hd__inv_1" in text
    assert "xstate_1 y VSS VSS VDD18 VDD18 q sky130_fd_sc_hd__inv_1" in text
    assert "sky130_fd_sc_hd__buf_1" not in text


def test_scale_and_junctions():
    line = cells_to_spice.scale_device(
        "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u")
    assert "w=1 l=0.15" in line
    assert "ad=0.29 as=0.29 pd=2.58 ps=2.58" in line


def test_wire_load_grows_with_sinks():
    text = convert((CASES / "ctrl_gates.v").read_text())
    loads = dict(line.split()[1:4:2] for line in text.splitlines() if line.startswith("cw"))
    assert loads["y"] == "1.5f"
    assert loads["a"] == "1f"


def test_unknown_cell_fails():
    verilog = (CASES / "ctrl_gates.v").read_text().replace("inv_1 _1_", "nand9_1 _1_")
    with pytest.raises(cells_to_spice.NetlistError):
        convert(verilog)


def test_open_pin_fails():
    verilog = (CASES / "ctrl_gates.v").read_text().replace(".A(a)", ".A()")
    with pytest.raises(cells_to_spice.NetlistError):
        convert(verilog)


def test_missing_file_fails(tmp_path):
    assert cells_to_spice.main([str(tmp_path / "none.v"), str(CASES / "hd_cells.spice"),
                                str(tmp_path / "out.spice")]) == 1


def drivers(text, port):
    """Instances of the top subcircuit whose output pin (X or Y) is on port."""
    cells = cells_to_spice.parse_cells((CASES / "hd_cells.spice").read_text())
    top = text.split(".ends")[0].splitlines()
    found = []
    for line in top:
        fields = line.split()
        if not fields or not fields[0].startswith("x") or fields[-1] not in cells:
            continue
        order = cells[fields[-1]][0]
        for pin, node in zip(order, fields[1:-1]):
            if pin in ("X", "Y") and node == port:
                found.append((fields[-1], dict(zip(order, fields[1:-1]))))
    return found


def test_output_aliased_to_output_has_a_buffer():
    # Yosys writes "assign ready = laen;" when two outputs are equal in
    # every state: each port must still be driven by a cell of its own.
    text = convert((CASES / "ctrl_port_alias.v").read_text())
    assert ".subckt etm_ctrl_cells a laen ready VDD18 VSS" in text
    assert [cell for cell, _ in drivers(text, "laen")] == ["sky130_fd_sc_hd__inv_1"]
    ready = drivers(text, "ready")
    assert len(ready) == 1
    cell, pins = ready[0]
    assert cell == "sky130_fd_sc_hd__buf_1"
    assert pins["A"] == "laen"
    assert (pins["VPWR"], pins["VGND"]) == ("VDD18", "VSS")
    assert ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X" in text


def test_output_aliased_in_either_order():
    # The same pair written the other way round drives laen from ready.
    verilog = (CASES / "ctrl_port_alias.v").read_text()
    verilog = verilog.replace(".Y(laen)", ".Y(ready)").replace(
        "assign ready = laen", "assign laen = ready")
    text = convert(verilog)
    assert [cell for cell, _ in drivers(text, "ready")] == ["sky130_fd_sc_hd__inv_1"]
    (cell, pins), = drivers(text, "laen")
    assert cell == "sky130_fd_sc_hd__buf_1" and pins["A"] == "ready"


def test_output_aliased_to_input_has_a_buffer():
    verilog = (CASES / "ctrl_port_alias.v").read_text().replace(
        "assign ready = laen", "assign ready = a")
    text = convert(verilog)
    (cell, pins), = drivers(text, "ready")
    assert cell == "sky130_fd_sc_hd__buf_1" and pins["A"] == "a"


def test_two_inputs_aliased_fails():
    verilog = (CASES / "ctrl_port_alias.v").read_text().replace(
        "output ready;", "input ready;").replace("assign ready = laen", "assign ready = a")
    with pytest.raises(cells_to_spice.NetlistError):
        convert(verilog)
