"""Current density and wiring resistance of the drawn cells."""
import pathlib
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout import density, vco_core, wiring  # noqa: E402
from layout.draw import LAYERS  # noqa: E402

CELLS = ["vco_core", "doubler_core", "cap_bank", "cml_buffer", "doubler_bias", "clock_buffer"]
TANK_CELLS = ["vco_core", "doubler_core", "cap_bank", "cml_buffer"]


def drawn(name):
    return ROOT / "build" / "gds" / f"{name}.gds"


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def copy_of(name):
    return density.load(drawn(name))


def rectangle(cell, layer, x0, y0, x1, y1):
    number, kind = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))


def replace_layer(cell, layer, polygons):
    number, kind = LAYERS[layer]
    cell.remove(*[polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, kind)])
    for polygon in polygons:
        polygon.layer, polygon.datatype = number, kind
        cell.add(polygon)


# measure a wire and a via array with known answers
def test_stacked_wire_and_cut_array_read_back(tmp_path):
    cell = gdstk.Cell("known")
    rectangle(cell, "met4", 0.0, 0.0, 10.0, 2.0)
    rectangle(cell, "met5", 0.0, 0.0, 10.0, 1.6)
    for i in range(4):
        for j in range(3):
            rectangle(cell, "via2", 0.4 * i, 5.0 + 0.4 * j, 0.4 * i + 0.2, 5.2 + 0.4 * j)
    loaded = density.load(write(cell, tmp_path / "known.gds"))

    stack = {"name": "stack", "layers": ["met4", "met5"], "box": (0.0, 0.0, 10.0, 2.0), "current": 30.0,
             "kind": "rms"}
    found = density.measure(loaded, stack)
    print(f"stack: {found}")
    assert found["capacity"] == pytest.approx(2.0 * 14.9 + 1.6 * 22.34, rel=1e-3)
    assert found["resistance"] == pytest.approx(10.0 / (2.0 / 0.047 + 1.6 / 0.029), rel=1e-3)
    assert not found["missing"]

    # the same wire read across its other side, and as an average current
    upright = dict(stack, box=(0.0, 0.0, 2.0, 10.0), layers=["met4"])
    rotated = gdstk.Cell("rotated")
    rectangle(rotated, "met4", 0.0, 0.0, 2.0, 10.0)
    found = density.measure(density.load(write(rotated, tmp_path / "rotated.gds")), dict(upright, kind="average"))
    assert found["capacity"] == pytest.approx(2.0 * 6.8 / 3, rel=1e-3)

    # twelve via2 cuts
    array = {"name": "array", "layers": ["via2"], "box": (0.0, 5.0, 1.6, 6.2), "current": 1.0, "kind": "average",
             "cuts": True}
    found = density.measure(loaded, array)
    assert found["drawn"] == 12
    assert found["capacity"] == pytest.approx(12 * 0.48 / 3)
    assert found["resistance"] == pytest.approx(3.41 / 12)


def test_short_wide_strap_reads_along_its_named_direction(tmp_path):
    cell = gdstk.Cell("strap")
    rectangle(cell, "met4", 0.0, 0.0, 6.0, 1.5)
    loaded = density.load(write(cell, tmp_path / "strap.gds"))
    strap = {"name": "strap", "layers": ["met4"], "box": (0.0, 0.0, 6.0, 1.5), "current": 2.0, "kind": "rms"}

    # across its short side by default, along y when named
    found = density.measure(loaded, strap)
    assert found["resistance"] == pytest.approx(6.0 / 1.5 * 0.047, rel=1e-3)
    found = density.measure(loaded, dict(strap, along="y"))
    print(f"strap along y: {found}")
    assert found["resistance"] == pytest.approx(1.5 / 6.0 * 0.047, rel=1e-3)
    assert found["capacity"] == pytest.approx(6.0 * 14.9, rel=1e-3)


def test_wire_without_metal_under_it_fails(tmp_path):
    cell = gdstk.Cell("empty")
    rectangle(cell, "met4", 0.0, 0.0, 10.0, 2.0)
    loaded = density.load(write(cell, tmp_path / "empty.gds"))
    astray = {"name": "astray", "layers": ["met4"], "box": (0.0, 20.0, 10.0, 22.0), "current": 1.0, "kind": "rms"}
    found = density.measure(loaded, astray)
    assert found["missing"] == ["met4"]
    assert found["capacity"] == 0.0
    cuts = {"name": "no cuts", "layers": ["via3"], "box": (0.0, 0.0, 10.0, 2.0), "current": 1.0, "kind": "rms",
            "cuts": True}
    assert density.measure(loaded, cuts)["missing"] == ["via3"]


def test_missing_or_unknown_input_fails(tmp_path):
    with pytest.raises(density.DensityError):
        density.check("vco_core", tmp_path / "absent.gds")
    with pytest.raises(density.DensityError):
        density.declared("nokit_cell")
    with pytest.raises(density.DensityError):
        density.path_resistance([], [("no such wire", 1.0)])
    with pytest.raises(density.DensityError):
        density.measure(gdstk.Cell("odd"), {"name": "odd", "layers": ["met4"], "box": (0, 0, 1, 1),
                                            "current": 1.0, "kind": "peak"})


# the drawn cells against their declared currents
@pytest.mark.parametrize("name", CELLS)
def test_declared_wires_meet_their_limits(name):
    rows = density.check(name, drawn(name))
    print(f"{name}: {len(rows)} declared wires and via arrays")
    for row in sorted(rows, key=lambda row: row["margin"])[:5]:
        print(f"  {row['name']}: {row['current']:.2f} mA {row['kind']}, limit {row['capacity']:.2f} mA")
    assert all(not row["missing"] for row in rows), [row["name"] for row in rows if row["missing"]]
    over = [row["name"] for row in rows if row["margin"] < 0]
    assert not over, over


@pytest.mark.parametrize("name", CELLS)
def test_every_cut_array_has_more_than_one_cut(name):
    rows = density.check(name, drawn(name))
    arrays = [row for row in rows if row.get("cuts")]
    print(f"{name}: {len(arrays)} via arrays, fewest cuts {min(row['drawn'] for row in arrays)}")
    assert arrays
    assert all(row["drawn"] > 1 for row in arrays)


@pytest.mark.parametrize("name", CELLS)
def test_narrowed_wire_fails(name, tmp_path):
    rows = [row for row in density.check(name, drawn(name)) if not row.get("cuts")]
    weakest = min(rows, key=lambda row: row["margin"])

    # keep a strip of the weakest wire narrow enough to halve its capacity
    keep = 0.5 / (1.0 + weakest["margin"])
    x0, y0, x1, y1 = weakest["box"]
    if density.along_x(weakest["box"]):
        notch = gdstk.rectangle((x0 + 0.4 * (x1 - x0), y0 + keep * (y1 - y0)), (x0 + 0.6 * (x1 - x0), y1 + 1.0))
    else:
        notch = gdstk.rectangle((x0 + keep * (x1 - x0), y0 + 0.4 * (y1 - y0)), (x1 + 1.0, y0 + 0.6 * (y1 - y0)))
    cell = copy_of(name)
    for layer in weakest["layers"] + weakest.get("partial", []):
        number, kind = LAYERS[layer]
        replace_layer(cell, layer, gdstk.boolean(cell.get_polygons(layer=number, datatype=kind), notch, "not"))
    narrowed = write(cell, tmp_path / f"{name}.gds")

    found = {row["name"]: row for row in density.check(name, narrowed)}[weakest["name"]]
    print(f"{name}: {weakest['name']} narrowed, limit {weakest['capacity']:.2f} -> {found['capacity']:.2f} mA")
    assert found["margin"] < 0


@pytest.mark.parametrize("name", CELLS)
def test_array_cut_to_one_cut_fails(name, tmp_path):
    rows = [row for row in density.check(name, drawn(name)) if row.get("cuts")]
    array = min(rows, key=lambda row: row["margin"])

    # drop every cut of the array but one
    cell = copy_of(name)
    layer = array["layers"][0]
    number, kind = LAYERS[layer]
    x0, y0, x1, y1 = array["box"]
    kept, inside = [], 0
    for polygon in cell.get_polygons(layer=number, datatype=kind):
        (px0, py0), (px1, py1) = polygon.bounding_box()
        within = px0 >= x0 - 1e-4 and py0 >= y0 - 1e-4 and px1 <= x1 + 1e-4 and py1 <= y1 + 1e-4
        inside += within
        if not within or inside == 1:
            kept.append(polygon)
    replace_layer(cell, layer, kept)
    single = write(cell, tmp_path / f"{name}.gds")

    found = {row["name"]: row for row in density.check(name, single)}[array["name"]]
    print(f"{name}: {array['name']} cut from {array['drawn']} to {found['drawn']} cuts")
    assert found["drawn"] == 1
    assert found["margin"] < 0


# wiring resistance for the merged netlists
def test_bank_ladder_adds_up_to_the_bus():
    rows = density.check("cap_bank", drawn("cap_bank"))
    found = wiring.bank(rows)
    moves, resistors, _ = found
    by_name = {name: ohms for name, _, _, ohms in resistors}
    bus = {row["name"]: row["resistance"] for row in rows}["bus tank_p left"]

    # walk from the port to the left end cell
    node, total, hops = "tank_p", 0.0, 0
    while True:
        step = [(second, ohms) for name, first, second, ohms in resistors
                if first == node and name.startswith("wire_tank_p_bus")]
        if not step:
            break
        node, ohms = step[0] if len(step) == 1 else min(step, key=lambda item: int(item[0].removeprefix("tank_p_bus")))
        total += ohms
        hops += 1
    print(f"port to {node}: {hops} segments, {total:.3f} ohm against the half bus's {bus:.3f} ohm")
    assert node == "tank_p_bus1"
    assert hops == 8
    centre = 19.0 * 17 / 2
    assert total == pytest.approx(bus * (centre - 19.0 - 5.35) / centre, rel=1e-6)
    assert by_name["wire_tank_n_cell1"] == pytest.approx(by_name["wire_tank_p_cell1"])
    assert len(moves) == 4 * 15


def test_buffer_inputs_sit_behind_their_wire():
    rows = density.check("cml_buffer", drawn("cml_buffer"))
    moves, resistors, note = wiring.buffer(rows)
    wire = {row["name"]: row["resistance"] for row in rows}["input inp"]
    print(note[0])
    assert moves == [("inp", "cap_mim", None, "inp_plate"), ("inn", "cap_mim", None, "inn_plate")]
    assert [(name, first, second) for name, first, second, _ in resistors] == [
        ("wire_inp", "inp", "inp_plate"), ("wire_inn", "inn", "inn_plate")]
    assert resistors[0][3] == pytest.approx(wire / 2)
    assert resistors[0][3] == pytest.approx(resistors[1][3])


def test_bias_cells_declare_their_tail_tracks():
    for name, tracks in (("cml_buffer", ["mirror vss track", "mirror tail track", "pair tail track", "tail strap"]),
                         ("doubler_bias", ["mirror vss track", "mirror tail track", "bypass strap left outer"])):
        rows = {row["name"]: row for row in density.check(name, drawn(name))}
        for track in tracks:
            print(f"{name}: {track} {rows[track]['current']:.1f} mA {rows[track]['kind']}")
        assert all(rows[track]["kind"] in ("average", "rms") for track in tracks)
        assert all(rows[track]["current"] >= 1.5 for track in tracks)


def test_clock_buffer_declares_the_driver_supply_and_ground():
    rows = {row["name"]: row for row in density.check("clock_buffer", drawn("clock_buffer"))}
    for name in ("ground", "supply"):
        rail = rows[f"driver {name} rail"]
        arrays = [rows[f"driver {name} {layer}"] for layer in ("via1", "via2", "via3")]
        print(f"clock_buffer: driver {name} rail {rail['capacity']:.1f} mA, "
              f"cuts {[row['drawn'] for row in arrays]}")
        assert rail["current"] == 5.0 and rail["kind"] == "average"
        assert all(row["current"] == 5.0 for row in arrays)
        assert rail["margin"] > 0 and all(row["margin"] > 0 for row in arrays)


def test_core_wiring_names_the_plate_and_the_rows():
    moves, resistors, note = wiring.core(density.check("vco_core", drawn("vco_core")))
    ohms = {name: value for name, _, _, value in resistors}
    print(note[0])
    assert 0 < ohms["wire_tank_p_plate"] < ohms["wire_tank_p_rows"] < 3.0
    assert ohms["wire_tank_p_rows"] == pytest.approx(ohms["wire_tank_n_rows"])
    assert ("tank_p", "cap_mim", None, "tank_p_plate") in moves


# tank wiring resistance against the plan's 0.3 ohm a side
TANK_LIMIT_OHM = 0.3


@pytest.mark.parametrize("name", TANK_CELLS)
def test_tank_wiring_under_the_limit(name):
    rows = density.check(name, drawn(name))
    worst = density.path_resistance(rows, density.DRAWINGS[name].WORST_PATH)
    print(f"{name}: {worst:.3f} ohm a side to the farthest device")
    assert worst < TANK_LIMIT_OHM


def test_core_worst_path_is_the_longer_half():
    rows = density.check("vco_core", drawn("vco_core"))
    found = {side: density.path_resistance(rows, path) for side, path in vco_core.PAIR_PATHS.items()}
    worst = density.path_resistance(rows, vco_core.WORST_PATH)
    plate = density.path_resistance(rows, vco_core.PLATE_PATH)
    print(f"vco_core: pair rows {found}, varactor MIM {plate:.3f} ohm")
    assert worst == pytest.approx(max(found.values()))
    assert 0 < plate < TANK_LIMIT_OHM
