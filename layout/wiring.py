"""Tank wiring resistance for the merged netlists."""
import argparse
import json
import pathlib
import sys

from layout import cap_bank, cml_buffer, density, doubler_core, vco_core

ROOT = pathlib.Path(__file__).resolve().parent.parent

NOTE = ["Tank wiring resistance is added below from the drawn geometry (layout/wiring.py): widths measured",
        "in the GDS, Magic's sheet and cut resistances, and no resistance extraction."]


def core(rows):
    """The varactor MIM behind its plate path, the pair rows behind the farthest drain tap's path."""
    plate = density.path_resistance(rows, vco_core.PLATE_PATH)
    pair = density.path_resistance(rows, vco_core.WORST_PATH)
    moves, resistors = [], []
    for net in ("tank_p", "tank_n"):
        moves += [(net, "cap_mim", None, f"{net}_plate"), (net, "fet", None, f"{net}_rows")]
        resistors += [(f"wire_{net}_plate", net, f"{net}_plate", plate),
                      (f"wire_{net}_rows", net, f"{net}_rows", pair)]
    return moves, resistors, [f"tank_p and tank_n a side: {plate:.3f} ohm to the varactor MIM, "
                              f"{pair:.3f} ohm to the pair rows (the farthest row's path)"]


def inputs(path):
    """The coupling MIMs behind the input wires."""
    def rewire(rows):
        wire = density.path_resistance(rows, path)
        moves, resistors = [], []
        for net in ("inp", "inn"):
            moves.append((net, "cap_mim", None, f"{net}_plate"))
            resistors.append((f"wire_{net}", net, f"{net}_plate", wire))
        return moves, resistors, [f"inp and inn: {wire:.3f} ohm to the coupling MIM"]
    return rewire


doubler = inputs(doubler_core.WORST_PATH)
buffer = inputs(cml_buffer.WORST_PATH)


def bank(rows):
    """Each cell's MIM on a ladder of bus segments fed from the centre, then its strap and inner vias."""
    by_name = {row["name"]: row for row in rows}
    row_end = cap_bank.BANK_PITCH * (len(cap_bank.BANK_ORDER) + 2)
    centre = row_end / 2
    per_um = by_name["bus tank_p left"]["resistance"] / centre
    places = []
    for slot, bit in enumerate(cap_bank.BANK_ORDER, start=1):
        x = cap_bank.BANK_PITCH * slot + sum(cap_bank.BUS_STRAP) / 2
        places.append((x, f"xcell{slot}_bit{bit}", slot))

    moves, resistors = [], []
    for side in ("p", "n"):
        net = f"tank_{side}"

        # bus segments outwards from the centre on each hand
        for hand in (sorted(place for place in places if place[0] < centre)[::-1],
                     sorted(place for place in places if place[0] > centre)):
            previous, previous_x = net, centre
            for x, name, slot in hand:
                node = f"{net}_bus{slot}"
                resistors.append((f"wire_{net}_bus{slot}", previous, node, abs(x - previous_x) * per_um))
                previous, previous_x = node, x

        # each cell's strap to its MIM, and the vias from the MIM to its switch
        for x, name, slot in places:
            inner = f"{name}_inner_{side}"
            moves += [(net, "cap_mim", inner, f"{net}_cell{slot}"), (inner, "cap_mim", None, f"{inner}_plate")]
            strap = by_name[f"{name} strap {side}"]["resistance"]
            vias = by_name[f"{name} inner {side} via1"]["resistance"] + by_name[f"{name} inner {side} via2"]["resistance"]
            resistors += [(f"wire_{net}_cell{slot}", f"{net}_bus{slot}", f"{net}_cell{slot}", strap),
                          (f"wire_{inner}", f"{inner}_plate", inner, vias)]
    worst = density.path_resistance(rows, cap_bank.WORST_PATH)
    return moves, resistors, [f"tank_p and tank_n buses: {per_um * 1000:.3f} ohm per mm from the centre, "
                              f"{worst:.3f} ohm to the end cell's MIM"]


WIRING = {"vco_core": core, "doubler_core": doubler, "cap_bank": bank, "cml_buffer": buffer}


def wiring(name, gds):
    if name not in WIRING:
        raise density.DensityError(f"wiring: no tank wiring for {name}")
    rows = density.check(name, gds)
    moves, resistors, lines = WIRING[name](rows)
    return {"note": NOTE + lines, "moves": moves, "resistors": resistors}


def main():
    parser = argparse.ArgumentParser(description="Write a drawn cell's tank wiring resistance for merge_fingers.")
    parser.add_argument("cell", help="drawn cell")
    parser.add_argument("target", help="JSON file to write")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"), help="folder of drawn cells")
    args = parser.parse_args()
    try:
        found = wiring(args.cell, pathlib.Path(args.gds) / f"{args.cell}.gds")
    except density.DensityError as error:
        raise SystemExit(str(error))
    target = pathlib.Path(args.target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(found, indent=1) + "\n")
    for line in found["note"][len(NOTE):]:
        print(f"wiring: {args.cell}: {line}", file=sys.stderr)
    print(f"wiring: wrote {len(found['resistors'])} resistors to {target}", file=sys.stderr)


if __name__ == "__main__":
    main()
