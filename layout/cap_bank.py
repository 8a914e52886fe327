"""Cap bank."""
import gdstk

from layout.draw import (
    CONTACTED, LICON, LICON_PITCH, POLY_ENDCAP, COLUMN_METAL, IMPLANT,
    TAP_WIDTH, Drawing, cuts, via_stack, mos_row, tap_strip,
    tap_ring, mim, poly_resistor, via1_on, add_shapes,
)

BANK_ORDER = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]
BANK_PITCH = 19.0
BANK_LINES = ["bit0", "bit1", "bit2", "bit3", "supply0", "supply1", "supply2", "supply3", "vss"]
LINE_FIRST, LINE_PITCH, LINE_WIDTH = 1.0, 0.7, 0.35

# cell-local places, in the tank_p half
SWITCH_LEFT, SWITCH_RIGHT = 1.0, 17.0
GATE_RAIL = (0.53, 0.82)
INNER_RAIL = (1.1, 1.5)
INNER_STACK = (0.96, 7.7, 1.85, 11.7)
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
# The bus's met4 stays under 3 um wide, so that the cells' straps keep the
# narrow-metal spacing, and met5 above it carries most of the current.
BUS = (34.3, 37.2)
BUS_TOP = 50.3
TANK_RMS = 30.0

# series elements from tank_p's port at the bus centre to the end cell's MIM
WORST_PATH = [("bus tank_p left", 1.0), ("xcell1_bit3 strap p", 1.0)]
BUS_STRAP = (2.35, 8.35)


def line_box(net):
    """A bit or supply line's span in y, in the tank_p half."""
    low = LINE_FIRST + LINE_PITCH * BANK_LINES.index(net)
    return low, low + LINE_WIDTH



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
    via_stack(half, INNER_STACK[0], INNER_STACK[1], INNER_STACK[2], INNER_STACK[3], "met1", "met3")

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


def declare_cell(draw, name, x):
    """A unit cell's strap to the bus and its inner via stack, in both halves."""
    share = TANK_RMS / len(BANK_ORDER)
    (x0, y0, x1, y1) = INNER_STACK
    for sign, net in ((1, "p"), (-1, "n")):
        low, high = sorted((sign * (MIM_Y + MIM_SIZE - 0.2), sign * (BUS[0] + 0.2)))
        draw.wires.append({"name": f"{name} strap {net}", "layers": ["met4"], "current": share, "kind": "rms",
                           "box": (x + BUS_STRAP[0], low, x + BUS_STRAP[1], high), "net": f"tank_{net}",
                           "along": "y"})
        low, high = sorted((sign * y0, sign * y1))
        for layer in ("via1", "via2"):
            draw.vias(f"{name} inner {net} {layer}", layer, x + x0, low, x + x1, high, share, "rms", f"inner_{net}")


def cap_bank(wires=None):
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
            declare_cell(labels, name, x)
        else:
            cell = bank_cell(0, dummy=True)
        for polygon in cell.polygons:
            top_cell.add(polygon.copy().translate(x, 0))

    # tank buses, bit and supply lines
    spine = Drawing("spine")
    spine_x = {net: -0.8 - 0.6 * i for i, net in enumerate(BANK_LINES)}
    spine_left = min(spine_x.values()) - 0.4
    for sign in (1, -1):
        net = "tank_p" if sign > 0 else "tank_n"
        for end, start, stop in (("left", 0.0, row_end / 2), ("right", row_end / 2, row_end)):
            spine.wire(f"bus {net} {end}", ["met5"], start, sign * BUS[0], stop, sign * BUS_TOP,
                       TANK_RMS / 2, "rms", net, partial=["met4"])
        low, high = sorted((sign * BUS[0], sign * BUS[1]))
        spine.rect("met4", 0.0, low, row_end, high)
        cuts(spine, "via4", 0.8, 0.8, 0.0, low, row_end, high, 0.31, 0.31)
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
    ring_top = max(BUS_TOP, max(tops)) + 1.0
    ring_bottom = min(-BUS_TOP, bottom_edge - 0.4) - 1.0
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
    labels.label("tank_p", "met5", row_end / 2, sum(BUS) / 2)
    labels.label("tank_n", "met5", row_end / 2, -sum(BUS) / 2)
    for label in labels.cell.labels:
        top_cell.add(label)
    if wires is not None:
        wires.extend(spine.wires + labels.wires)
    return top_cell

