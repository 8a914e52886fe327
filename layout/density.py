"""Current density and wiring resistance."""
import argparse
import pathlib
import sys

import gdstk

from layout import cap_bank, clock_buffer, cml_buffer, doubler_bias, doubler_core, vco_core
from layout.draw import GRID, LAYERS

ROOT = pathlib.Path(__file__).resolve().parent.parent

# limits in mA/um and mA a cut, from the kit's technology LEF at 90 C
RMS_LIMIT = {"met1": 6.1, "met2": 6.1, "met3": 14.9, "met4": 14.9, "met5": 22.34}
AVERAGE_LIMIT_90C = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8, "met5": 10.17}
CUT_LIMIT_90C = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}

# Black's law leaves about a third of the average limits at 105 C. The LEF
# gives cuts no rms limit, so a cut's derated average limit bounds rms too.
DERATING = 3.0
AVERAGE_LIMIT = {layer: value / DERATING for layer, value in AVERAGE_LIMIT_90C.items()}
CUT_LIMIT = {layer: value / DERATING for layer, value in CUT_LIMIT_90C.items()}

# sheet resistance in ohm/sq and cut resistance in ohm, from Magic's sky130A.tech
SHEET = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.029}
CUT_RESISTANCE = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}

SAMPLES = 25
SLICE = 0.01

DRAWINGS = {"vco_core": vco_core, "doubler_core": doubler_core, "cap_bank": cap_bank, "cml_buffer": cml_buffer,
            "doubler_bias": doubler_bias, "clock_buffer": clock_buffer}


class DensityError(Exception):
    pass


def declared(name):
    """The wires and via arrays that a cell's drawing declares."""
    if name not in DRAWINGS:
        raise DensityError(f"density: no drawing for {name}")
    module = DRAWINGS[name]
    wires = []
    getattr(module, name)(wires)
    if not wires:
        raise DensityError(f"density: {name} declares no wires")
    return wires


def load(path):
    """The only top cell of a GDS file, flattened."""
    path = pathlib.Path(path)
    if not path.exists():
        raise DensityError(f"density: {path} does not exist; run make layout first")
    tops = gdstk.read_gds(str(path)).top_level()
    if len(tops) != 1:
        raise DensityError(f"density: {path} has {len(tops)} top cells, not one")
    return tops[0].copy(tops[0].name).flatten()


def shapes(cell, layer):
    number, kind = LAYERS[layer]
    return cell.get_polygons(layer=number, datatype=kind)


def along_x(box, along=None):
    """Whether current runs along x: the longer side, unless the wire names its direction."""
    if along is not None:
        return along == "x"
    x0, y0, x1, y1 = box
    return x1 - x0 >= y1 - y0


def probes(box, along=None):
    """Thin slices across a box, spread evenly along its direction of current."""
    x0, y0, x1, y1 = box
    for index in range(SAMPLES):
        fraction = (index + 0.5) / SAMPLES

        # Keep the probe's edges on the drawing grid, so that its width is exact.
        if along_x(box, along):
            x = round((x0 + fraction * (x1 - x0)) / GRID) * GRID
            yield gdstk.rectangle((x, y0), (x + SLICE, y1))
        else:
            y = round((y0 + fraction * (y1 - y0)) / GRID) * GRID
            yield gdstk.rectangle((x0, y), (x1, y + SLICE))


def cross_sections(polygons, box, along=None):
    """Width of metal inside a box at each slice across its direction of current."""
    if not polygons:
        return [0.0] * SAMPLES
    return [sum(part.area() for part in gdstk.boolean(polygons, probe, "and")) / SLICE
            for probe in probes(box, along)]


def cut_count(polygons, box):
    x0, y0, x1, y1 = box
    count = 0
    for polygon in polygons:
        (px0, py0), (px1, py1) = polygon.bounding_box()
        if px0 >= x0 - 1e-4 and py0 >= y0 - 1e-4 and px1 <= x1 + 1e-4 and py1 <= y1 + 1e-4:
            count += 1
    return count


def measure(cell, wire):
    """Capacity in mA of one declared wire or via array as drawn, and its resistance in ohm."""
    box = wire["box"]
    if wire.get("cuts"):
        layer = wire["layers"][0]
        count = cut_count(shapes(cell, layer), box)
        resistance = CUT_RESISTANCE[layer] / count if count else float("inf")
        return {"drawn": count, "capacity": count * CUT_LIMIT[layer], "resistance": resistance,
                "missing": [] if count else [layer]}
    if wire["kind"] not in ("rms", "average"):
        raise DensityError(f"density: {wire['name']} has current of kind {wire['kind']}")
    limits = RMS_LIMIT if wire["kind"] == "rms" else AVERAGE_LIMIT
    layers = wire["layers"] + wire.get("partial", [])
    along = wire.get("along")
    sections = {layer: cross_sections(shapes(cell, layer), box, along) for layer in layers}

    # capacity at the weakest slice, resistance summed slice by slice
    capacities = [sum(sections[layer][index] * limits[layer] for layer in sections) for index in range(SAMPLES)]
    x0, y0, x1, y1 = box
    step = ((x1 - x0) if along_x(box, along) else (y1 - y0)) / SAMPLES
    resistance = 0.0
    for index in range(SAMPLES):
        conductance = sum(sections[layer][index] / SHEET[layer] for layer in sections)
        resistance += step / conductance if conductance else float("inf")
    drawn = min(min(sections[layer]) for layer in wire["layers"])
    missing = [layer for layer in wire["layers"] if min(sections[layer]) <= 0.0]
    missing += [layer for layer in wire.get("partial", []) if max(sections[layer]) <= 0.0]
    return {"drawn": drawn, "capacity": min(capacities), "resistance": resistance, "missing": missing}


def check(name, gds):
    """Every declared wire of a cell against its limit, as rows with their margin."""
    cell = load(gds)
    rows = []
    for wire in declared(name):
        found = measure(cell, wire)
        rows.append(dict(wire, **found, margin=found["capacity"] / wire["current"] - 1.0))
    return rows


def path_resistance(rows, path):
    """Resistance of a series path of declared elements, each with its share."""
    by_name = {row["name"]: row for row in rows}
    total = 0.0
    for element, share in path:
        if element not in by_name:
            raise DensityError(f"density: the path names {element}, which is not declared")
        total += share * by_name[element]["resistance"]
    return total


def main():
    parser = argparse.ArgumentParser(description="Check the declared wires of the drawn cells.")
    parser.add_argument("cells", nargs="*", default=sorted(DRAWINGS), help="cells to check")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"), help="folder of drawn cells")
    args = parser.parse_args()
    failed = 0
    for name in args.cells:
        rows = check(name, pathlib.Path(args.gds) / f"{name}.gds")
        print(f"density: {name}, {len(rows)} declared wires and via arrays", file=sys.stderr)
        for row in sorted(rows, key=lambda row: row["margin"]):
            verdict = "ok" if row["margin"] >= 0 else "OVER"
            if row["missing"]:
                verdict = f"NO METAL on {', '.join(row['missing'])}"
            unit = "cuts" if row.get("cuts") else "um"
            print(f"{name}: {row['name']}: {row['current']:.2f} mA {row['kind']}, {row['drawn']:.3g} {unit}, "
                  f"limit {row['capacity']:.2f} mA, margin {100 * row['margin']:+.0f}%, "
                  f"{row['resistance']:.3f} ohm {verdict}")
            failed += row["margin"] < 0 or bool(row["missing"])
        path = getattr(DRAWINGS[name], "WORST_PATH", None)
        if path:
            worst = path_resistance(rows, path)
            print(f"{name}: tank wiring to the farthest device {worst:.3f} ohm a side")
    if failed:
        raise SystemExit(f"density: {failed} wires over their limit")


if __name__ == "__main__":
    main()
