"""Layout drawing and finger merging."""
import pathlib
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))

import merge_fingers  # noqa: E402
from layout import cap_bank, doubler_core, draw, vco_core  # noqa: E402
from layout.__main__ import CELLS  # noqa: E402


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
    drawing = draw.Drawing("row")
    columns, gates = draw.interleaved("ABBA", {"A": "d1", "B": "d2"}, {"A": "g1", "B": "g2"}, "s")
    assert columns == ["s", "s", "d1", "s", "d2", "s", "d2", "s", "d1", "s", "s"]
    assert gates == ["s", "g1", "g1", "g2", "g2", "g2", "g2", "g1", "g1", "s"]
    row = draw.mos_row(drawing, 0.0, 0.0, "nfet", 5.0, 0.15, columns, gates,
                         {"s": (0.05, 1.45), "d1": (1.8, 3.2), "d2": (3.55, 4.95)},
                         {"g1": (0.8, 1.3), "g2": (1.6, 2.1)})
    print(f"row from {row['left']} to {row['right']}")
    assert row["right"] == pytest.approx(11 * 0.33 + 10 * 0.15)
    assert row["tracks"]["d1"] == pytest.approx([0.0, 1.8, row["right"], 3.2])
    assert row["tracks"]["g2/gate"] == pytest.approx([0.0, 6.6, row["right"], 7.1])
    gates_drawn = [polygon for polygon in drawing.cell.polygons
                   if (polygon.layer, polygon.datatype) == draw.LAYERS["poly"]
                   and polygon.bounding_box()[0][1] < 0]
    assert len(gates_drawn) == 10


def test_gate_net_without_track_inside_a_row_fails():
    drawing = draw.Drawing("row")
    with pytest.raises(ValueError):
        draw.mos_row(drawing, 0.0, 0.0, "nfet", 5.0, 0.15, ["s", "d", "s", "d"], ["g", "x", "g"],
                       {"s": (0.05, 2.0), "d": (2.5, 4.9)}, {"g": (0.8, 1.3)})


def test_core_is_a_mirror_image_apart_from_its_crossings():
    cell = vco_core.vco_core()
    (left, _), (right, _) = cell.bounding_box()
    print(f"vco_core spans {left} to {right}")
    assert left == pytest.approx(-right)
    shapes = {}
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        shapes.setdefault((polygon.layer, polygon.datatype), set()).add(
            (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    for key in (draw.LAYERS["diff"], draw.LAYERS["poly"], draw.LAYERS["capm"], draw.LAYERS["met2"]):
        missing = [box for box in shapes[key] if (-box[2], box[1], -box[0], box[3]) not in shapes[key]]
        assert not missing, f"{key}: {missing[:3]}"
    labels = {label.text for label in cell.labels}
    assert {"tank_p", "tank_n", "vtune", "tail_gate", "vbias", "vdd", "vss", "tail", "vgate_p", "vgate_n"} <= labels


# draw the doubler core
CUT_SIZES = {"mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2}


def boxes(cell, layer):
    found = []
    for polygon in cell.get_polygons(layer=draw.LAYERS[layer][0], datatype=draw.LAYERS[layer][1]):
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
    cell = doubler_core.doubler_core()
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
    cell = doubler_core.doubler_core()
    labels = {label.text: label for label in cell.labels}
    assert {"inp", "inn", "dbl", "vbias", "tail", "vdd", "vss", "gp", "gn", "mid"} <= set(labels)
    assert labels["inp"].origin[0] == pytest.approx(-labels["inn"].origin[0])
    assert labels["inp"].origin[0] < 0
    assert labels["gp"].origin[0] == pytest.approx(-labels["gn"].origin[0])


def test_doubler_fingers_match_the_schematic():
    cell = doubler_core.doubler_core()
    fingers = schematic_fingers("doubler_core")
    pair_count, pair_width = fingers["xpairp"]
    assert fingers["xpairn"] == (pair_count, pair_width)
    cascode_count, cascode_width = fingers["xcasc"]

    # count gates by their height over the diffusion
    reach = draw.POLY_ENDCAP + draw.PAD_BOTTOM
    heights = [round(box[3] - box[1], 3) for box in boxes(cell, "poly")]
    pair_gates = heights.count(round(pair_width + reach, 3))
    cascode_gates = heights.count(round(cascode_width + reach, 3))
    print(f"{pair_gates} pair gates, {cascode_gates} cascode gates")
    assert pair_gates == 2 * pair_count + 4
    assert cascode_gates == cascode_count


@pytest.mark.parametrize("name", ["vco_core", "doubler_core", "cap_bank"])
def test_cuts_keep_their_size(name):
    cell = CELLS[name]()
    for layer, size in CUT_SIZES.items():
        odd = [box for box in boxes(cell, layer)
               if abs(box[2] - box[0] - size) > 1e-3 or abs(box[3] - box[1] - size) > 1e-3]
        assert not odd, f"{name} {layer}: {odd[:3]}"


def test_interleaved_pair_has_a_common_centroid_once_reflected():
    columns, gates = draw.interleaved("ABBA", {"A": "mid", "B": "mid"}, {"A": "gp", "B": "gn"}, "tail")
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


# draw the cap bank
@pytest.fixture(scope="module")
def bank():
    return cap_bank.cap_bank()


def schematic_cells():
    cells = []
    for line in (ROOT / "cells" / "cap_bank.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("xcell") and words[-1] == "cap_bank_cell":
            cells.append((words[0], int(words[3].removeprefix("bit"))))
    return cells


def test_bank_row_order_puts_every_centroid_on_the_centre():
    order = [bit for _, bit in schematic_cells()]
    print(f"row order {order}")
    assert order == cap_bank.BANK_ORDER == [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]
    centre = (len(order) - 1) / 2
    for bit in range(4):
        places = [index for index, cell in enumerate(order) if cell == bit]
        assert len(places) == 2 ** bit
        assert sum(places) / len(places) == pytest.approx(centre)


def test_bank_cells_sit_in_schematic_order(bank):
    # each cell's inner node label lies over its own slot, a dummy slot at each end
    labels = {label.text: label.origin for label in bank.labels}
    for slot, (name, _) in enumerate(schematic_cells(), start=1):
        x, y = labels[f"{name}_inner_p"]
        assert slot * cap_bank.BANK_PITCH < x < (slot + 1) * cap_bank.BANK_PITCH
        assert labels[f"{name}_inner_n"] == pytest.approx((x, -y))
        assert y > 0


def test_bank_mims_count_and_dummies(bank):
    mims = boxes(bank, "capm")
    print(f"{len(mims)} MIMs")
    assert len(mims) == 2 * (len(cap_bank.BANK_ORDER) + 2)
    xs = sorted({box[0] for box in mims})
    assert xs[0] == pytest.approx(cap_bank.MIM_X)
    assert xs[-1] == pytest.approx(cap_bank.MIM_X + cap_bank.BANK_PITCH * (len(cap_bank.BANK_ORDER) + 1))


def test_bank_tank_buses_are_mirror_images(bank):
    metal = set(boxes(bank, "met4"))
    buses = [box for box in metal if box[2] - box[0] > 100]
    print(f"buses {buses}")
    assert len(buses) == 2
    upper = max(buses, key=lambda box: box[1])
    assert (upper[0], -upper[3], upper[2], -upper[1]) in buses
    missing = [box for box in metal if (box[0], -box[3], box[2], -box[1]) not in metal]
    assert not missing, missing[:3]
    labels = {label.text: label.origin for label in bank.labels}
    assert labels["tank_p"][1] > 0
    assert labels["tank_p"] == pytest.approx((labels["tank_n"][0], -labels["tank_n"][1]))


def test_bank_cells_are_mirror_images_about_the_row_axis(bank):
    for layer in ("capm", "met3", "diff"):
        shapes = set(boxes(bank, layer))
        cells = [box for box in shapes if box[0] >= 0]
        missing = [box for box in cells if (box[0], -box[3], box[2], -box[1]) not in shapes]
        print(f"{layer}: {len(cells)} shapes in the row")
        assert not missing, f"{layer}: {missing[:3]}"


def test_bank_labels_ports_and_probed_nets(bank):
    labels = {label.text for label in bank.labels}
    ports = {"tank_p", "tank_n", "band0", "band1", "band2", "band3", "en", "vdd", "vss"}
    inner = {f"{net}{bit}" for net in ("bit", "supply", "bandb", "norm") for bit in range(4)} | {"enb"}
    assert ports | inner <= labels
    probed = (ROOT / "benches" / "stress.spice").read_text().split()
    for word in probed:
        if word.startswith("v(xdut.xbank."):
            assert word[len("v(xdut.xbank."):-1] in labels, word


def test_bank_bars_sum_to_the_schematic_lengths():
    drawing = draw.Drawing("field")
    cap_bank.bar_field(drawing, [22.0] * 4 + [18.0] * 4, "supply0", 3, cap_bank.MID_LINE)
    bodies = sorted(round(box[3] - box[1], 3) for box in boxes(drawing.cell, "polyres"))
    print(f"bar bodies {bodies}")
    assert bodies == [18.0] * 4 + [22.0] * 4
    assert sum(bodies[4:]) == pytest.approx(88.0)
    assert sum(bodies[:4]) == pytest.approx(72.0)


# plot a drawn cell
def test_plot_follows_the_cell_shape():
    import plot_layout
    tall = plot_layout.figure_size(60.0, 130.0)
    square = plot_layout.figure_size(37.0, 38.0)
    print(f"tall {tall}, square {square}")
    assert tall[0] == square[0] == 4.0
    assert tall[1] > 1.5 * square[1]
    assert plot_layout.figure_size(100.0, 1.0)[1] == 3.0

    # a long cell gets a wider picture
    long = plot_layout.figure_size(350.0, 75.0)
    assert long[0] > 2 * square[0]


def test_plot_of_an_empty_cell_fails():
    import plot_layout
    with pytest.raises(ValueError):
        plot_layout.figure_size(0.0, 10.0)


def test_plot_writes_a_picture(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(doubler_core.doubler_core())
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


# join resistor bars and drop the tiniest capacitors
def resistors(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "res_" in line:
            found[words[0]] = (words[1:3], float(words[-1].split("=")[1]))
    return found


def test_bars_in_series_join_up_to_a_device():
    text, joined = merge_fingers.join_bars((CASES / "extracted_bars.spice").read_text())
    print(text)
    assert joined == 2
    bars = resistors(text)

    # top to mid is one bar of 62 um; mid carries a transistor, so it stays
    assert bars["X0"] == (["top", "mid"], pytest.approx(62.0))
    assert bars["X3"] == (["mid", "bottom"], pytest.approx(20.0))
    assert "X1" not in bars and "X2" not in bars

    # another kind of resistor is not joined, even across the same ends
    assert bars["X5"] == (["top", "bottom"], pytest.approx(3.0))

    # the middle nodes' capacitors hang on the far end
    assert "Cw0 mid vss 2e-15" in text
    assert "Cw1 mid gate 3e-16" in text
    assert "Cw2 mid mid 4e-16" in text


def test_small_and_shorted_capacitors_are_dropped():
    text, _ = merge_fingers.join_bars((CASES / "extracted_bars.spice").read_text())
    kept, share = merge_fingers.drop_small(text)
    assert "Cw0 mid vss 2e-15" in kept
    assert "Cw1 mid gate 3e-16" in kept
    assert "Cw2" not in kept
    assert "Cw3" not in kept
    assert share == pytest.approx(2.3 / 2.75, rel=1e-6)


def test_bar_without_length_fails():
    broken = ("* broken\n.subckt broken a b vss\nX0 a n1 vss sky130_fd_pr__res_high_po_0p35 l=2\n"
              "X1 n1 b vss sky130_fd_pr__res_high_po_0p35 w=2\n.ends broken\n")
    with pytest.raises(ValueError):
        merge_fingers.join_bars(broken)


# add tank wiring resistance to a merged netlist
def test_wiring_moves_terminals_and_adds_resistors():
    text = (CASES / "extracted_fingers.spice").read_text()
    moves = [("a", "cap_mim", None, "a_plate"), ("a", "fet", "b", "a_rows")]
    resistors = [("wire_a_plate", "a", "a_plate", 0.15), ("wire_a_rows", "a", "a_rows", 0.8)]
    wired, added = merge_fingers.rewire(text, moves, resistors, ["wiring from the drawn geometry"])
    print(wired)
    assert added == 2
    lines = wired.splitlines()
    assert lines[1] == "* wiring from the drawn geometry"
    assert "X4 a_plate b sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in lines
    assert "X0 a_rows b vss vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.9 ps=5.4 w=5 l=0.15" in lines
    assert "X2 b a_rows vss vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.9 ps=5.4 w=5 l=0.15" in lines

    # the port and the coupling capacitors stay on the net itself
    assert lines[2] == ".subckt two_pairs a b vss"
    assert "Cw0 a b 1.5e-14" in lines
    assert lines[-3:] == ["Rwire_a_plate a a_plate 0.15", "Rwire_a_rows a a_rows 0.8", ".ends two_pairs"]


def test_wiring_with_nothing_to_move_fails():
    text = (CASES / "extracted_fingers.spice").read_text()
    with pytest.raises(ValueError):
        merge_fingers.rewire(text, [("vss", "cap_mim", None, "vss_plate")], [], [])
    with pytest.raises(ValueError):
        merge_fingers.rewire(text, [("a", "cap_mim", None, "b")], [], [])


def test_wiring_with_garbled_resistance_or_no_end_fails():
    text = (CASES / "extracted_fingers.spice").read_text()
    for ohms in (-0.2, 0.0, float("nan"), "0.3"):
        with pytest.raises(ValueError):
            merge_fingers.rewire(text, [], [("wire", "a", "b", ohms)], [])
    with pytest.raises(ValueError):
        merge_fingers.rewire(text.replace(".ends two_pairs", ""), [], [("wire", "a", "b", 0.1)], [])


def test_merge_with_garbled_wiring_file_fails(tmp_path):
    wiring = tmp_path / "wiring.json"
    wiring.write_text('{"moves": [["a", "cap_mim", null, "a_plate"]], "resistors": [["w", "a"')
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                             str(CASES / "extracted_fingers.spice"), str(tmp_path / "merged.spice"),
                             "--wiring", str(wiring)], capture_output=True, text=True, timeout=120)
    print(result.stderr)
    assert result.returncode != 0
    assert not (tmp_path / "merged.spice").exists()
