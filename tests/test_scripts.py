"""Corner header, stress lists and sizing-table helpers."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import corner  # noqa: E402
import stress_list  # noqa: E402
import tables  # noqa: E402


def test_corner_header_follows_the_corner():
    text = corner.header("ss_cold")
    assert "parameters_fet_ss.spice" in text
    assert "res_high__cap_high.spice" in text
    assert ".param vdd=1.62" in text
    assert ".temp -20" in text
    assert "parameters_fet_tt.spice" not in text


def test_corner_header_typical_uses_nominal_passives():
    text = corner.header("tt")
    assert "parameters_res_nom.spice" in text
    assert "res_typical__cap_typical.spice" in text
    assert ".param vdd=1.8" in text


def test_unknown_corner_fails():
    with pytest.raises(SystemExit):
        corner.header("nocorner")


def test_junction_areas_of_two_fingers():
    # W 10 um as two fingers of 5 um: one drain strip, two source strips
    text = tables.junctions(10.0, 2)
    assert text == "ad=1.45 as=2.9 pd=10.58 ps=21.16"


def test_stress_lists_match_the_cells():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "stress_list.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_flatten_maps_ports_and_inner_nets(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(
        ".subckt inner a b vss\n"
        "xm a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        ".ends\n"
        ".subckt outer in out vss\n"
        "x1 in mid vss inner\n"
        "x2 mid out vss inner\n"
        ".ends\n")
    found = []
    stress_list.flatten(stress_list.read_subcircuits([cells]), "outer", "xdut",
                        ["p", "q", "0"], found)
    assert found == [("xdut.x1.xm", "p", "xdut.mid", "0", "0"),
                     ("xdut.x2.xm", "xdut.mid", "q", "0", "0")]


def test_flatten_refuses_a_wrong_port_count(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt inner a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(SystemExit):
        stress_list.flatten(stress_list.read_subcircuits([cells]), "inner", "x", ["a"], [])
