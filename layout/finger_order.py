"""Finger order of matched devices, read from a drawn GDS."""
import collections
import dataclasses
import pathlib

import klayout.db as db

# drawing layers (number, datatype)
DIFF, POLY, POLYRES = (65, 20), (66, 20), (66, 13)
NSDM, PSDM, CAPM = (93, 44), (94, 20), (89, 44)
LICON, LI, MCON = (66, 44), (67, 20), (67, 44)
METALS = [(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)]
VIAS = [(68, 44), (69, 44), (70, 44), (71, 44)]
LABELS = [(67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5)]

# Two fingers further apart than this many pitches sit in different rows.
ROW_BREAK_PITCHES = 2.0
TOLERANCE_UM = 0.02


class OrderError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Finger:
    kind: str
    gate: str
    source: str
    drain: str
    x: float
    y: float
    width: float
    length: float


def read_fingers(path):
    """Every gate finger of a flat or hierarchical GDS, with its nets and place."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise OrderError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise OrderError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise OrderError(f"{path}: {len(tops)} top cells, one expected")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, tops[0], []))

    def shapes(name, spec):
        return l2n.make_layer(layout.layer(*spec), name)

    diff, poly, polyres = shapes("diff", DIFF), shapes("poly", POLY), shapes("polyres", POLYRES)
    nsdm, psdm, capm = shapes("nsdm", NSDM), shapes("psdm", PSDM), shapes("capm", CAPM)
    licon, li, mcon = shapes("licon", LICON), shapes("li", LI), shapes("mcon", MCON)
    metals = [shapes(f"met{k + 1}", spec) for k, spec in enumerate(METALS)]
    vias = [shapes(f"via{k + 1}", spec) for k, spec in enumerate(VIAS)]
    labels = [l2n.make_text_layer(layout.layer(*spec), f"label{k}") for k, spec in enumerate(LABELS)]

    # split gates from source and drain, and resistor bodies from wires
    gate = poly & diff
    terminals = diff - gate
    wire_poly = poly - polyres
    n_terminals, p_terminals = terminals & nsdm, terminals & psdm
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("nfet"),
                        {"SD": n_terminals, "G": gate & nsdm, "P": wire_poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("pfet"),
                        {"SD": p_terminals, "G": gate & psdm, "P": wire_poly})

    # connect the stack; a via3 on a MIM's top plate does not reach its bottom plate
    via3_plain = vias[2] - capm
    conductors = [n_terminals, p_terminals, wire_poly, licon, li, mcon] + metals + vias[:2] + [via3_plain, vias[3]]
    for layer in conductors:
        l2n.connect(layer)
    for layer in (n_terminals, p_terminals, wire_poly, li):
        l2n.connect(layer, licon)
    l2n.connect(li, mcon)
    l2n.connect(mcon, metals[0])
    for k, via in enumerate(vias):
        via = via3_plain if k == 2 else via
        l2n.connect(metals[k], via)
        l2n.connect(via, metals[k + 1])
    l2n.connect(li, labels[0])
    for metal, label in zip(metals, labels[1:]):
        l2n.connect(metal, label)
    l2n.extract_netlist()

    fingers = []
    for circuit in l2n.netlist().each_circuit():
        for device in circuit.each_device():
            nets = [device.net_for_terminal(name) for name in ("G", "S", "D")]
            names = ["" if net is None else net.expanded_name() for net in nets]
            fingers.append(Finger(device.device_class().name, *names,
                                  round(device.trans.disp.x, 4), round(device.trans.disp.y, 4),
                                  device.parameter("W"), device.parameter("L")))
    if not fingers:
        raise OrderError(f"{path}: no transistor found")
    return fingers


def rows(fingers):
    """Fingers grouped into rows: same kind and height, no break wider than two pitches."""
    lines = collections.defaultdict(list)
    for finger in fingers:
        lines[(finger.kind, round(finger.y, 2))].append(finger)
    found = []
    for line in lines.values():
        line.sort(key=lambda finger: finger.x)
        steps = [b.x - a.x for a, b in zip(line, line[1:])]
        pitch = min(steps) if steps else 0.0
        row = [line[0]]
        for finger, step in zip(line[1:], steps):
            if step > ROW_BREAK_PITCHES * pitch + 1e-6:
                found.append(row)
                row = []
            row.append(finger)
        found.append(row)
    return found


def has_gate(finger, net):
    """A merged net's name lists every label on it, comma separated."""
    return net in finger.gate.split(",")


def pair_rows(fingers, gate_a, gate_b):
    """Rows that hold fingers of either device, as a string of A and B in x order."""
    found = []
    for row in rows(fingers):
        order = "".join("A" if has_gate(f, gate_a) else "B" if has_gate(f, gate_b) else "" for f in row)
        if order:
            found.append((row, order))
    if not found:
        raise OrderError(f"no finger with gate {gate_a} or {gate_b}")
    return found


def centroid_offset(row, gate_a, gate_b):
    """Distance between the two devices' centroids in one row, in um."""
    a = [f.x for f in row if has_gate(f, gate_a)]
    b = [f.x for f in row if has_gate(f, gate_b)]
    if len(a) != len(b):
        raise OrderError(f"row at y {row[0].y}: {len(a)} fingers of {gate_a} against {len(b)} of {gate_b}")
    return abs(sum(a) / len(a) - sum(b) / len(b))


def check_pair(fingers, gate_a, gate_b):
    """Every row holding the pair is common-centroid; returns the orders read."""
    orders = []
    for row, order in pair_rows(fingers, gate_a, gate_b):
        offset = centroid_offset(row, gate_a, gate_b)
        if offset > TOLERANCE_UM:
            raise OrderError(f"{gate_a}/{gate_b} row at y {row[0].y} drawn {order}: "
                             f"centroids {offset:.3f} um apart")
        orders.append(order)
    return orders


def bank_order(fingers, bits):
    """Bit of each bank switch, the widest finger on a bit line, in x order of its cell."""
    on_bits = [f for f in fingers if any(has_gate(f, bit) for bit in bits)]
    if not on_bits:
        raise OrderError(f"no finger on {', '.join(bits)}")
    width = max(f.width for f in on_bits)
    switches = sorted((f for f in on_bits if abs(f.width - width) < 1e-3), key=lambda f: f.x)
    return [next(k for k, bit in enumerate(bits) if has_gate(f, bit)) for f in switches], switches


def check_bank(fingers, bits):
    """Every bit's switches centred on the row's centre; returns the order read."""
    order, switches = bank_order(fingers, bits)
    centre = sum(f.x for f in switches) / len(switches)
    for k, bit in enumerate(bits):
        places = [f.x for f, code in zip(switches, order) if code == k]
        if len(places) != 2 ** k:
            raise OrderError(f"{bit}: {len(places)} switches, {2 ** k} expected")
        offset = abs(sum(places) / len(places) - centre)
        if offset > TOLERANCE_UM:
            raise OrderError(f"{bit} drawn at {order}: centroid {offset:.3f} um off the centre")
    return order
