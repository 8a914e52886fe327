"""VCO core."""
from layout.draw import (
    CONTACTED, POLY_ENDCAP, TAP_WIDTH, Drawing, cuts, via_stack,
    mos_row, tap_strip, tap_ring, mim, poly_resistor, interleaved,
    strap, via2_on,
)


def vco_core():
    """The VCO core's left half drawn once and reflected; the centre drawn whole."""
    half = Drawing("vco_core_half")
    centre = Drawing("vco_core_centre")
    gap = 1.0

    # Keep the tank and varactor gate tracks narrow and apart. Most of the
    # wiring capacitance is the fringe between gates and contacts, which the
    # tracks only add to.
    vgate_inner, vgate_outer = 1.6, 2.6
    tank_inner, tank_outer = 4.0, 5.5
    edge = 31.6
    pair_tracks_sd = {"s": (0.05, 1.45), "a": (2.2, 2.8), "b": (4.0, 4.6)}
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
    tank_port_y = (strip_y - 0.1, strip_y + ring + 0.1)
    y = strip_y + ring + 0.8

    # cross-coupled nfet pair
    nfet_rows = []
    for index in range(2):
        if index:
            substrate_strip(y)
            y += ring + 0.8
        row = pair_row(y + POLY_ENDCAP, "nfet", "ABBA" * 4, "vss")
        track = row["tracks"]["vss"]
        half.rect("met2", -edge, track[1], 0, track[3])
        cuts(half, "via1", 0.15, 0.17, -edge, track[1], -edge + ring, track[3], 0.1, 0.085)
        nfet_rows.append(row)
        y = row["top"] + 0.6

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

    # tank crossings above the pairs
    bridge_tank_p = (well_top + 0.4, well_top + 1.0)
    bridge_tank_n = (well_top + 1.6, well_top + 2.2)
    centre.rect("met4", -tank_inner - 0.3, bridge_tank_p[0], tank_outer + 0.3, bridge_tank_p[1])
    centre.rect("met4", -tank_outer - 0.3, bridge_tank_n[0], tank_inner + 0.3, bridge_tank_n[1])
    for x in (-tank_inner, tank_outer):
        cuts(centre, "via3", 0.2, 0.2, x - 0.3, bridge_tank_p[0], x + 0.3, bridge_tank_p[1], 0.09, 0.09)
    for x in (-tank_outer, tank_inner):
        cuts(centre, "via3", 0.2, 0.2, x - 0.3, bridge_tank_n[0], x + 0.3, bridge_tank_n[1], 0.09, 0.09)

    # tank straps, down to the MIM's top plate on metal 4
    pair_bottom = nfet_rows[0]["tracks"]["vss"][1]
    strap(half, -tank_inner, pair_bottom, bridge_tank_n[1])
    strap(half, -tank_outer, pair_bottom, bridge_tank_n[1])
    half.rect("met4", -tank_inner - 0.3, capacitor["top"][1] + 1.0, -tank_inner + 0.3, bridge_tank_p[0] - 0.6)
    cuts(half, "via3", 0.2, 0.2, -tank_inner - 0.3, pair_bottom, -tank_inner + 0.3, bridge_tank_p[0] - 0.6, 0.09, 0.09)
    for row in nfet_rows + pfet_rows:
        via2_on(half, -tank_inner, row["tracks"]["tank_p"])
        via2_on(half, -tank_inner, row["tracks"]["tank_p/gate"])
        via2_on(half, -tank_outer, row["tracks"]["tank_n"])
        via2_on(half, -tank_outer, row["tracks"]["tank_n/gate"])
    half.rect("met4", -edge, tank_port_y[0], -tank_inner + 0.3, tank_port_y[1])

    # tail pfet in the supply's well
    tail_well_bottom = bridge_tank_n[1] + 1.0
    tail_ring = (-11.0, tail_well_bottom + 0.3)
    y = tail_ring[1] + ring + 0.6
    nf = 32
    columns = ["vdd" if k % 2 == 0 else "tail" for k in range(nf + 1)]
    length = len(columns) * CONTACTED + nf * 0.25
    tail_row = mos_row(centre, -length / 2, y + POLY_ENDCAP, "pfet", 15.0, 0.25, columns, ["tail_gate"] * nf,
                       {"vdd": (0.05, 7.3), "tail": (7.65, 14.95)}, {"tail_gate": (0.8, 1.5)})
    vdd_track = tail_row["tracks"]["vdd"]
    centre.rect("met2", tail_ring[0], vdd_track[1], -tail_ring[0], vdd_track[3])
    for x in (tail_ring[0], -tail_ring[0] - ring):
        cuts(centre, "via1", 0.15, 0.17, x, vdd_track[1], x + ring, vdd_track[3], 0.1, 0.085)
    tail_ring_top = tail_row["top"] + 0.5
    tap_ring(centre, tail_ring[0], tail_ring[1], -tail_ring[0], tail_ring_top + ring, "n")
    tail_well_top = tail_ring_top + ring + 0.3
    centre.rect("nwell", tail_ring[0] - 0.3, tail_well_bottom, -tail_ring[0] + 0.3, tail_well_top)

    # tail straps from the tail pfet to the pair's sources
    tail_track = tail_row["tracks"]["tail"]
    for x in (-7.0, 0.0, 7.0):
        strap(centre, x, pfet_rows[0]["tracks"]["tail"][1], tail_track[3])
        via2_on(centre, x, tail_track)
        for row in pfet_rows:
            via2_on(centre, x, row["tracks"]["tail"])

    # substrate ring
    top_edge = tail_well_top + 1.0
    tap_ring(centre, -edge, 0.0, edge, top_edge, "p")

    # assemble and label
    cell = half.mirrored("vco_core")
    for polygon in centre.cell.polygons:
        cell.add(polygon.copy())
    labels = Drawing("labels")
    labels.label("tank_p", "met4", -edge + 0.3, sum(tank_port_y) / 2)
    labels.label("tank_n", "met4", edge - 0.3, sum(tank_port_y) / 2)
    labels.label("vtune", "met3", 0.0, varactor_top - 0.5)
    labels.label("vbias", "met2", 0.0, sum(vbias_line) / 2)
    gate_track = tail_row["tracks"]["tail_gate/gate"]
    labels.label("tail_gate", "met2", 0.0, (gate_track[1] + gate_track[3]) / 2)
    labels.label("vdd", "met2", 0.0, (vdd_track[1] + vdd_track[3]) / 2)
    labels.label("vss", "met1", 0.0, 0.3)
    labels.label("tail", "met3", 0.0, (tail_track[1] + tail_track[3]) / 2)
    labels.label("vgate_p", "met3", -vgate_inner, varactor_top - 0.5)
    labels.label("vgate_n", "met3", vgate_inner, varactor_top - 0.5)
    for label in labels.cell.labels:
        cell.add(label)
    return cell

