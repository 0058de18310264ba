# ======================================================================
# test_sort_netlist.py    fixed element order of extracted netlists
# ======================================================================
import random
import shutil
import subprocess
from pathlib import Path

import pytest

from layout import sort_netlist

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASES = Path(__file__).parent / "cases"
DRAWN = ["pstage", "gdrv"]


def elements(text):
    """Multiset of elements without their names, nodes of a C or R in order."""
    groups = []
    inside = False
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line.startswith("+") and groups:
            groups[-1].append(line)
        elif inside and line.strip() and not line.startswith("+"):
            groups.append([line])
    keys = []
    for group in groups:
        fields = group[0].split()
        if fields[0][0] in "CcRr":
            fields[1:3] = sorted(fields[1:3])
        keys.append((fields[0][0], " ".join(fields[1:]), tuple(group[1:])))
    return sorted(keys)


# ----------------------------------------------------------------------
# Sorting
# ----------------------------------------------------------------------
def test_sorted_netlist_keeps_its_form_and_elements():
    text = (CASES / "merged_unsorted.spice").read_text()
    lines = sort_netlist.sort_subckt(text).splitlines()
    assert lines[0].startswith("* NGSPICE")
    assert lines[2:4] == [".subckt cell IN OUT VDD", "+ VSS"]
    assert [line for line in lines if line.strip()][-1] == ".ends"
    assert lines[4].startswith("X0 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5")
    assert lines[5] == "+ ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5 M=8"
    assert lines[6].startswith("X1 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5")
    assert [line.split()[0] for line in lines[7:12]] == ["C0", "C1", "C2", "C3", "C4"]
    assert elements(text) == elements("\n".join(lines))


def test_order_and_node_order_do_not_matter():
    text = (CASES / "merged_unsorted.spice").read_text()
    lines = text.splitlines()
    body = sort_netlist.element_groups(lines[4:-2])
    random.Random(7).shuffle(body)
    swapped = []
    for index, group in enumerate(body):
        fields = group[0].split()
        if fields[0][0] == "C":
            fields[0] = f"C{9 - index}"
            fields[1], fields[2] = fields[2], fields[1]
        swapped.append([" ".join(fields)] + group[1:])
    shuffled = "\n".join(lines[:4] + [line for group in swapped for line in group] + lines[-2:]) + "\n"
    assert shuffled != text
    assert sort_netlist.sort_subckt(shuffled) == sort_netlist.sort_subckt(text)


@pytest.mark.parametrize("text", [
    ".subckt cell A B\nC0 A B 1f\n",
    "C0 A B 1f\n.ends\n",
    ".subckt cell A B\nC0 A B 1f\n.ends\n.subckt other A\n.ends\n",
    ".subckt cell A B\nC0 A B 1f\n.include other.spice\n.ends\n",
])
def test_garbled_netlist_is_refused(text):
    with pytest.raises(sort_netlist.NetlistError):
        sort_netlist.sort_subckt(text)


def test_missing_netlist_fails(tmp_path):
    assert sort_netlist.main([str(tmp_path / "absent.spice")]) == 1


# ----------------------------------------------------------------------
# Two extractions of the built layout
# ----------------------------------------------------------------------
def extract(build):
    """Run make's merge step alone on copies of the built layout."""
    layout = build / "layout"
    spice = build / "spice"
    layout.mkdir(parents=True)
    spice.mkdir(parents=True)
    for cell in DRAWN:
        source = BUILD / "layout" / f"{cell}.gds"
        if not source.is_file():
            raise FileNotFoundError(f"{source} not built (run make)")
        shutil.copy(BUILD / "spice" / f"{cell}.spice", spice)
    for path in (BUILD / "layout").glob("*.mag"):
        shutil.copy(path, layout)
    for cell in DRAWN:
        shutil.copy(BUILD / "layout" / f"{cell}.gds", layout)

    targets = [str(layout / f"{cell}_merged.spice") for cell in DRAWN]
    subprocess.run(["make", "-C", str(ROOT), f"BUILD={build}"] + targets,
                   check=True, capture_output=True, text=True)
    return {cell: (layout / f"{cell}_merged.spice").read_bytes() for cell in DRAWN}


def test_two_extractions_are_identical(tmp_path):
    first = extract(tmp_path / "first")
    second = extract(tmp_path / "second")
    for cell in DRAWN:
        assert first[cell] == second[cell], f"{cell}_merged.spice differs between two extractions"
        assert first[cell] == (BUILD / "layout" / f"{cell}_merged.spice").read_bytes()
