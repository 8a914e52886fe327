"""Finger order of the matched pairs, read back from the drawn GDS."""
import pathlib
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout import cap_bank as bank_drawing  # noqa: E402
from layout import cml_buffer as cml_drawing  # noqa: E402
from layout import doubler_core as doubler_drawing  # noqa: E402
from layout import vco_core as core_drawing  # noqa: E402
from layout.finger_order import (Finger, OrderError, centroid_offset, check_bank,  # noqa: E402
                                 check_pair, pair_rows, read_fingers)

GDS = ROOT / "build" / "gds"
BITS = ["bit0", "bit1", "bit2", "bit3"]
BANK_ORDER = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]

# matched pairs of each drawn cell, and the kinds of row each must appear in
PAIRS = {
    "vco_core": [("tank_n", "tank_p", {"nfet", "pfet"}), ("vgate_p", "vgate_n", {"nfet"})],
    "doubler_core": [("gp", "gn", {"nfet"})],
    "cml_buffer": [("gp", "gn", {"nfet"})],
}


def row(order, pitch=0.48, y=0.0):
    nets = {"A": "gp", "B": "gn", "D": "tail"}
    return [Finger("nfet", nets[unit], "tail", "mid", k * pitch, y, 1.0, 0.15) for k, unit in enumerate(order)]


def draw(tmp_path, name, function):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(function())
    path = tmp_path / f"{name}.gds"
    library.write_gds(path)
    print(f"drew a copy of {name} into {path}")
    return path


def aabb(original):
    def interleaved(units, *args):
        return original(units.replace("ABBA", "AABB"), *args)
    return interleaved


# orders of known answer
def test_common_centroid_row_has_no_offset():
    fingers = row("DABBAD")
    assert centroid_offset(fingers, "gp", "gn") == pytest.approx(0.0)
    assert check_pair(fingers, "gp", "gn") == ["ABBA"]


def test_split_row_offset_is_two_pitches():
    assert centroid_offset(row("AABB", pitch=1.0), "gp", "gn") == pytest.approx(2.0)
    assert centroid_offset(row("BBAA", pitch=1.0), "gp", "gn") == pytest.approx(2.0)
    with pytest.raises(OrderError, match="drawn AABB"):
        check_pair(row("DAABBD"), "gp", "gn")


def test_unequal_finger_counts_fail():
    with pytest.raises(OrderError, match="3 fingers of gp against 1"):
        check_pair(row("AABA"), "gp", "gn")


def test_rows_break_at_a_gap():
    fingers = row("DAABBD") + [Finger("nfet", "gp", "tail", "mid", 40.0 + k * 0.48, 0.0, 1.0, 0.15) for k in range(2)]
    assert [order for _, order in pair_rows(fingers, "gp", "gn")] == ["AABB", "AA"]


def test_bank_order_known_answer():
    fingers = [Finger("nfet", f"bit{bit}", "inner", "inner", 19.0 * k, 0.0, 16.0, 0.15)
               for k, bit in enumerate(BANK_ORDER)]
    fingers += [Finger("nfet", "bit3", "x", "vss", 5.0, 8.0, 1.0, 0.15)]
    assert check_bank(fingers, BITS) == BANK_ORDER
    shuffled = [Finger("nfet", f"bit{bit}", "inner", "inner", 19.0 * k, 0.0, 16.0, 0.15)
                for k, bit in enumerate(sorted(BANK_ORDER))]
    with pytest.raises(OrderError, match="centroid"):
        check_bank(shuffled, BITS)


# broken inputs
def test_missing_gds_fails(tmp_path):
    with pytest.raises(OrderError, match="no such GDS"):
        read_fingers(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage" * 7)
    with pytest.raises(OrderError):
        read_fingers(path)


def test_gds_without_transistors_fails(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("empty")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    path = tmp_path / "empty.gds"
    library.write_gds(path)
    with pytest.raises(OrderError, match="no transistor"):
        read_fingers(path)


# drawn cells
@pytest.mark.parametrize("cell", sorted(PAIRS))
def test_drawn_pairs_are_common_centroid(cell):
    fingers = read_fingers(GDS / f"{cell}.gds")
    for gate_a, gate_b, kinds in PAIRS[cell]:
        orders = check_pair(fingers, gate_a, gate_b)
        found = {fingers_row[0].kind for fingers_row, _ in pair_rows(fingers, gate_a, gate_b)}
        print(f"{cell}: {gate_a}/{gate_b} rows {orders}")
        assert found == kinds


def test_drawn_bank_order():
    order = check_bank(read_fingers(GDS / "cap_bank.gds"), BITS)
    print(f"cap_bank: bit order {order}")
    assert order == BANK_ORDER


@pytest.mark.parametrize("cell, module, pairs", [
    ("vco_core", core_drawing, PAIRS["vco_core"]),
    ("doubler_core", doubler_drawing, PAIRS["doubler_core"]),
    ("cml_buffer", cml_drawing, PAIRS["cml_buffer"]),
])
def test_copy_drawn_aabb_fails(tmp_path, monkeypatch, cell, module, pairs):
    monkeypatch.setattr(module, "interleaved", aabb(module.interleaved))
    fingers = read_fingers(draw(tmp_path, cell, getattr(module, cell)))
    for gate_a, gate_b, _ in pairs:
        with pytest.raises(OrderError, match="centroids"):
            check_pair(fingers, gate_a, gate_b)


def test_copy_of_bank_in_bit_order_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bank_drawing, "BANK_ORDER", sorted(BANK_ORDER))
    fingers = read_fingers(draw(tmp_path, "cap_bank", bank_drawing.cap_bank))
    with pytest.raises(OrderError, match="centroid"):
        check_bank(fingers, BITS)
