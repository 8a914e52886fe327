"""Shared drawing primitives."""
import math

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# cut layer, size, spacing, enclosure by the metal below and above
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met1": ("via1", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085, 0.065),
    "met3": ("via3", 0.20, 0.20, 0.09, 0.065),
    "met4": ("via4", 0.80, 0.80, 0.19, 0.31),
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
        self.wires = []

    def wire(self, name, layers, x0, y0, x1, y1, current, kind, net=None, partial=()):
        """Draw a wire on each of its layers and declare its design current in mA.

        Partial layers are drawn by the caller and may have gaps along the wire.
        """
        for layer in layers:
            self.rect(layer, x0, y0, x1, y1)
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.wires.append({"name": name, "layers": list(layers), "partial": list(partial), "box": box,
                           "current": current, "kind": kind, "net": net})

    def vias(self, name, layer, x0, y0, x1, y1, current, kind, net=None):
        """Declare the cuts of one layer inside a box as one array carrying current in mA."""
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.wires.append({"name": name, "layers": [layer], "box": box, "current": current,
                           "kind": kind, "net": net, "cuts": True})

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

    def mirrored(self, name, swap=None):
        """A copy of the cell with each shape also reflected about x = 0.

        The declared wires are reflected too, their names and nets renamed
        through swap, and returned with the cell.
        """
        whole = gdstk.Cell(name)
        for polygon in self.cell.polygons:
            whole.add(polygon.copy())
            whole.add(polygon.copy().mirror((0, 0), (0, 1)))
        wires = list(self.wires)
        for wire in self.wires:
            x0, y0, x1, y1 = wire["box"]
            wires.append(dict(wire, name=rename(wire["name"], swap), net=rename(wire["net"], swap),
                              box=(-x1, y0, -x0, y1)))
        return whole, wires


def rename(text, swap):
    """Swap whole words of a name, such as tank_p for tank_n."""
    if text is None or not swap:
        return text
    words = text.split(" ")
    return " ".join(swap.get(word, word) for word in words)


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


def poly_resistor(draw, x, y0, length, width=0.35):
    """res_high_po, upright, from its bottom edge; returns its two heads' metal.

    width must be one of the kit's 0.35, 0.69, 1.41, 2.85 or 5.73 um, which
    Magic recognises. Each head holds as many 0.19 um contact slots as fit.
    """
    head = 2.08
    half = width / 2
    body_low, body_high = y0 + head, y0 + head + length
    top = body_high + head
    draw.rect("poly", x - half, y0, x + half, top)
    draw.rect("polyres", x - half, body_low, x + half, body_high)
    draw.rect("rpm", x - half - 0.46, y0 - 0.2, x + half + 0.46, top + 0.2)
    draw.rect("psdm", x - half - 0.11, y0 - 0.11, x + half + 0.11, top + 0.11)
    draw.rect("npc", x - half - 0.095, y0 - 0.095, x + half + 0.095, top + 0.095)
    slots = int(math.floor((width - 0.35) / 0.51 + 1e-6)) + 1
    first = x - (slots - 1) * 0.51 / 2
    heads = []
    for low, high in ((y0 + 0.08, body_low), (body_high, top - 0.08)):
        for k in range(slots):
            centre = first + k * 0.51
            draw.rect("licon", centre - 0.095, low, centre + 0.095, high)
    for low, high in ((y0, body_low + 0.08), (body_high - 0.08, top)):
        draw.rect("li", x - half, low, x + half, high)
    for low, high in ((y0 + 0.03, body_low + 0.055), (body_high - 0.055, top - 0.03)):
        draw.rect("met1", x - half, low, x + half, high)
        cuts(draw, "mcon", 0.17, 0.19, x - half, low, x + half, high, 0.0, 0.06)
        heads.append((x - half, low, x + half, high))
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


def tail_mirror(draw, fingers, current, edge):
    """A row of 4 um by 0.5 um mirror fingers on the axis between dummies, its source tied to the ring."""
    columns = ["vss"] + ["vss" if k % 2 == 0 else "tail" for k in range(fingers + 1)] + ["vss"]
    gates = ["vss"] + ["nbias"] * fingers + ["vss"]
    length = len(columns) * CONTACTED + len(gates) * 0.5
    row = mos_row(draw, -length / 2, 1.6, "nfet", 4.0, 0.5, columns, gates,
                  {"vss": (0.05, 1.4), "tail": (2.55, 3.95)}, {"nbias": (0.8, 1.2)})
    row["length"] = length

    # Stack metal 3 on the source and drain tracks, because metal 2 alone
    # carries 1.3 mA at 105 C.
    for net in ("vss", "tail"):
        box = row["tracks"][net]
        via_stack(draw, box[0], box[1], box[2], box[3], "met2", "met3")
        draw.wire(f"mirror {net} track", ["met2", "met3"], *box, current, "average", net)
        draw.vias(f"mirror {net} track via2", "via2", *box, current, "average", net)

    # tie the source track to the ring at both ends
    vss_track = row["tracks"]["vss"]
    draw.rect("met2", -edge, vss_track[1], edge, vss_track[3])
    for x in (-edge, edge - TAP_WIDTH):
        cuts(draw, "via1", 0.15, 0.17, x, vss_track[1], x + TAP_WIDTH, vss_track[3], 0.055, 0.085)
    return row


def strap(draw, x, y0, y1, width=0.6):
    draw.rect("met3", x - width / 2, y0, x + width / 2, y1)


def via2_on(draw, x, box, width=0.6):
    cuts(draw, "via2", 0.2, 0.2, x - width / 2, box[1], x + width / 2, box[3], 0.1, 0.085)


def via1_on(draw, x0, x1, y0, y1):
    cuts(draw, "via1", 0.15, 0.17, x0, y0, x1, y1, 0.055, 0.085)


def add_shapes(target, source, dx=0.0, mirror=False):
    """Copy a drawing's shapes into a cell, moved by dx, and reflected about y = 0 if asked."""
    for polygon in source.cell.polygons:
        copy = polygon.copy()
        if mirror:
            copy.mirror((0, 0), (1, 0))
        target.add(copy.translate(dx, 0))

