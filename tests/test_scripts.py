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


def test_main_table_reads_figures_and_lists_missing(tmp_path):
    import main_table

    log = tmp_path / "run.log"
    log.write_text("kick_time_ns = 10.4\nDoing analysis at TEMP = 27\nband_0_f2x_ghz = 5.08\n")
    post = tmp_path / "post.log"
    post.write_text("post_bands: code 0 passes\nband_1_f2x_ghz = 4.99\nbands_ok = 16\nidd_ma = x\n")
    figures = main_table.read_figures(log, post)
    assert figures == {"kick_time_ns": 10.4, "band_0_f2x_ghz": 5.08, "band_1_f2x_ghz": 4.99,
                       "bands_ok": 16.0}

    text, missing = main_table.table({"bands": figures, "current": {"idd_ma": 8.96}})
    assert "| 0 | 5.080 |" in text
    assert "| 1 | 4.990 |" in text
    assert "| supply current, code 7 (mA) | 8.96 |" in text
    assert "bands.band_2_f2x_ghz" in missing
    assert "swing.swing_v" in missing
    assert "current.idd_ma" not in missing


def test_main_table_missing_log_fails(tmp_path):
    import main_table

    with pytest.raises(SystemExit):
        main_table.read_figures(tmp_path / "run.log")
