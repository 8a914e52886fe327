"""Layout drawing and finger merging."""
import pathlib
import subprocess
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


# draw the doubler core
CUT_SIZES = {"mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2}


def boxes(cell, layer):
    found = []
    for polygon in cell.get_polygons(layer=layout.LAYERS[layer][0], datatype=layout.LAYERS[layer][1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return found


def schematic_fingers(name):
    fingers = {}
    for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("x") and "fet" in line:
            sizes = dict(word.split("=") for word in words[6:])
            fingers[words[0]] = (int(sizes["nf"]), float(sizes["w"]) / int(sizes["nf"]))
    return fingers


def test_doubler_is_a_mirror_image_apart_from_its_crossings():
    cell = layout.doubler_core()
    (left, _), (right, _) = cell.bounding_box()
    print(f"doubler_core spans {left} to {right}")
    assert left == pytest.approx(-right)
    for layer in ("diff", "poly", "capm", "polyres", "met1", "met2", "met3"):
        shapes = set(boxes(cell, layer))
        missing = [box for box in shapes if (-box[2], box[1], -box[0], box[3]) not in shapes]
        assert not missing, f"{layer}: {missing[:3]}"
    crossings = boxes(cell, "met4")
    print(f"{len(crossings)} shapes on metal 4")
    assert any(box[0] < 0 < box[2] for box in crossings)


def test_doubler_labels_ports_and_probed_nets():
    cell = layout.doubler_core()
    labels = {label.text: label for label in cell.labels}
    assert {"inp", "inn", "dbl", "vbias", "tail", "vdd", "vss", "gp", "gn", "mid"} <= set(labels)
    assert labels["inp"].origin[0] == pytest.approx(-labels["inn"].origin[0])
    assert labels["inp"].origin[0] < 0
    assert labels["gp"].origin[0] == pytest.approx(-labels["gn"].origin[0])


def test_doubler_fingers_match_the_schematic():
    cell = layout.doubler_core()
    fingers = schematic_fingers("doubler_core")
    pair_count, pair_width = fingers["xpairp"]
    assert fingers["xpairn"] == (pair_count, pair_width)
    cascode_count, cascode_width = fingers["xcasc"]

    # count gates by their height over the diffusion
    reach = layout.POLY_ENDCAP + layout.PAD_BOTTOM
    heights = [round(box[3] - box[1], 3) for box in boxes(cell, "poly")]
    pair_gates = heights.count(round(pair_width + reach, 3))
    cascode_gates = heights.count(round(cascode_width + reach, 3))
    print(f"{pair_gates} pair gates, {cascode_gates} cascode gates")
    assert pair_gates == 2 * pair_count + 4
    assert cascode_gates == cascode_count


@pytest.mark.parametrize("name", ["vco_core", "doubler_core"])
def test_cuts_keep_their_size(name):
    cell = layout.CELLS[name]()
    for layer, size in CUT_SIZES.items():
        odd = [box for box in boxes(cell, layer)
               if abs(box[2] - box[0] - size) > 1e-3 or abs(box[3] - box[1] - size) > 1e-3]
        assert not odd, f"{name} {layer}: {odd[:3]}"


def test_interleaved_pair_has_a_common_centroid_once_reflected():
    columns, gates = layout.interleaved("ABBA", {"A": "mid", "B": "mid"}, {"A": "gp", "B": "gn"}, "tail")
    assert set(columns) == {"tail", "mid"}

    # reflect the left half and swap its sides
    swapped = {"gp": "gn", "gn": "gp", "tail": "tail"}
    whole = gates + [swapped[net] for net in reversed(gates)]
    centroids = {}
    for net in ("gp", "gn"):
        places = [index for index, gate in enumerate(whole) if gate == net]
        centroids[net] = sum(places) / len(places)
    print(f"gate order {whole}")
    assert centroids["gp"] == pytest.approx(centroids["gn"])
    assert whole.count("gp") == whole.count("gn") == 8


# plot a drawn cell
def test_plot_follows_the_cell_shape():
    import plot_layout
    tall = plot_layout.figure_size(60.0, 130.0)
    square = plot_layout.figure_size(37.0, 38.0)
    print(f"tall {tall}, square {square}")
    assert tall[0] == square[0] == 4.0
    assert tall[1] > 1.5 * square[1]
    assert plot_layout.figure_size(100.0, 1.0)[1] == 3.0


def test_plot_of_an_empty_cell_fails():
    import plot_layout
    with pytest.raises(ValueError):
        plot_layout.figure_size(0.0, 10.0)


def test_plot_writes_a_picture(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(layout.doubler_core())
    library.write_gds(tmp_path / "doubler_core.gds")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_layout.py"),
                             str(tmp_path / "doubler_core.gds"), str(tmp_path / "doubler_core.png")],
                            capture_output=True, text=True, timeout=120)
    sys.stderr.write(result.stderr)
    assert result.returncode == 0
    assert (tmp_path / "doubler_core.png").read_bytes()[:4] == b"\x89PNG"
    missing = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_layout.py"),
                              str(tmp_path / "absent.gds"), str(tmp_path / "absent.png")],
                             capture_output=True, text=True, timeout=120)
    assert missing.returncode != 0
