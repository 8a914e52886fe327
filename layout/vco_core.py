"""VCO core."""
from layout.draw import (
    CONTACTED, POLY_ENDCAP, TAP_WIDTH, Drawing, cuts, via_stack,
    mos_row, tap_strip, tap_ring, mim, poly_resistor, interleaved,
    strap, via2_on,
)


TANK_RMS = 30.0
TAIL_AVERAGE = 4.0

# tank straps of the left half, crossing bars and plate link, in um
STRAP_P = (-6.6, -1.6)
STRAP_N = (-13.5, -8.3)
PLATE = (-11.4, -3.4)
LINK_HEIGHT = 6.4
CROSSING = 3.2
METAL5_SPACE = 1.6
TAIL_STRAPS = (-15.0, 0.0, 15.0)

# drain taps of the left half above the diffusion's lower edge, in um
TAP_SPAN = {"tank_p": (1.6, 3.2), "tank_n": (3.5, 5.65)}

# series elements from tank_p's port, on the axis at the middle of its lower
# crossing, to the farthest pair row's drain tap in each half, with the share
# of each element's length on that path
PAIR_PATHS = {
    "left": [("crossing tank_p mid", 0.21), ("strap tank_p left rows", 1.0), ("row tap tank_p left via2", 1.0),
             ("row tap tank_p left via3", 1.0)],
    "right": [("crossing tank_p mid", 0.55), ("strap tank_p right rows", 1.0), ("row tap tank_p right via2", 1.0),
              ("row tap tank_p right via3", 1.0)],
}
WORST_PATH = PAIR_PATHS["right"]

# the same from the port to the varactor MIM's top plate
PLATE_PATH = [("crossing tank_p mid", 0.21), ("strap tank_p left low", 0.88), ("link tank_p left", 0.35),
              ("plate tank_p left", 1.0)]


def vco_core(wires=None):
    """The VCO core's left half drawn once and reflected; the centre drawn whole."""
    half = Drawing("vco_core_half")
    centre = Drawing("vco_core_centre")
    gap = 1.0

    # Keep the tank and varactor gate tracks narrow and apart. Most of the
    # wiring capacitance is the fringe between gates and contacts, which the
    # tracks only add to.
    vgate_inner, vgate_outer = 1.6, 2.6
    edge = 31.6
    pair_tracks_sd = {"s": (0.05, 1.45), "a": (2.0, 3.0), "b": (3.8, 4.8)}
    pair_tracks_gate = {"a": (0.8, 1.2), "b": (2.0, 2.4)}

    def pair_row(y, device, units, source):
        # the left half holds unit A as the p side, whose drain is tank_p
        drains = {"A": "tank_p", "B": "tank_n"}
        gate_nets = {"A": "tank_n", "B": "tank_p"}
        columns, gates = interleaved(units, drains, gate_nets, source)
        length = len(columns) * CONTACTED + len(gates) * 0.15
        tracks = {source: pair_tracks_sd["s"], "tank_p": pair_tracks_sd["a"], "tank_n": pair_tracks_sd["b"]}
        gate_tracks = {"tank_n": pair_tracks_gate["a"], "tank_p": pair_tracks_gate["b"]}
        return mos_row(half, -gap - length, y, device, 5.0, 0.15, columns, gates, tracks, gate_tracks)

    # coupling MIMs and gate resistors
    ring = TAP_WIDTH

    def substrate_strip(y):
        tap_strip(centre, -edge, y, edge, y + ring, "p", (-edge + ring + 0.1, y, edge - ring - 0.1, y + ring))
    vbias_line = (1.9, 2.5)
    resistor_x = 3.0
    heads = poly_resistor(half, -resistor_x, 1.6, 1.0)
    low_head, high_head = heads
    cuts(half, "via1", 0.15, 0.17, low_head[0], vbias_line[0], low_head[2], vbias_line[1], 0.1, 0.085)
    centre.rect("met2", -resistor_x - 0.3, vbias_line[0], resistor_x + 0.3, vbias_line[1])
    via_stack(half, -resistor_x - 0.25, high_head[1] + 0.3, -resistor_x + 0.25, high_head[3] - 0.1, "met1", "met3")
    capacitor = mim(half, -1.0 - 22.2, 8.0, 22.2, 22.2)
    half.rect("met3", -resistor_x - 0.25, high_head[1] + 0.3, -resistor_x + 0.25, capacitor["bottom"][1] + 0.5)

    # varactor gate crossings above the MIMs
    mim_top = capacitor["bottom"][3]
    bridge_p = (mim_top + 1.5, mim_top + 2.1)
    bridge_n = (mim_top + 2.7, mim_top + 3.3)
    centre.rect("met4", -vgate_inner - 0.3, bridge_p[0], vgate_outer + 0.3, bridge_p[1])
    centre.rect("met4", -vgate_outer - 0.3, bridge_n[0], vgate_inner + 0.3, bridge_n[1])
    for x in (-vgate_inner, vgate_outer):
        cuts(centre, "via3", 0.2, 0.2, x - 0.3, bridge_p[0], x + 0.3, bridge_p[1], 0.09, 0.09)
    for x in (-vgate_outer, vgate_inner):
        cuts(centre, "via3", 0.2, 0.2, x - 0.3, bridge_n[0], x + 0.3, bridge_n[1], 0.09, 0.09)

    # varactor rows
    y = bridge_n[1] + 0.6
    varactor_rows = []
    for _ in range(3):
        substrate_strip(y)
        y += ring + 0.8
        columns, gates = interleaved("ABBA" * 4, {"A": "vtune", "B": "vtune"}, {"A": "vgate_p", "B": "vgate_n"}, "vtune")
        length = len(columns) * CONTACTED + len(gates) * 0.5
        row = mos_row(half, -gap - length, y + POLY_ENDCAP, "nfet", 5.0, 0.5, columns, gates,
                      {"vtune": (1.8, 3.2)}, {"vgate_p": (0.8, 1.2), "vgate_n": (2.0, 2.4)})
        half.rect("met2", row["right"], row["tracks"]["vtune"][1], 0, row["tracks"]["vtune"][3])
        varactor_rows.append(row)
        y = row["top"] + 0.6
    varactor_top = varactor_rows[-1]["top"]
    strap(half, -vgate_inner, capacitor["bottom"][3] - 1.0, varactor_top)
    strap(half, -vgate_outer, bridge_p[0] - 0.1, varactor_top)
    strap(centre, 0, varactor_rows[0]["tracks"]["vtune"][1], varactor_top)
    for row in varactor_rows:
        via2_on(half, -vgate_inner, row["tracks"]["vgate_p/gate"])
        via2_on(half, -vgate_outer, row["tracks"]["vgate_n/gate"])
        via2_on(centre, 0, row["tracks"]["vtune"])

    # substrate strip between varactors and the nfet pair
    strip_y = y + 0.3
    tap_strip(centre, -edge, strip_y, edge, strip_y + ring, "p", (-edge + ring + 0.1, strip_y, edge - ring - 0.1, strip_y + ring))
    y = strip_y + ring + 0.8

    # cross-coupled nfet pair
    nfet_rows = []
    for index in range(2):
        if index:
            substrate_strip(y)
            y += ring + 0.8
        row = pair_row(y + POLY_ENDCAP, "nfet", "ABBA" * 4, "vss")
        track = row["tracks"]["vss"]
        half.wire(f"vss row {index} left", ["met2"], -edge, track[1], 0, track[3], TAIL_AVERAGE / 4, "average", "vss")
        half.rect("met1", -edge, track[1], -edge + 4.0, track[3])
        cuts(half, "via1", 0.15, 0.17, -edge, track[1], -edge + 4.0, track[3], 0.1, 0.085)
        nfet_rows.append(row)
        y = row["top"] + 0.6

    # ground straps joining both nfet rows at the cell edges
    ground = (-edge + 0.6, -edge + 3.6)
    ground_span = (nfet_rows[0]["tracks"]["vss"][1], nfet_rows[1]["tracks"]["vss"][3])
    half.wire("vss strap left", ["met3"], ground[0], ground_span[0], ground[1], ground_span[1], TAIL_AVERAGE,
              "average", "vss")
    for index, row in enumerate(nfet_rows):
        box = row["tracks"]["vss"]
        cuts(half, "via2", 0.2, 0.2, ground[0], box[1], ground[1], box[3], 0.1, 0.085)
        half.vias(f"vss strap left row {index} via2", "via2", ground[0], box[1], ground[1], box[3],
                  TAIL_AVERAGE / 2, "average", "vss")

    # crossings between the pairs
    mid_crossing = y + 0.2
    y += 2 * CROSSING + 2 * METAL5_SPACE + 0.4

    # cross-coupled pfet pair in the tail's well
    well_bottom = y + 0.5
    well_ring = (-23.6, well_bottom + 0.3)
    y = well_ring[1] + ring + 0.6
    pfet_rows = []
    for _ in range(3):
        row = pair_row(y + POLY_ENDCAP, "pfet", "ABBA" * 5, "tail")
        track = row["tracks"]["tail"]
        half.rect("met2", well_ring[0], track[1], 0, track[3])
        cuts(half, "via1", 0.15, 0.17, well_ring[0], track[1], well_ring[0] + ring, track[3], 0.1, 0.085)
        pfet_rows.append(row)
        y = row["top"] + 0.6
    well_ring_top = y + 0.2
    tap_ring(centre, well_ring[0], well_ring[1], -well_ring[0], well_ring_top + ring, "n")
    well_top = well_ring_top + ring + 0.3
    centre.rect("nwell", well_ring[0] - 0.3, well_bottom, -well_ring[0] + 0.3, well_top)
    top_crossing = well_top + 0.4

    # link from the strap to the plate down to the MIM's top plate
    # The link runs below the strip, so that it crosses no tank_n metal.
    link = (strip_y + ring + 0.1 - LINK_HEIGHT, strip_y + ring + 0.1)
    half.wire("link tank_p left", ["met4", "met5"], PLATE[0], link[0], STRAP_P[1], link[1], TANK_RMS, "rms", "tank_p")
    cuts(half, "via4", 0.8, 0.8, PLATE[0], link[0], STRAP_P[1], link[1], 0.31, 0.31)
    plate = (capacitor["top"][3] - 2.0, link[0])
    half.wire("plate tank_p left", ["met4", "met5"], PLATE[0], plate[0], PLATE[1], plate[1], TANK_RMS, "rms",
              "tank_p")
    cuts(half, "via4", 0.8, 0.8, PLATE[0], plate[0], PLATE[1], plate[1] - 0.2, 0.31, 0.31)

    # crossing bars on met5 over the straps of the other net
    crossings = {}
    for name, bottom in (("mid", mid_crossing), ("top", top_crossing)):
        crossings[("tank_p", name)] = (STRAP_P[0], bottom, -STRAP_N[0], bottom + CROSSING)
        low = bottom + CROSSING + METAL5_SPACE
        crossings[("tank_n", name)] = (STRAP_N[0], low, -STRAP_P[0], low + CROSSING)
    for (net, name), box in crossings.items():
        centre.wire(f"crossing {net} {name}", ["met5"], *box, TANK_RMS / 4, "rms", net)

    # tank straps on met4, with met5 wherever the other net's bars leave room
    pair_bottom = nfet_rows[0]["tracks"]["vss"][1]
    straps = [("tank_p", "left", STRAP_P, link[0], crossings[("tank_p", "top")][3]),
              ("tank_n", "left", STRAP_N, pair_bottom, crossings[("tank_n", "top")][3]),
              ("tank_n", "right", (-STRAP_P[1], -STRAP_P[0]), link[0], crossings[("tank_n", "top")][3]),
              ("tank_p", "right", (-STRAP_N[1], -STRAP_N[0]), pair_bottom, crossings[("tank_p", "top")][3])]
    other_metal5 = {"tank_p": [box for (net, _), box in crossings.items() if net == "tank_n"]
                    + [(-STRAP_P[1], link[0], -PLATE[0], link[1])],
                    "tank_n": [box for (net, _), box in crossings.items() if net == "tank_p"]
                    + [(PLATE[0], link[0], STRAP_P[1], link[1])]}
    farthest = max(sum(pfet_rows[-1]["tracks"][net][1::2]) / 2 for net in ("tank_p", "tank_n"))
    for net, side, (x0, x1), low, high in straps:

        # Declare each strap in three pieces, split at its port's height and
        # at the farthest drain tap, so that the path to that tap is exact.
        port_y = sum(crossings[(net, "mid")][1::2]) / 2
        splits = [low, port_y, farthest, high]
        for piece, (bottom, top) in zip(("low", "rows", "top"), zip(splits, splits[1:])):
            centre.wire(f"strap {net} {side} {piece}", ["met4"], x0, bottom, x1, top, TANK_RMS / 2, "rms", net,
                        partial=["met5"])
        blocked = sorted((box[1] - METAL5_SPACE, box[3] + METAL5_SPACE) for box in other_metal5[net]
                         if box[0] < x1 and box[2] > x0)
        start = low
        for stop, resume in blocked + [(high, high)]:
            if stop - start >= 2.0:
                centre.rect("met5", x0, start, x1, min(stop, high))
                cut_start = link[1] + 0.2 if start < link[1] else start
                cuts(centre, "via4", 0.8, 0.8, x0, cut_start, x1, min(stop, high), 0.31, 0.31)
            start = max(start, resume)

    # tank taps on each row
    # The straps carry no met3 between the taps, because met3 over the rows
    # couples tank_p to tank_n several times more than met4 does. Under the
    # straps each drain track widens to the neighbouring tracks' spacing, and
    # tank_n's pad joins its gate track's, to hold more via2 and via3 rows.
    pads = {"tank_p": (STRAP_N[1] + 0.4, -gap - 0.3), "tank_n": (STRAP_N[0] - 0.2, STRAP_P[0] - 0.4)}
    for row in nfet_rows + pfet_rows:
        bottom = row["diffusion"][1]
        for net in ("tank_p", "tank_n"):
            x0, x1 = pads[net]
            low, high = (bottom + TAP_SPAN[net][0], bottom + TAP_SPAN[net][1])
            gate = row["tracks"][f"{net}/gate"]
            pad_high = gate[3] if net == "tank_n" else high
            half.rect("met2", x0, low, x1, high)
            cuts(half, "via2", 0.2, 0.2, x0, low, x1, high, 0.1, 0.085)
            cuts(half, "via2", 0.2, 0.2, x0, gate[1], x1, gate[3], 0.1, 0.085)
            half.rect("met3", x0, low, x1, pad_high)
            half.rect("met4", x0, low, x1, pad_high)
            cuts(half, "via3", 0.2, 0.2, x0, low, x1, pad_high, 0.09, 0.065)
            if net == "tank_p":
                for layer in ("met3", "met4"):
                    half.rect(layer, x0, gate[1], x1, gate[3])
                cuts(half, "via3", 0.2, 0.2, x0, gate[1], x1, gate[3], 0.09, 0.065)

    # declare the first row's taps, which every row repeats
    bottom = nfet_rows[0]["diffusion"][1]
    for net in ("tank_p", "tank_n"):
        x0, x1 = pads[net]
        low, high = (bottom + TAP_SPAN[net][0], bottom + TAP_SPAN[net][1])
        pad_high = nfet_rows[0]["tracks"][f"{net}/gate"][3] if net == "tank_n" else high
        half.vias(f"row tap {net} left via2", "via2", x0, low, x1, high, TANK_RMS / 10, "rms", net)
        half.vias(f"row tap {net} left via3", "via3", x0, low, x1, pad_high, TANK_RMS / 10, "rms", net)

    # tail pfet in the supply's well
    tail_well_bottom = crossings[("tank_n", "top")][3] + 1.0
    tail_ring = (-11.0, tail_well_bottom + 0.3)
    y = tail_ring[1] + ring + 0.6
    nf = 32
    columns = ["vdd" if k % 2 == 0 else "tail" for k in range(nf + 1)]
    length = len(columns) * CONTACTED + nf * 0.25
    tail_row = mos_row(centre, -length / 2, y + POLY_ENDCAP, "pfet", 15.0, 0.25, columns, ["tail_gate"] * nf,
                       {"vdd": (0.05, 7.3), "tail": (7.65, 14.95)}, {"tail_gate": (0.8, 1.5)})
    vdd_track = tail_row["tracks"]["vdd"]
    centre.wire("vdd track", ["met2"], tail_ring[0], vdd_track[1], -tail_ring[0], vdd_track[3],
                TAIL_AVERAGE / 2, "average", "vdd")
    for x in (tail_ring[0], -tail_ring[0] - ring):
        cuts(centre, "via1", 0.15, 0.17, x, vdd_track[1], x + ring, vdd_track[3], 0.1, 0.085)
        side = "left" if x < 0 else "right"
        centre.vias(f"vdd {side} via1", "via1", x, vdd_track[1], x + ring, vdd_track[3],
                    TAIL_AVERAGE / 2, "average", "vdd")
    tail_ring_top = tail_row["top"] + 0.5
    tap_ring(centre, tail_ring[0], tail_ring[1], -tail_ring[0], tail_ring_top + ring, "n")
    tail_well_top = tail_ring_top + ring + 0.3
    centre.rect("nwell", tail_ring[0] - 0.3, tail_well_bottom, -tail_ring[0] + 0.3, tail_well_top)

    # tail straps from the tail pfet to the pair's sources
    tail_track = tail_row["tracks"]["tail"]
    centre.rect("met2", TAIL_STRAPS[0] - 0.3, tail_track[1], TAIL_STRAPS[-1] + 0.3, tail_track[3])
    for x in TAIL_STRAPS:
        centre.wire(f"tail strap {x:+.0f}", ["met3"], x - 0.3, pfet_rows[0]["tracks"]["tail"][1], x + 0.3,
                    tail_track[3], TAIL_AVERAGE / len(TAIL_STRAPS), "average", "tail")
        via2_on(centre, x, tail_track)
        centre.vias(f"tail strap {x:+.0f} via2", "via2", x - 0.3, tail_track[1], x + 0.3, tail_track[3],
                    TAIL_AVERAGE / len(TAIL_STRAPS), "average", "tail")
        outer = x - 0.9 if x < 0 else x - 0.3
        for index, row in enumerate(pfet_rows):
            box = row["tracks"]["tail"]
            centre.rect("met3", outer, box[1], outer + 1.2, box[3])
            cuts(centre, "via2", 0.2, 0.2, outer, box[1], outer + 1.2, box[3], 0.1, 0.085)
            centre.vias(f"tail strap {x:+.0f} row {index} via2", "via2", outer, box[1], outer + 1.2, box[3],
                        TAIL_AVERAGE / len(TAIL_STRAPS) / len(pfet_rows), "average", "tail")

    # substrate ring
    top_edge = tail_well_top + 1.0
    tap_ring(centre, -edge, 0.0, edge, top_edge, "p")

    # assemble and label
    cell, declared = half.mirrored("vco_core", {"tank_p": "tank_n", "tank_n": "tank_p", "left": "right"})
    for polygon in centre.cell.polygons:
        cell.add(polygon.copy())
    if wires is not None:
        wires.extend(declared + centre.wires)
    labels = Drawing("labels")
    # Put the tank ports on the axis at the lower crossings, between the nfet
    # and pfet rows, where the coil's terminals land from above.
    for net in ("tank_p", "tank_n"):
        x0, y0, x1, y1 = crossings[(net, "mid")]
        labels.label(net, "met5", 0.0, (y0 + y1) / 2)
    labels.label("vtune", "met3", 0.0, varactor_top - 0.5)
    labels.label("vbias", "met2", 0.0, sum(vbias_line) / 2)
    gate_track = tail_row["tracks"]["tail_gate/gate"]
    labels.label("tail_gate", "met2", 0.0, (gate_track[1] + gate_track[3]) / 2)
    labels.label("vdd", "met2", 0.0, (vdd_track[1] + vdd_track[3]) / 2)
    labels.label("vss", "met3", sum(ground) / 2, sum(ground_span) / 2)
    labels.label("tail", "met3", 0.0, (tail_track[1] + tail_track[3]) / 2)
    labels.label("vgate_p", "met3", -vgate_inner, varactor_top - 0.5)
    labels.label("vgate_n", "met3", vgate_inner, varactor_top - 0.5)
    for label in labels.cell.labels:
        cell.add(label)
    return cell

