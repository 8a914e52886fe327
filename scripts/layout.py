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
    # Snap the first cut and each next one, so that every cut keeps its size
    # wherever the box's centre falls between grid points.
    starts = [snap((x0 + x1 - (counts[0] - 1) * pitch - size) / 2), snap((y0 + y1 - (counts[1] - 1) * pitch - size) / 2)]
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = snap(starts[0] + i * pitch)
            y = snap(starts[1] + j * pitch)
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


# Cap bank
BANK_ORDER = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]
BANK_PITCH = 19.0
BANK_LINES = ["bit0", "bit1", "bit2", "bit3", "supply0", "supply1", "supply2", "supply3", "vss"]
LINE_FIRST, LINE_PITCH, LINE_WIDTH = 1.0, 0.7, 0.35

# cell-local places, in the tank_p half
SWITCH_LEFT, SWITCH_RIGHT = 1.0, 17.0
GATE_RAIL = (0.53, 0.82)
INNER_RAIL = (1.1, 1.5)
DEVICE_X, DEVICE_Y = 2.0, 7.6
PULL_RAIL = (4.15, 4.45)
CELL_TAP = (5.0, 5.6)
BAR_FIRST, BAR_PITCH, BAR_Y = 10.35, 0.85, 7.6
MID_LINE = (8.9, 9.25)
TAP_LINE = (10.05, 10.4)
TAP_RAIL = (17.65, 17.95)
MID_RAIL = (18.25, 18.55)
MIM_X, MIM_Y, MIM_SIZE = 1.0, 24.7, 8.7
INNER_STRAP = (2.45, 3.0)
BUS = (34.3, 35.8)
BUS_STRAP = (4.85, 5.85)


def line_box(net):
    """A bit or supply line's span in y, in the tank_p half."""
    low = LINE_FIRST + LINE_PITCH * BANK_LINES.index(net)
    return low, low + LINE_WIDTH


def via1_on(draw, x0, x1, y0, y1):
    cuts(draw, "via1", 0.15, 0.17, x0, y0, x1, y1, 0.055, 0.085)


def add_shapes(target, source, dx=0.0, mirror=False):
    """Copy a drawing's shapes into a cell, moved by dx, and reflected about y = 0 if asked."""
    for polygon in source.cell.polygons:
        copy = polygon.copy()
        if mirror:
            copy.mirror((0, 0), (1, 0))
        target.add(copy.translate(dx, 0))


def bar_field(draw, chain, supply, special, special_line):
    """Eight bars of one half's dividers, joined as a serpentine.

    chain holds each bar's body length. The first bar's near end is on the
    supply line and the last's on vss. The near joint named by special is the
    divider's tap and goes to the given line.
    """
    heads = []
    for index, length in enumerate(chain, start=1):
        x = BAR_FIRST + BAR_PITCH * index
        heads.append((x, poly_resistor(draw, x, BAR_Y, length)))

    # fill implants between the bars
    for (x, near_far), (next_x, next_heads), length, next_length in zip(heads, heads[1:], chain, chain[1:]):
        top = BAR_Y + 2 * 2.08 + min(length, next_length)
        draw.rect("psdm", x, BAR_Y - 0.11, next_x, top + 0.11)
        draw.rect("npc", x, BAR_Y - 0.095, next_x, top + 0.095)

    # join the bars, far ends first
    for index in range(len(heads) - 1):
        (x, (near, far)), (next_x, (next_near, next_far)) = heads[index], heads[index + 1]
        if index % 2 == 0:
            draw.rect("met1", far[0], max(far[1], next_far[1]), next_far[2], min(far[3], next_far[3]))
        else:
            top = special_line[1] if index == special and special_line[1] > near[3] else near[3]
            draw.rect("met1", near[0], near[1], next_near[2], top)
            if index == special:
                via1_on(draw, near[0], next_near[2], *special_line)

    # ends on the supply and vss lines
    for (x, (near, _)), net in ((heads[0], supply), (heads[-1], "vss")):
        low, high = line_box(net)
        draw.rect("met1", near[0], low, near[2], near[3])
        cuts(draw, "via1", 0.15, 0.17, near[0], low, near[2], high, 0.1, 0.085)


def bank_half(bit, dummy):
    """The tank_p half of a unit cell; the cell is this and its reflection."""
    half = Drawing("bank_half")

    # MIM and its strap to the tank bus
    capacitor = mim(half, MIM_X, MIM_Y, MIM_SIZE, MIM_SIZE)
    half.rect("met3", INNER_STRAP[0], DEVICE_Y + 0.1, INNER_STRAP[1], capacitor["bottom"][1] + 0.1)
    if dummy:
        # Tie both plates to vss, so that LVS drops the dummy.
        half.rect("met4", INNER_STRAP[0], MIM_Y - 1.1, INNER_STRAP[1], capacitor["top"][1] + 0.1)
        cuts(half, "via3", 0.2, 0.2, INNER_STRAP[0], MIM_Y - 1.1, INNER_STRAP[1], MIM_Y - 0.6, 0.09, 0.09)
        via_stack(half, INNER_STRAP[0], DEVICE_Y + 0.1, INNER_STRAP[1], DEVICE_Y + 0.6, "met1", "met3")
        low, high = line_box("vss")
        half.rect("met1", INNER_STRAP[0], low, INNER_STRAP[1], DEVICE_Y + 0.6)
        via1_on(half, INNER_STRAP[0], INNER_STRAP[1], low, high)
        return half
    half.rect("met4", BUS_STRAP[0], capacitor["top"][3] - 0.2, BUS_STRAP[1], BUS[0] + 0.2)

    # switch side: the inner node up to the MIM's bottom plate
    half.rect("met1", INNER_RAIL[0], 0.11, INNER_RAIL[1], DEVICE_Y + 0.6)
    via_stack(half, INNER_RAIL[0] - 0.05, DEVICE_Y + 0.1, INNER_RAIL[1] + 0.05, DEVICE_Y + 0.6, "met1", "met3")

    # pull-down and clamp: one 1 um finger, then two for the clamp
    row = mos_row(half, DEVICE_X, DEVICE_Y, "nfet", 1.0, 0.15, ["vss", "inner", "supply", "inner"],
                  ["bit", "tap", "tap"], {}, {"bit": (0.8, 1.15), "tap": (1.45, 1.8)})
    centres = [DEVICE_X + CONTACTED / 2 + k * (CONTACTED + 0.15) for k in range(4)]
    for x in (centres[1], centres[3]):
        half.rect("met2", x - 0.185, DEVICE_Y, x + 0.185, DEVICE_Y + 1.0)
        via1_on(half, x - COLUMN_METAL / 2, x + COLUMN_METAL / 2, DEVICE_Y, DEVICE_Y + 1.0)
        cuts(half, "via2", 0.2, 0.2, x - 0.185, DEVICE_Y, x + 0.185, DEVICE_Y + 1.0, 0.085, 0.085)
    half.rect("met3", INNER_RAIL[0] - 0.05, DEVICE_Y + 0.1, centres[3] + 0.2, DEVICE_Y + 0.9)
    for x, net in ((centres[0], "vss"), (centres[2], f"supply{bit}")):
        low, high = line_box(net)
        half.rect("met1", x - COLUMN_METAL / 2, low, x + COLUMN_METAL / 2, DEVICE_Y)
        via1_on(half, x - COLUMN_METAL / 2, x + COLUMN_METAL / 2, low, high)

    # pull-down gate down to its bit line
    bit_track = row["tracks"]["bit/gate"]
    half.rect("met2", bit_track[2], bit_track[1], PULL_RAIL[1], bit_track[3])
    low, high = line_box(f"bit{bit}")
    half.rect("met1", PULL_RAIL[0], low, PULL_RAIL[1], bit_track[3])
    via1_on(half, PULL_RAIL[0], PULL_RAIL[1], bit_track[1], bit_track[3])
    via1_on(half, PULL_RAIL[0], PULL_RAIL[1], low, high)

    # clamp gate along the tap line to the axis crossing
    half.rect("met2", DEVICE_X, TAP_LINE[0], TAP_RAIL[1], TAP_LINE[1])

    # substrate tap beside the devices
    tap_strip(half, CELL_TAP[0], DEVICE_Y - 0.2, CELL_TAP[1], DEVICE_Y + 1.0, "p")
    low, high = line_box("vss")
    half.rect("met1", CELL_TAP[0], low, CELL_TAP[1], DEVICE_Y - 0.2)
    via1_on(half, CELL_TAP[0], CELL_TAP[1], low, high)

    # bar to the inner node, its far end up to the MIM's bottom plate
    near, far = poly_resistor(half, BAR_FIRST, BAR_Y, 20.0)
    half.rect("psdm", BAR_FIRST, BAR_Y - 0.11, BAR_FIRST + BAR_PITCH, BAR_Y + 2 * 2.08 + 20.0 + 0.11)
    half.rect("npc", BAR_FIRST, BAR_Y - 0.095, BAR_FIRST + BAR_PITCH, BAR_Y + 2 * 2.08 + 20.0 + 0.095)
    via1_on(half, near[0], near[2], *MID_LINE)
    stack = (BAR_FIRST - 0.25, far[1] + 0.4, BAR_FIRST + 0.25, far[1] + 0.9)
    via_stack(half, *stack, "met1", "met3")
    half.rect("met3", capacitor["bottom"][2] - 0.1, stack[1], stack[2], stack[3])
    half.rect("met2", BAR_FIRST - 0.175, MID_LINE[0], MID_RAIL[1], MID_LINE[1])
    return half


def bank_cell(bit, dummy=False):
    """A unit cell, its tank_p half above y = 0; dummy cells hold their MIMs alone."""
    cell = gdstk.Cell("bank_cell")
    half = bank_half(bit, dummy)
    add_shapes(cell, half)
    add_shapes(cell, half, mirror=True)
    if dummy:
        return cell

    # dividers, supply and bias above the axis, clamp bias below
    fields = Drawing("fields")
    bar_field(fields, [22.0] * 4 + [18.0] * 4, f"supply{bit}", 3, MID_LINE)
    add_shapes(cell, fields)
    fields = Drawing("fields")
    bar_field(fields, [22.0] * 8, f"supply{bit}", 5, TAP_LINE)
    add_shapes(cell, fields, mirror=True)

    # switch on the axis, its gate across both halves to the bit lines
    axis = Drawing("axis")
    axis.rect("diff", SWITCH_LEFT, -0.405, SWITCH_RIGHT, 0.405)
    axis.rect("nsdm", SWITCH_LEFT - IMPLANT, -0.405 - IMPLANT, SWITCH_RIGHT + IMPLANT, 0.405 + IMPLANT)
    axis.rect("poly", GATE_RAIL[0] - 0.02, -0.075, SWITCH_RIGHT + POLY_ENDCAP, 0.075)
    axis.rect("poly", GATE_RAIL[0] - 0.02, -0.165, GATE_RAIL[1] + 0.02, 0.165)
    axis.rect("npc", GATE_RAIL[0] - 0.04, -0.185, GATE_RAIL[1] + 0.04, 0.185)
    axis.rect("licon", 0.59, -0.085, 0.76, 0.085)
    axis.rect("li", 0.59, -0.165, 0.76, 0.165)
    axis.rect("mcon", 0.59, -0.085, 0.76, 0.085)
    low, high = line_box(f"bit{bit}")
    axis.rect("met1", GATE_RAIL[0], -high, GATE_RAIL[1], high)
    for sign in (1, -1):
        via1_on(axis, GATE_RAIL[0], GATE_RAIL[1], *sorted((sign * low, sign * high)))
        inner = sorted((sign * 0.155, sign * 0.325))
        cuts(axis, "licon", LICON, LICON_PITCH - LICON, SWITCH_LEFT, inner[0], SWITCH_RIGHT, inner[1], 0.06, 0.0)
        axis.rect("li", SWITCH_LEFT, inner[0], SWITCH_RIGHT, inner[1])
        cuts(axis, "mcon", 0.17, 0.19, SWITCH_LEFT, inner[0], SWITCH_RIGHT, inner[1], 0.06, 0.0)
        axis.rect("met1", SWITCH_LEFT, sign * 0.11, SWITCH_RIGHT, sign * 0.37)

    # tap and mid across the axis
    axis.rect("met1", TAP_RAIL[0], -TAP_LINE[1], TAP_RAIL[1], TAP_LINE[1])
    axis.rect("met1", MID_RAIL[0], -MID_LINE[1], MID_RAIL[1], MID_LINE[1])
    for sign in (1, -1):
        via1_on(axis, TAP_RAIL[0], TAP_RAIL[1], *sorted((sign * TAP_LINE[0], sign * TAP_LINE[1])))
        via1_on(axis, MID_RAIL[0], MID_RAIL[1], *sorted((sign * MID_LINE[0], sign * MID_LINE[1])))
    add_shapes(cell, axis)
    return cell


DRIVER_TRACK_PITCH = 0.55
GATE_TRACK_PITCH = 0.65


def gate_block(draw, x0, bottom, rows, gate_nets, track_nets):
    """Rows of fingers side by side with their tops aligned, gates contacted above.

    rows holds (device, finger width, columns, gates, gap before the row).
    Each column drops on first metal to its net's track below the rows; the
    gate tracks run above. An n tap beside the last pfet row ties the well.
    Returns the tracks by net, the gate tracks by net and the block's top.
    """
    tallest = max(row[1] for row in rows)
    floor = bottom + 0.85 + DRIVER_TRACK_PITCH * (len(track_nets) - 1)
    top = floor + tallest
    gate_tracks = {net: (0.8 + GATE_TRACK_PITCH * i, 1.15 + GATE_TRACK_PITCH * i) for i, net in enumerate(gate_nets)}
    track_y = {net: (floor - 0.85 - DRIVER_TRACK_PITCH * i, floor - 0.5 - DRIVER_TRACK_PITCH * i)
               for i, net in enumerate(track_nets)}

    # rows and their columns down to the tracks
    x = x0
    spans = {}
    pfet_rows = []
    for device, width, columns, gates, gap in rows:
        x += gap
        y0 = top - width
        drawn = mos_row(draw, x, y0, device, width, 0.15, columns, gates, {}, gate_tracks)
        if device == "pfet":
            pfet_rows.append(drawn)
        for k, net in enumerate(columns):
            centre = x + CONTACTED / 2 + k * (CONTACTED + 0.15)
            low, high = track_y[net]
            draw.rect("met1", centre - COLUMN_METAL / 2, low, centre + COLUMN_METAL / 2, y0)
            via1_on(draw, centre - COLUMN_METAL / 2, centre + COLUMN_METAL / 2, low, high)
            span = spans.setdefault(net, [centre, centre])
            span[0], span[1] = min(span[0], centre), max(span[1], centre)
        x = drawn["right"]
    right = x

    # tracks, and gate tracks across the gaps
    tracks = {}
    for net, (low, high) in track_y.items():
        tracks[net] = [spans[net][0] - 0.2, low, spans[net][1] + 0.2, high]
        draw.rect("met2", *tracks[net])
    gates = {}
    for net, (low, high) in gate_tracks.items():
        gates[net] = [x0, top + low, right, top + high]
        draw.rect("met2", *gates[net])

    # n tap and well
    tap_x = right + 0.6
    tap_strip(draw, tap_x, bottom, tap_x + TAP_WIDTH, top, "n")
    low, high = track_y["vdd"]
    tracks["vdd"][2] = tap_x + TAP_WIDTH
    draw.rect("met2", *tracks["vdd"])
    via1_on(draw, tap_x, tap_x + TAP_WIDTH, low, high)
    well_left = pfet_rows[0]["left"] - 0.4
    draw.rect("nwell", well_left, bottom - 0.4, tap_x + TAP_WIDTH + 0.4, top + 0.9)
    block_top = top + max(high for _, high in gate_tracks.values())
    return {"tracks": tracks, "gates": gates, "top": block_top, "right": tap_x + TAP_WIDTH + 0.4}


def bit_rows(bit):
    """Inverters and NOR of one bit: nfet fingers of half the pfet width, scaled with the bit's cell count."""
    scale = 2 ** bit
    nfet = ["bandb", "vss", "bit", "vss", "bit", "vss", "supply", "vss", "supply", "vss"]
    nfet_gates = ["band"] + ["bandb"] * 4 + ["enb"] * 2 + ["band"] * 2
    pfet = ["bandb", "vdd", "bit", "vdd", "bit", "vdd", "norm", "vdd", "norm", "vdd"]
    pfet_gates = ["band"] + ["bandb"] * 4 + ["enb"] * 4
    nor = ["norm", "supply", "norm", "supply", "norm"]
    return [("nfet", 0.5 * scale, nfet, nfet_gates, 0.0), ("pfet", 1.0 * scale, pfet, pfet_gates, 1.2),
            ("pfet", 1.0 * scale, nor, ["band"] * 4, 0.7)]


def driver_height(rows, gate_count, track_count):
    return 0.85 + DRIVER_TRACK_PITCH * (track_count - 1) + max(row[1] for row in rows) + 1.15 + GATE_TRACK_PITCH * (gate_count - 1)


def cap_bank():
    """Fifteen unit cells in one row with a dummy at each end, the bit drivers at the left end."""
    top_cell = gdstk.Cell("cap_bank")
    labels = Drawing("labels")
    row_end = BANK_PITCH * (len(BANK_ORDER) + 2)

    # unit cells and dummies
    places = []
    for slot in range(len(BANK_ORDER) + 2):
        x = BANK_PITCH * slot
        if 0 < slot <= len(BANK_ORDER):
            bit = BANK_ORDER[slot - 1]
            cell = bank_cell(bit)
            name = f"xcell{slot}_bit{bit}"
            places.append((name, x, bit))
            labels.label(f"{name}_inner_p", "met3", x + sum(INNER_STRAP) / 2, MIM_Y - 1.0)
            labels.label(f"{name}_inner_n", "met3", x + sum(INNER_STRAP) / 2, -(MIM_Y - 1.0))
            labels.label(f"{name}_tap", "met2", x + 7.0, sum(TAP_LINE) / 2)
        else:
            cell = bank_cell(0, dummy=True)
        for polygon in cell.polygons:
            top_cell.add(polygon.copy().translate(x, 0))

    # tank buses, bit and supply lines
    spine = Drawing("spine")
    spine_x = {net: -0.8 - 0.6 * i for i, net in enumerate(BANK_LINES)}
    spine_left = min(spine_x.values()) - 0.4
    for sign in (1, -1):
        spine.rect("met4", 0.0, sign * BUS[0], row_end, sign * BUS[1])
        for net in BANK_LINES:
            low, high = sorted(sign * y for y in line_box(net))
            spine.rect("met2", spine_left, low, row_end, high)
            via1_on(spine, spine_x[net] - 0.15, spine_x[net] + 0.15, low, high)

    # bit drivers and enable inverter beyond the spine
    driver_right = spine_left - 0.6
    blocks = {bit: bit_rows(bit) for bit in range(4)}
    enable = [("nfet", 2.0, ["enb", "vss"], ["en"], 0.0), ("pfet", 4.0, ["enb", "vdd"], ["en"], 1.2)]
    block_width = max(
        sum(row[4] + len(row[2]) * CONTACTED + len(row[3]) * 0.15 for row in rows) + 1.6
        for rows in list(blocks.values()) + [enable])
    rail_x = {"vdd": driver_right - block_width - 1.8, "enb": driver_right - block_width - 1.2,
              "bandb": driver_right - block_width - 0.6}
    block_x = driver_right - block_width
    drivers = Drawing("drivers")
    bit_tracks = ["bit", "bandb", "supply", "norm", "vss", "vdd"]
    placed = []
    y = BUS[1] - driver_height(blocks[3], 3, 6) - driver_height(blocks[2], 3, 6) - 1.8
    for bit in (2, 3):
        block = gate_block(drivers, block_x, y, blocks[bit], ["band", "bandb", "enb"], bit_tracks)
        placed.append((bit, block))
        y = block["top"] + 1.8
    y = -LINE_FIRST - LINE_PITCH * len(BANK_LINES) - 1.0
    for bit in (1, 0):
        y -= driver_height(blocks[bit], 3, 6)
        block = gate_block(drivers, block_x, y, blocks[bit], ["band", "bandb", "enb"], bit_tracks)
        placed.append((bit, block))
        y -= 1.8
    y -= driver_height(enable, 1, 3)
    enable_block = gate_block(drivers, block_x, y, enable, ["en"], ["enb", "vss", "vdd"])
    bottom_edge = y

    # driver outputs to the spine, the spine along the lines
    reach = {net: [-line_box(net)[1], line_box(net)[1]] for net in BANK_LINES}
    for bit, block in placed:
        for local, net in (("bit", f"bit{bit}"), ("supply", f"supply{bit}"), ("vss", "vss")):
            track = block["tracks"][local]
            drivers.rect("met2", track[0], track[1], spine_x[net] + 0.15, track[3])
            via1_on(drivers, spine_x[net] - 0.15, spine_x[net] + 0.15, track[1], track[3])
            reach[net] = [min(reach[net][0], track[1]), max(reach[net][1], track[3])]
        labels.label(f"band{bit}", "met2", block["gates"]["band"][0] + 0.2, sum(block["gates"]["band"][1::2]) / 2)
        bandb = block["tracks"]["bandb"]
        labels.label(f"bandb{bit}", "met2", bandb[0] + 0.1, (bandb[1] + bandb[3]) / 2)
        norm = block["tracks"]["norm"]
        labels.label(f"norm{bit}", "met2", norm[0] + 0.1, (norm[1] + norm[3]) / 2)

        # bandb from the drains to the gates, enb and vdd to their rails
        gate = block["gates"]["bandb"]
        drivers.rect("met2", rail_x["bandb"] - 0.15, bandb[1], bandb[0], bandb[3])
        drivers.rect("met2", rail_x["bandb"] - 0.15, gate[1], gate[0], gate[3])
        drivers.rect("met1", rail_x["bandb"] - 0.15, bandb[1], rail_x["bandb"] + 0.15, gate[3])
        via1_on(drivers, rail_x["bandb"] - 0.15, rail_x["bandb"] + 0.15, bandb[1], bandb[3])
        via1_on(drivers, rail_x["bandb"] - 0.15, rail_x["bandb"] + 0.15, gate[1], gate[3])
        for net, box in (("enb", block["gates"]["enb"]), ("vdd", block["tracks"]["vdd"])):
            drivers.rect("met2", rail_x[net] - 0.15, box[1], box[0], box[3])
            via1_on(drivers, rail_x[net] - 0.15, rail_x[net] + 0.15, box[1], box[3])
    for net in ("enb", "vdd"):
        box = enable_block["tracks"][net]
        drivers.rect("met2", rail_x[net] - 0.15, box[1], box[0], box[3])
        via1_on(drivers, rail_x[net] - 0.15, rail_x[net] + 0.15, box[1], box[3])
    vss = enable_block["tracks"]["vss"]
    drivers.rect("met2", vss[0], vss[1], spine_x["vss"] + 0.15, vss[3])
    via1_on(drivers, spine_x["vss"] - 0.15, spine_x["vss"] + 0.15, vss[1], vss[3])
    en = enable_block["gates"]["en"]
    labels.label("en", "met2", en[0] + 0.2, (en[1] + en[3]) / 2)
    tops = [block["top"] for _, block in placed]
    for net in ("enb", "vdd"):
        drivers.rect("met1", rail_x[net] - 0.15, enable_block["tracks"][net][1], rail_x[net] + 0.15, max(tops))
    labels.label("enb", "met1", rail_x["enb"], 0.0)
    labels.label("vdd", "met1", rail_x["vdd"], 0.0)

    # substrate ring
    ring_top = max(BUS[1], max(tops)) + 1.0
    ring_bottom = min(-BUS[1], bottom_edge - 0.4) - 1.0
    ring_left = rail_x["vdd"] - 1.2
    reach["vss"] = [ring_bottom, ring_top]
    for net in BANK_LINES:
        spine.rect("met1", spine_x[net] - 0.15, reach[net][0] - 0.3 * (net == "vss"), spine_x[net] + 0.15,
                   reach[net][1] + 0.3 * (net == "vss"))
        labels.label(net, "met1", spine_x[net], 0.0)
    tap_ring(spine, ring_left - TAP_WIDTH, ring_bottom - TAP_WIDTH, row_end + 1.0, ring_top + TAP_WIDTH, "p")

    # assemble and label
    for drawing in (spine, drivers):
        add_shapes(top_cell, drawing)
    labels.label("tank_p", "met4", 1.0, sum(BUS) / 2)
    labels.label("tank_n", "met4", 1.0, -sum(BUS) / 2)
    for label in labels.cell.labels:
        top_cell.add(label)
    return top_cell


CELLS = {"vco_core": vco_core, "doubler_core": doubler_core, "cap_bank": cap_bank}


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
