import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "npn_extracted.spice"

spec = importlib.util.spec_from_file_location("npn_isothermal", ROOT / "scripts" / "npn_isothermal.py")
npn_isothermal = importlib.util.module_from_spec(spec)
spec.loader.exec_module(npn_isothermal)


def instance_lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_every_npn_gets_selft_0_and_nothing_else_changes():
    text, count = npn_isothermal.isothermal(CASE.read_text())
    lines = instance_lines(text)
    assert count == 3
    assert lines["X0"] == "X0 vbg va vss rppd l=47.43u w=1u b=0"
    assert lines["X1"] == "X1 va va vss vss npn13g2 nx=1 selft=0"
    assert lines["X2"] == "X2 vb vb vss vss NPN13G2 nx=1 selft=0"
    assert lines["X3"] == "X3 vss vss vss vss npn13g2 nx=1 selft=0"
    assert "Cw0 va vss 1.5e-15" in text
    assert text.count("selft=") == 3


def test_order_of_instances_does_not_matter():
    lines = CASE.read_text().splitlines()
    swapped = lines[:3] + [lines[4], lines[3]] + lines[5:]
    text, count = npn_isothermal.isothermal("\n".join(swapped))
    assert count == 3
    assert instance_lines(text)["X1"].endswith("selft=0")
    assert instance_lines(text)["X2"].endswith("selft=0")


def test_netlist_without_npn_fails():
    with pytest.raises(npn_isothermal.NetlistError):
        npn_isothermal.isothermal("* nothing\n.subckt core a b\nX0 a b b rppd l=1u w=1u\n.ends core\n")


def test_garbled_npn_line_fails():
    with pytest.raises(npn_isothermal.NetlistError):
        npn_isothermal.isothermal("X1 va vss npn13g2 nx=1\n")


def test_command_writes_the_netlist(tmp_path):
    output = tmp_path / "core.spice"
    assert npn_isothermal.main([str(CASE), str(output)]) == 0
    text = output.read_text()
    assert text.startswith("* made by scripts/npn_isothermal.py")
    assert text.count("selft=0") == 3


def test_missing_netlist_fails(tmp_path):
    assert npn_isothermal.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) != 0
    assert not (tmp_path / "out.spice").exists()
