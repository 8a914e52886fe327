#!/usr/bin/env python3
"""Draw the clock source's matched cells into build/gds."""
import argparse
import math
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["li", "met1", "met2", "met3", "met4"]

# cut layer, size, spacing, enclosure by the metal below and above
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met1": ("via1", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085, 0.065),
    "met3": ("via3", 0.20, 0.20, 0.09, 0.065),
}

# MOS row dimensions
CONTACTED = 0.33
LICON = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
POLY_ENDCAP = 0.13
PAD_BOTTOM = 0.16
PAD_HEIGHT = 0.33
COLUMN_METAL = 0.26
STUB = 0.34
IMPLANT = 0.125

# tap strips
TAP_WIDTH = 0.6
TAP_PITCH = 0.5


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise ValueError(f"layout: empty {layer} rectangle at ({x0}, {y0})")
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def label(self, text, metal, x, y):
        number, kind = LABELS[metal]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    def mirrored(self, name):
        """A copy of the cell with each shape also reflected about x = 0."""
        whole = gdstk.Cell(name)
        for polygon in self.cell.polygons:
            whole.add(polygon.copy())
            whole.add(polygon.copy().mirror((0, 0), (0, 1)))
        return whole


def cuts(draw, layer, size, spacing, x0, y0, x1, y1, enclose_x, enclose_y):
    """Fill a box with as many cuts as fit, centred."""
    pitch = size + spacing
    counts = []
    for low, high, enclose in ((x0, x1, enclose_x), (y0, y1, enclose_y)):
        room = high - low - 2 * enclose - size
        if room < -1e-6:
            raise ValueError(f"layout: no room for {layer} in ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
        counts.append(int(math.floor(room / pitch + 1e-6)) + 1)
    starts = [(x0 + x1 - (counts[0] - 1) * pitch - size) / 2, (y0 + y1 - (counts[1] - 1) * pitch - size) / 2]
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = starts[0] + i * pitch
            y = starts[1] + j * pitch
            draw.rect(layer, x, y, x + size, y + size)


def via_stack(draw, x0, y0, x1, y1, bottom, top):
    """Metals from bottom to top over a box, joined by cut arrays."""
    low, high = METALS.index(bottom), METALS.index(top)
    for metal in METALS[low:high + 1]:
        draw.rect(metal, x0, y0, x1, y1)
    for metal in METALS[low:high]:
        layer, size, spacing, below, above = CUTS[metal]
        enclose = max(below, above)
        cuts(draw, layer, size, spacing, x0, y0, x1, y1, enclose, enclose)


def groups(nets):
    """Runs of equal neighbours as (first, last, net)."""
    runs = []
    for index, net in enumerate(nets):
        if runs and runs[-1][2] == net:
            runs[-1][1] = index
        else:
            runs.append([index, index, net])
    return runs


def mos_row(draw, x0, y0, device, width, length, columns, gates, tracks, gate_tracks):
    """A row of fingers on one diffusion, gates contacted above it.

    columns holds the net of each source or drain and gates the net of each
    finger. tracks and gate_tracks give the second-metal track of a net, as
    (bottom, top) above the diffusion's bottom edge and above its top edge.
    A gate whose net has no track is a dummy, tied to the column beside it.
    Returns the track boxes by net and the row's extent.
    """
    if len(columns) != len(gates) + 1:
        raise ValueError("layout: a row needs one more column than gates")
    pitch = length + CONTACTED
    top = y0 + width
    right = x0 + len(columns) * CONTACTED + len(gates) * length
    centres = [x0 + CONTACTED / 2 + k * pitch for k in range(len(columns))]

    # diffusion and implant
    draw.rect("diff", x0, y0, right, top)
    implant = "nsdm" if device == "nfet" else "psdm"
    draw.rect(implant, x0 - IMPLANT, y0 - IMPLANT, right + IMPLANT, top + IMPLANT)

    # contact every source and drain
    count = int(math.floor((width - 0.12 - LICON) / LICON_PITCH + 1e-6)) + 1
    first = y0 + (width - (count - 1) * LICON_PITCH - LICON) / 2
    for x, net in zip(centres, columns):
        for j in range(count):
            draw.rect("licon", x - LICON / 2, first + j * LICON_PITCH, x + LICON / 2, first + j * LICON_PITCH + LICON)
        draw.rect("li", x - LICON / 2, y0 - 0.02, x + LICON / 2, top + 0.02)
        low, high = tracks.get(net, (0.0, width))
        draw.rect("met1", x - COLUMN_METAL / 2, y0 + low, x + COLUMN_METAL / 2, y0 + high)
        cuts(draw, "mcon", 0.17, MCON_PITCH - 0.17, x - LICON / 2, y0 + low, x + LICON / 2, y0 + high, 0.0, 0.06)
        if net in tracks:
            cuts(draw, "via1", 0.15, 0.17, x - COLUMN_METAL / 2, y0 + low, x + COLUMN_METAL / 2, y0 + high, 0.055, 0.085)

    # gates and their contacts
    draw.rect("npc", x0 - 0.1, top + PAD_BOTTOM - 0.02, right + 0.1, top + PAD_BOTTOM + PAD_HEIGHT + 0.02)
    pad_low, pad_high = top + PAD_BOTTOM, top + PAD_BOTTOM + PAD_HEIGHT
    for k in range(len(gates)):
        left = x0 + CONTACTED + k * pitch
        draw.rect("poly", left, y0 - POLY_ENDCAP, left + length, pad_low)
    for first_gate, last_gate, net in groups(gates):
        left = x0 + CONTACTED + first_gate * pitch
        right_edge = left + (last_gate - first_gate) * pitch + length
        if first_gate == last_gate:
            middle = (left + right_edge) / 2
            half = max(length, PAD_HEIGHT) / 2
            draw.rect("poly", middle - half, pad_low, middle + half, pad_high)
            contacts = [middle]
        else:
            draw.rect("poly", left, pad_low, right_edge, pad_high)
            contacts = centres[first_gate + 1:last_gate + 1]
        for x in contacts:
            draw.rect("licon", x - LICON / 2, top + 0.24, x + LICON / 2, top + 0.41)
            draw.rect("mcon", x - LICON / 2, top + 0.24, x + LICON / 2, top + 0.41)
        draw.rect("li", contacts[0] - 0.185, top + 0.24, contacts[-1] + 0.185, top + 0.41)
        draw.rect("met1", contacts[0] - 0.145, top + 0.21, contacts[-1] + 0.145, top + 0.44)
        hub = contacts[len(contacts) // 2]
        if net in gate_tracks:
            low, high = gate_tracks[net]
            draw.rect("met1", hub - STUB / 2, top + 0.21, hub + STUB / 2, top + high)
            cuts(draw, "via1", 0.15, 0.17, hub - STUB / 2, top + low, hub + STUB / 2, top + high, 0.085, 0.085)
        elif first_gate == 0 and columns[0] == net:
            column = centres[0]
            draw.rect("met1", column - COLUMN_METAL / 2, y0, column + COLUMN_METAL / 2, top + 0.44)
            draw.rect("met1", column - COLUMN_METAL / 2, top + 0.21, contacts[0] + 0.145, top + 0.44)
        elif last_gate == len(gates) - 1 and columns[-1] == net:
            column = centres[-1]
            draw.rect("met1", column - COLUMN_METAL / 2, y0, column + COLUMN_METAL / 2, top + 0.44)
            draw.rect("met1", contacts[-1] - 0.145, top + 0.21, column + COLUMN_METAL / 2, top + 0.44)
        else:
            raise ValueError(f"layout: gate net {net} has no track and is no dummy at a row end")

    # second-metal tracks
    boxes = {}
    for net, (low, high) in tracks.items():
        boxes[net] = [x0, y0 + low, right, y0 + high]
    for net, (low, high) in gate_tracks.items():
        boxes.setdefault(f"{net}/gate", [x0, top + low, right, top + high])
    for box in boxes.values():
        draw.rect("met2", *box)
    highest = max([top + PAD_BOTTOM + PAD_HEIGHT] + [top + high for _, high in gate_tracks.values()])
    return {"tracks": boxes, "left": x0, "right": right, "bottom": y0 - POLY_ENDCAP, "top": highest,
            "diffusion": (x0, y0, right, top)}


def tap_strip(draw, x0, y0, x1, y1, kind, contacts=None):
    """A tap with first metal over it; contacts only within the given span."""
    draw.rect("tap", x0, y0, x1, y1)
    draw.rect("psdm" if kind == "p" else "nsdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    draw.rect("li", x0, y0, x1, y1)
    draw.rect("met1", x0, y0, x1, y1)
    cx0, cy0, cx1, cy1 = contacts or (x0, y0, x1, y1)
    cuts(draw, "licon", LICON, TAP_PITCH - LICON, cx0, cy0, cx1, cy1, 0.12, 0.12)
    cuts(draw, "mcon", 0.17, TAP_PITCH - 0.17, cx0, cy0, cx1, cy1, 0.06, 0.06)


def tap_ring(draw, x0, y0, x1, y1, kind):
    """Four tap strips around a box, given by its outer edge."""
    w = TAP_WIDTH
    tap_strip(draw, x0, y0, x1, y0 + w, kind)
    tap_strip(draw, x0, y1 - w, x1, y1, kind)
    tap_strip(draw, x0, y0 + w, x0 + w, y1 - w, kind, (x0, y0 + w + 0.1, x0 + w, y1 - w - 0.1))
    tap_strip(draw, x1 - w, y0 + w, x1, y1 - w, kind, (x1 - w, y0 + w + 0.1, x1, y1 - w - 0.1))


def mim(draw, x0, y0, width, length):
    """cap_mim_m3_1: the bottom plate on metal 3, the top plate on metal 4."""
    draw.rect("capm", x0, y0, x0 + width, y0 + length)
    draw.rect("met3", x0 - 0.2, y0 - 0.2, x0 + width + 0.2, y0 + length + 0.2)
    draw.rect("met4", x0 + 0.195, y0 + 0.195, x0 + width - 0.195, y0 + length - 0.195)
    cuts(draw, "via3", 0.2, 0.2, x0 + 0.4, y0 + 0.4, x0 + width - 0.4, y0 + length - 0.4, 0.0, 0.0)
    return {"bottom": (x0 - 0.2, y0 - 0.2, x0 + width + 0.2, y0 + length + 0.2),
            "top": (x0 + 0.195, y0 + 0.195, x0 + width - 0.195, y0 + length - 0.195)}


def poly_resistor(draw, x, y0, length):
    """res_high_po 0.35 um wide, upright, from its bottom edge; returns its two heads' metal."""
    head = 2.08
    body_low, body_high = y0 + head, y0 + head + length
    top = body_high + head
    draw.rect("poly", x - 0.175, y0, x + 0.175, top)
    draw.rect("polyres", x - 0.175, body_low, x + 0.175, body_high)
    draw.rect("rpm", x - 0.635, y0 - 0.2, x + 0.635, top + 0.2)
    draw.rect("psdm", x - 0.285, y0 - 0.11, x + 0.285, top + 0.11)
    draw.rect("npc", x - 0.27, y0 - 0.095, x + 0.27, top + 0.095)
    heads = []
    for low, high in ((y0 + 0.08, body_low), (body_high, top - 0.08)):
        draw.rect("licon", x - 0.095, low, x + 0.095, high)
    for low, high in ((y0, body_low + 0.08), (body_high - 0.08, top)):
        draw.rect("li", x - 0.175, low, x + 0.175, high)
    for low, high in ((y0 + 0.03, body_low + 0.055), (body_high - 0.055, top - 0.03)):
        draw.rect("met1", x - 0.175, low, x + 0.175, high)
        cuts(draw, "mcon", 0.17, 0.19, x - 0.175, low, x + 0.175, high, 0.0, 0.06)
        heads.append((x - 0.175, low, x + 0.175, high))
    return heads


def interleaved(units, drains, gate_nets, source):
    """Columns and gates for a pair's units (A or B), with a dummy at each end."""
    columns = [source, source]
    gates = [source]
    for unit in units:
        columns += [drains[unit], source]
        gates += [gate_nets[unit], gate_nets[unit]]
    columns.append(source)
    gates.append(source)
    return columns, gates


def strap(draw, x, y0, y1, width=0.6):
    draw.rect("met3", x - width / 2, y0, x + width / 2, y1)


def via2_on(draw, x, box, width=0.6):
    cuts(draw, "via2", 0.2, 0.2, x - width / 2, box[1], x + width / 2, box[3], 0.1, 0.085)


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


def doubler_core():
    """The doubler's left half drawn once and reflected; the gate crossings and cascode drawn whole."""
    half = Drawing("doubler_core_half")
    centre = Drawing("doubler_core_centre")
    gap = 1.0
    ring = TAP_WIDTH
    edge = 18.6

    # gate straps, inner on the left is gp, outer on the left is gn
    gate_inner, gate_outer = 2.0, 3.4
    pair_width = 3.75
    pair_tracks_sd = {"tail": (0.05, 1.45), "mid": (2.25, 3.7)}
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
    half.rect("met4", -edge, input_y - 0.3, capacitor["top"][0] + 1.0, input_y + 0.3)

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
    pair_mid = pair["tracks"]["mid"]
    cascode_mid = cascode["tracks"]["mid"]
    strap(centre, 0.0, pair_mid[1], cascode_mid[3])
    via2_on(centre, 0.0, pair_mid)
    via2_on(centre, 0.0, cascode_mid)

    # substrate ring
    top_edge = cascode["top"] + 0.6 + ring
    tap_ring(centre, -edge, 0.0, edge, top_edge, "p")

    # assemble and label
    cell = half.mirrored("doubler_core")
    for polygon in centre.cell.polygons:
        cell.add(polygon.copy())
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


CELLS = {"vco_core": vco_core, "doubler_core": doubler_core}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=sorted(CELLS), help="cells to draw")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"), help="output folder")
    args = parser.parse_args()
    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        if name not in CELLS:
            raise SystemExit(f"layout: no drawing for {name}")
        print(f"layout: drawing {name}", file=sys.stderr, flush=True)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(CELLS[name]())
        path = folder / f"{name}.gds"
        library.write_gds(path)
        print(f"layout: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}", file=sys.stderr)


if __name__ == "__main__":
    main()
