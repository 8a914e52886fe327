"""Layout drawing and finger merging."""
import pathlib
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import layout  # noqa: E402
import merge_fingers  # noqa: E402


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            values = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:5], {key: float(value) for key, value in values.items()})
    return found


# merge parallel fingers
def test_fingers_with_swapped_ends_merge_and_sum():
    text, fingers, count = merge_fingers.merge((CASES / "extracted_fingers.spice").read_text())
    print(f"merged {fingers} fingers into {count} transistors")
    assert (fingers, count) == (4, 3)
    merged = devices(text)
    nets, sizes = merged["X0"]
    assert nets == ["a", "b", "vss", "vss"]
    assert sizes["w"] == pytest.approx(10.0)
    assert sizes["nf"] == 2
    assert sizes["ad"] == pytest.approx(1.4)
    assert sizes["as"] == pytest.approx(1.6)
    assert sizes["pd"] == pytest.approx(10.4)
    assert sizes["ps"] == pytest.approx(10.6)


def test_other_gate_or_length_stays_apart():
    text, _, _ = merge_fingers.merge((CASES / "extracted_fingers.spice").read_text())
    merged = devices(text)
    assert merged["X2"][0] == ["b", "a", "vss", "vss"]
    assert merged["X2"][1]["w"] == pytest.approx(5.0)
    assert merged["X3"][1]["l"] == pytest.approx(0.5)
    assert merged["X3"][1]["w"] == pytest.approx(4.0)


def test_capacitors_and_other_devices_are_kept():
    text, _, _ = merge_fingers.merge((CASES / "extracted_fingers.spice").read_text())
    assert "Cw0 a b 1.5e-14" in text
    assert "Cw1 a vss 2e-15" in text
    assert "X4 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in text
    assert text.rstrip().endswith(".ends two_pairs")


def test_finger_without_width_fails():
    broken = "* broken\n.subckt broken a b vss\nX0 a b vss vss sky130_fd_pr__nfet_01v8 l=0.15\n.ends broken\n"
    with pytest.raises(ValueError):
        merge_fingers.merge(broken)


def test_garbled_size_fails():
    broken = "* broken\n.subckt broken a b vss\nX0 a b vss vss sky130_fd_pr__nfet_01v8 w=five l=0.15\n.ends broken\n"
    with pytest.raises(ValueError):
        merge_fingers.merge(broken)


def test_text_without_subcircuit_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge("X0 a b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n")


# draw a small row
def test_row_puts_fingers_where_asked():
    drawing = layout.Drawing("row")
    columns, gates = layout.interleaved("ABBA", {"A": "d1", "B": "d2"}, {"A": "g1", "B": "g2"}, "s")
    assert columns == ["s", "s", "d1", "s", "d2", "s", "d2", "s", "d1", "s", "s"]
    assert gates == ["s", "g1", "g1", "g2", "g2", "g2", "g2", "g1", "g1", "s"]
    row = layout.mos_row(drawing, 0.0, 0.0, "nfet", 5.0, 0.15, columns, gates,
                         {"s": (0.05, 1.45), "d1": (1.8, 3.2), "d2": (3.55, 4.95)},
                         {"g1": (0.8, 1.3), "g2": (1.6, 2.1)})
    print(f"row from {row['left']} to {row['right']}")
    assert row["right"] == pytest.approx(11 * 0.33 + 10 * 0.15)
    assert row["tracks"]["d1"] == pytest.approx([0.0, 1.8, row["right"], 3.2])
    assert row["tracks"]["g2/gate"] == pytest.approx([0.0, 6.6, row["right"], 7.1])
    gates_drawn = [polygon for polygon in drawing.cell.polygons
                   if (polygon.layer, polygon.datatype) == layout.LAYERS["poly"]
                   and polygon.bounding_box()[0][1] < 0]
    assert len(gates_drawn) == 10


def test_gate_net_without_track_inside_a_row_fails():
    drawing = layout.Drawing("row")
    with pytest.raises(ValueError):
        layout.mos_row(drawing, 0.0, 0.0, "nfet", 5.0, 0.15, ["s", "d", "s", "d"], ["g", "x", "g"],
                       {"s": (0.05, 2.0), "d": (2.5, 4.9)}, {"g": (0.8, 1.3)})


def test_core_is_a_mirror_image_apart_from_its_crossings():
    cell = layout.vco_core()
    (left, _), (right, _) = cell.bounding_box()
    print(f"vco_core spans {left} to {right}")
    assert left == pytest.approx(-right)
    shapes = {}
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        shapes.setdefault((polygon.layer, polygon.datatype), set()).add(
            (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    for key in (layout.LAYERS["diff"], layout.LAYERS["poly"], layout.LAYERS["capm"], layout.LAYERS["met2"]):
        missing = [box for box in shapes[key] if (-box[2], box[1], -box[0], box[3]) not in shapes[key]]
        assert not missing, f"{key}: {missing[:3]}"
    labels = {label.text for label in cell.labels}
    assert {"tank_p", "tank_n", "vtune", "tail_gate", "vbias", "vdd", "vss", "tail", "vgate_p", "vgate_n"} <= labels
