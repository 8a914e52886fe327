"""Doubler core."""
from layout.draw import (
    CONTACTED, POLY_ENDCAP, TAP_WIDTH, Drawing, cuts, via_stack,
    mos_row, tap_strip, tap_ring, mim, poly_resistor, interleaved,
    strap, via2_on,
)


TANK_RMS = 30.0
TAIL_AVERAGE = 3.0

# series elements from inp's port to the coupling MIM's top plate
WORST_PATH = [("input inp", 0.5)]


def doubler_core(wires=None):
    """The doubler's left half drawn once and reflected; the gate crossings and cascode drawn whole."""
    half = Drawing("doubler_core_half")
    centre = Drawing("doubler_core_centre")
    gap = 1.0
    ring = TAP_WIDTH
    edge = 18.6

    # gate straps, inner on the left is gp, outer on the left is gn
    gate_inner, gate_outer = 2.0, 3.4
    pair_width = 3.75
    pair_tracks_sd = {"tail": (0.05, 1.7), "mid": (2.05, 3.7)}
    pair_tracks_gate = {"gp": (0.8, 1.2), "gn": (2.0, 2.4)}

    def substrate_strip(y):
        tap_strip(centre, -edge, y, edge, y + ring, "p", (-edge + ring + 0.1, y, edge - ring - 0.1, y + ring))

    # gate resistors beside the axis, joined by the vbias line
    vbias_line = (1.9, 2.5)
    heads = poly_resistor(half, -gate_inner, 1.6, 11.0)
    low_head, high_head = heads
    cuts(half, "via1", 0.15, 0.17, low_head[0], vbias_line[0], low_head[2], vbias_line[1], 0.1, 0.085)
    centre.rect("met2", -gate_inner - 0.3, vbias_line[0], gate_inner + 0.3, vbias_line[1])
    # Keep the stack's edges summing to whole hundredths of a um, so that its
    # centred via2 cuts land on the grid at their full size.
    via_stack(half, -gate_inner - 0.25, high_head[1] + 0.3, -gate_inner + 0.25, high_head[3] - 0.105, "met1", "met3")

    # coupling MIM, bottom plate to the resistor's upper head
    capacitor = mim(half, -3.0 - 14.0, 2.0, 14.0, 14.0)
    half.rect("met3", capacitor["bottom"][2] - 0.1, high_head[1] + 0.3, -gate_inner + 0.3, capacitor["bottom"][3])
    input_y = (capacitor["top"][1] + capacitor["top"][3]) / 2
    half.wire("input inp", ["met4"], -edge, input_y - 1.1, capacitor["top"][0] + 1.0, input_y + 1.1,
              TANK_RMS, "rms", "inp")

    # gate crossings above the MIMs
    mim_top = capacitor["bottom"][3]
    bridge_p = (mim_top + 1.5, mim_top + 2.1)
    bridge_n = (mim_top + 2.7, mim_top + 3.3)
    centre.rect("met4", -gate_inner - 0.3, bridge_p[0], gate_outer + 0.3, bridge_p[1])
    centre.rect("met4", -gate_outer - 0.3, bridge_n[0], gate_inner + 0.3, bridge_n[1])
    for x in (-gate_inner, gate_outer):
        cuts(centre, "via3", 0.2, 0.2, x - 0.3, bridge_p[0], x + 0.3, bridge_p[1], 0.09, 0.09)
    for x in (-gate_outer, gate_inner):
        cuts(centre, "via3", 0.2, 0.2, x - 0.3, bridge_n[0], x + 0.3, bridge_n[1], 0.09, 0.09)

    # pair, A B B A in each half with a dummy at each end
    # The left half's unit A is the p side. Reflected, the right half's unit A
    # lands on the n side's straps, so the two halves together are p n n p n p p n.
    y = bridge_n[1] + 0.6
    substrate_strip(y)
    y += ring + 0.8
    columns, gates = interleaved("ABBA", {"A": "mid", "B": "mid"}, {"A": "gp", "B": "gn"}, "tail")
    length = len(columns) * CONTACTED + len(gates) * 0.15
    pair = mos_row(half, -gap - length, y + POLY_ENDCAP, "nfet", pair_width, 0.15, columns, gates,
                   pair_tracks_sd, pair_tracks_gate)
    for net in ("tail", "mid"):
        track = pair["tracks"][net]
        half.rect("met2", pair["right"], track[1], 0, track[3])
        half.wires.append({"name": f"pair {net} left", "layers": ["met2"], "box": (track[0], track[1], 0.0, track[3]),
                           "current": TAIL_AVERAGE / 2, "kind": "average", "net": net})
    strap(half, -gate_inner, high_head[1] + 0.3, pair["tracks"]["gp/gate"][3])
    strap(half, -gate_outer, bridge_p[0] - 0.1, pair["tracks"]["gn/gate"][3])
    via2_on(half, -gate_inner, pair["tracks"]["gp/gate"])
    via2_on(half, -gate_outer, pair["tracks"]["gn/gate"])
    y = pair["top"] + 0.6

    # cascode on the axis, gate on vdd
    substrate_strip(y)
    y += ring + 0.8
    nf = 16
    columns = ["mid" if k % 2 == 0 else "dbl" for k in range(nf + 1)]
    length = len(columns) * CONTACTED + nf * 0.15
    cascode = mos_row(centre, -length / 2, y + POLY_ENDCAP, "nfet", 5.0, 0.15, columns, ["vdd"] * nf,
                      {"mid": (0.05, 2.3), "dbl": (2.65, 4.95)}, {"vdd": (0.8, 1.4)})

    # mid strap from the pair's drains to the cascode's sources
    # The strap is 2.6 um wide, so that each end holds at least 24 via2 cuts
    # for the tail's 3 mA at 105 C.
    pair_mid = pair["tracks"]["mid"]
    cascode_mid = cascode["tracks"]["mid"]
    centre.wire("mid strap", ["met3"], -1.3, pair_mid[1], 1.3, cascode_mid[3], TAIL_AVERAGE, "average", "mid")
    for name, box in (("pair", pair_mid), ("cascode", cascode_mid)):
        via2_on(centre, 0.0, box, 2.6)
        centre.vias(f"mid strap {name} via2", "via2", -1.3, box[1], 1.3, box[3], TAIL_AVERAGE, "average", "mid")
    for net in ("mid", "dbl"):
        box = cascode["tracks"][net]
        centre.wires.append({"name": f"cascode {net} left", "layers": ["met2"], "box": (box[0], box[1], 0.0, box[3]),
                             "current": TAIL_AVERAGE / 2, "kind": "average", "net": net})

    # substrate ring
    top_edge = cascode["top"] + 0.6 + ring
    tap_ring(centre, -edge, 0.0, edge, top_edge, "p")

    # assemble and label
    cell, declared = half.mirrored("doubler_core", {"inp": "inn", "left": "right"})
    for polygon in centre.cell.polygons:
        cell.add(polygon.copy())
    if wires is not None:
        wires.extend(declared + centre.wires)
    labels = Drawing("labels")
    labels.label("inp", "met4", -edge + 0.3, input_y)
    labels.label("inn", "met4", edge - 0.3, input_y)
    labels.label("vbias", "met2", 0.0, sum(vbias_line) / 2)
    labels.label("vss", "met1", 0.0, 0.3)
    tail_track = pair["tracks"]["tail"]
    labels.label("tail", "met2", 0.0, (tail_track[1] + tail_track[3]) / 2)
    labels.label("mid", "met3", 0.0, (pair_mid[3] + cascode_mid[1]) / 2)
    dbl_track = cascode["tracks"]["dbl"]
    labels.label("dbl", "met2", 0.0, (dbl_track[1] + dbl_track[3]) / 2)
    gate_track = cascode["tracks"]["vdd/gate"]
    labels.label("vdd", "met2", 0.0, (gate_track[1] + gate_track[3]) / 2)
    labels.label("gp", "met3", -gate_inner, bridge_n[1] + 0.3)
    labels.label("gn", "met3", gate_inner, bridge_n[1] + 0.3)
    for label in labels.cell.labels:
        cell.add(label)
    return cell

