"""Clock buffer."""
from layout.draw import (
    CONTACTED, LICON, LICON_PITCH, POLY_ENDCAP, TAP_WIDTH, Drawing, cuts, mim, poly_resistor, tap_strip,
    via_stack,
)

# rows, channels and rails
GAP = 0.3
RAIL_OFFSET = 2.0
RAIL_SINGLE = 1.0
RAIL_WIDE = 2.9
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
CHANNEL_MARGIN = 0.6
STRAP_WIDTH = 3.0

# pins below the diffusion, in the row's own coordinate towards the channel
DRAIN_BAR = (-0.80, -0.48)
SOURCE_BAR = (-1.45, -1.13)
PIN_REACH = 0.45

# the driver's supply and ground, against about 3 mA average for the whole buffer
DRIVER_AVERAGE = 5.0

# spacing that the routing checks keep between nets
SPACING = {"met2": 0.2, "met3": 0.3, "met4": 0.3}


class Facing:
    """A row's drawing, with u measured from the row's base towards its channel."""

    def __init__(self, draw, base, toward):
        self.draw = draw
        self.base = base
        self.toward = toward

    def y(self, u):
        return self.base + self.toward * u

    def rect(self, layer, x0, u0, x1, u1):
        self.draw.rect(layer, x0, self.y(u0), x1, self.y(u1))


def nfet(name, width, length, fingers, drain, gate, source, drawn=None):
    return {"kind": "nfet", "name": name, "w": width, "l": length, "nf": drawn or fingers,
            "d": drain, "g": gate, "s": source}


def pfet(name, width, length, fingers, drain, gate, source, drawn=None):
    return {"kind": "pfet", "name": name, "w": width, "l": length, "nf": drawn or fingers,
            "d": drain, "g": gate, "s": source}


def above(name):
    """Move on to the start of a device in the facing row."""
    return {"kind": "above", "name": name}


def resistor(name, width, length, bars, first, second):
    return {"kind": "res", "name": name, "w": width, "l": length, "bars": bars, "ends": (first, second)}


def capacitor(name, side, top, bottom):
    return {"kind": "mim", "name": name, "side": side, "top": top, "bottom": bottom}


def gap(width):
    return {"kind": "gap", "w": width}


def substrate_tap(net):
    return {"kind": "tap", "net": net}


# signal path, nfets and passives along the ground rail
# Loads, feedback and footers are drawn with short bars and fingers, so the
# row stays low and the drops to the channel stay short.
SIGNAL_N = [
    capacitor("xcin", 3.5, "in", "gate"),
    resistor("xpreampfb", 0.69, 21.0, 6, "pre", "gate"),
    resistor("xpreamp.xrload", 1.41, 5.85, 2, "pre", "vdd"),
    nfet("xpreamp.xn", 12, 0.15, 3, "pre", "gate", "xpreamp_foot"),
    nfet("xpreamp.xfoot", 36, 0.15, 6, "xpreamp_foot", "awake", "vss", drawn=9),
    resistor("xgain.xrload", 1.41, 4.4, 2, "amp", "vdd"),
    nfet("xgain.xn", 16, 0.15, 4, "amp", "pre", "xgain_foot"),
    nfet("xgain.xfoot", 48, 0.15, 8, "xgain_foot", "awake", "vss", drawn=12),
    capacitor("xcamp", 5.5, "amp", "front_in"),
    nfet("xfront.xfoot", 16, 0.15, 4, "xfront_foot", "awake", "vss"),
    nfet("xfront.xn", 4, 0.15, 2, "first", "front_in", "xfront_foot"),
    nfet("xdriver.xf1", 16, 0.15, 4, "xdriver_f1", "vdd", "vss"),
    nfet("xdriver.xn1", 4, 0.15, 2, "s1", "first", "xdriver_f1"),
    nfet("xdriver.xn2", 4, 0.15, 2, "s2", "s1", "vss"),
    nfet("xdriver.xn3", 4, 0.15, 2, "xdriver_s3", "s2", "vss"),
    nfet("xdriver.xf4", 25.6, 0.15, 8, "xdriver_f4", "open", "vss"),
    nfet("xdriver.xn4", 6.4, 0.15, 2, "xdriver_s4", "xdriver_s3", "xdriver_f4"),
    nfet("xdriver.xn5", 11.2, 0.15, 4, "out", "xdriver_s4", "vss"),
]

# signal path, pfets along the supply rail, each above its nfet
# The rectifier, its bias resistor and its coupling MIM sit at the left of
# this row, outside the well, so that amp and sense stay short. With them in
# the passives' row, the link up to them put 25 fF on amp.
SIGNAL_P = [
    gap(2.0),
    resistor("xrbias", 0.35, 50.0, 16, "ref", "sense"),
    substrate_tap("vss"),
    nfet("xnsense", 1, 0.5, 1, "det", "sense", "vss"),
    capacitor("xcsense", 2.5, "amp", "sense"),
    above("xcamp"),
    resistor("xfeedback", 0.69, 21.0, 8, "first", "front_in"),
    above("xfront.xn"),
    pfet("xfront.xp", 10, 0.15, 2, "first", "front_in", "vdd", drawn=4),
    pfet("xfront.xhold", 1, 0.15, 1, "first", "awake", "vdd"),
    above("xdriver.xn1"),
    pfet("xdriver.xp1", 10, 0.15, 2, "s1", "first", "vdd", drawn=4),
    above("xdriver.xn2"),
    pfet("xdriver.xp2", 10, 0.15, 2, "s2", "s1", "vdd", drawn=4),
    above("xdriver.xn3"),
    pfet("xdriver.xp3", 10, 0.15, 2, "xdriver_s3", "s2", "vdd", drawn=4),
    pfet("xdriver.xhold4", 1, 0.15, 1, "xdriver_s4", "open", "vdd"),
    above("xdriver.xn4"),
    pfet("xdriver.xp4", 16, 0.15, 4, "xdriver_s4", "xdriver_s3", "vdd"),
    above("xdriver.xn5"),
    pfet("xdriver.xp5", 28, 0.15, 8, "out", "xdriver_s4", "vdd"),
]

SIGNAL_TRACKS = {"s1": 0, "amp": 1, "det": 1, "xdriver_f1": 1, "xdriver_s3": 1, "xfront_foot": 1, "first": 2, "gate": 2, "open": 2, "out": 2, "xgain_foot": 2, "awake": 3, "ref": 3, "xdriver_f4": 3, "xdriver_s4": 3, "front_in": 4, "in": 4, "vss": 4, "pre": 5, "vdd": 6, "sense": 7, "xpreamp_foot": 8, "s2": 9}


def latch(prefix, d, q, ck, ckb, clear_b):
    """Clocked inverters in and back on one clear footer, nfets then pfets."""
    def net(name):
        return f"{prefix}_{name}"
    nfets = [
        nfet(f"{prefix}.xnfoot", 1, 0.15, 1, net("foot"), clear_b, "vss"),
        nfet(f"{prefix}.xnin1", 1, 0.15, 1, net("nin"), d, net("foot")),
        nfet(f"{prefix}.xnin2", 1, 0.15, 1, net("x"), ck, net("nin")),
        nfet(f"{prefix}.xnpre", 0.42, 0.15, 1, net("pin"), d, "vss"),
        nfet(f"{prefix}.xnback2", 0.42, 0.15, 1, net("x"), ckb, net("nback")),
        nfet(f"{prefix}.xnback1", 0.42, 0.15, 1, net("nback"), q, net("foot")),
        nfet(f"{prefix}.xnbackpre", 0.42, 2, 1, net("pback"), q, "vss"),
        nfet(f"{prefix}.xnq", 0.5, 0.15, 1, q, net("x"), "vss"),
    ]
    pfets = [
        pfet(f"{prefix}.xpin1", 2, 0.15, 1, net("pin"), d, "vdd"),
        pfet(f"{prefix}.xpin2", 2, 0.15, 1, net("x"), ckb, net("pin")),
        pfet(f"{prefix}.xppre", 0.42, 0.15, 1, net("nin"), d, "vdd"),
        pfet(f"{prefix}.xpclear", 2, 0.15, 1, net("x"), clear_b, "vdd"),
        pfet(f"{prefix}.xpfoot", 0.42, 0.15, 1, net("foot"), clear_b, "vdd"),
        pfet(f"{prefix}.xpback2", 0.42, 0.15, 1, net("x"), ck, net("pback")),
        pfet(f"{prefix}.xpback1", 0.42, 0.15, 1, net("pback"), q, "vdd"),
        pfet(f"{prefix}.xpbackpre", 0.42, 2, 1, net("nback"), q, "vdd"),
        pfet(f"{prefix}.xpq", 1, 0.15, 1, q, net("x"), "vdd"),
    ]
    return nfets, pfets


def inverter(prefix, source, drain, pwidth=1, nwidth=0.5):
    return ([nfet(f"{prefix}.xn", nwidth, 0.15, 1, drain, source, "vss")],
            [pfet(f"{prefix}.xp", pwidth, 0.15, 1, drain, source, "vdd")])


def divider(prefix, ck, q, run):
    def net(name):
        return f"{prefix}_{name}"
    nfets = [
        nfet(f"{prefix}.xn1", 1, 0.15, 1, net("x1"), net("qb"), "vss"),
        nfet(f"{prefix}.xna", 0.42, 0.15, 1, net("a"), net("qb"), "vss"),
        nfet(f"{prefix}.xn2", 2, 0.15, 1, net("x2"), net("x1"), net("b")),
        nfet(f"{prefix}.xn3", 2, 0.15, 1, net("b"), ck, "vss"),
        nfet(f"{prefix}.xn4", 1.5, 0.15, 1, net("qb"), ck, net("c")),
        nfet(f"{prefix}.xn5", 1.5, 0.15, 1, net("c"), net("x2"), "vss"),
        nfet(f"{prefix}.xnq", 1, 0.15, 1, q, net("qb"), "vss"),
        nfet(f"{prefix}.xnstop", 0.42, 0.15, 1, net("x1"), net("stop"), "vss"),
        nfet(f"{prefix}.xnstopinv", 0.42, 0.15, 1, net("stop"), run, "vss"),
    ]
    pfets = [
        pfet(f"{prefix}.xp1", 3, 0.15, 1, net("a"), net("qb"), "vdd"),
        pfet(f"{prefix}.xp2", 3, 0.15, 1, net("x1"), ck, net("a")),
        pfet(f"{prefix}.xp3", 2, 0.15, 1, net("x2"), ck, "vdd"),
        pfet(f"{prefix}.xpb", 0.42, 0.15, 1, net("b"), ck, "vdd"),
        pfet(f"{prefix}.xp4", 4, 0.15, 2, net("qb"), net("x2"), "vdd"),
        pfet(f"{prefix}.xpc", 0.42, 0.15, 1, net("c"), net("x2"), "vdd"),
        pfet(f"{prefix}.xpq", 2.5, 0.15, 1, q, net("qb"), "vdd"),
        pfet(f"{prefix}.xpstop", 0.42, 0.15, 1, net("x2"), run, "vdd"),
        pfet(f"{prefix}.xpstopinv", 0.42, 0.15, 1, net("stop"), run, "vdd"),
    ]
    return nfets, pfets


def gating_latch(prefix, d, gated, ck, ckb, clear_b):
    def net(name):
        return f"{prefix}_{name}"
    nfets = [
        nfet(f"{prefix}.xnin1", 4, 0.15, 1, net("nin"), d, "vss"),
        nfet(f"{prefix}.xnin2", 4, 0.15, 1, net("x"), ck, net("nin")),
        nfet(f"{prefix}.xnpre", 0.42, 0.15, 1, net("pin"), d, "vss"),
        nfet(f"{prefix}.xnclear", 1, 0.15, 1, net("x"), net("clear"), "vss"),
        nfet(f"{prefix}.xclear.xn", 0.5, 0.15, 1, net("clear"), clear_b, "vss"),
        nfet(f"{prefix}.xnback2", 0.42, 0.5, 1, net("x"), ckb, net("nback")),
        nfet(f"{prefix}.xnback1", 0.42, 0.5, 1, net("nback"), net("xb"), "vss"),
        nfet(f"{prefix}.xndelay1", 1.2, 0.15, 1, net("xb"), net("x"), "vss"),
        nfet(f"{prefix}.xnq", 8, 0.15, 2, gated, net("xb"), "vss"),
    ]
    pfets = [
        pfet(f"{prefix}.xpin1", 4, 0.15, 1, net("pin"), d, "vdd"),
        pfet(f"{prefix}.xpin2", 4, 0.15, 1, net("x"), ckb, net("pin")),
        pfet(f"{prefix}.xppre", 0.42, 0.15, 1, net("nin"), d, "vdd"),
        pfet(f"{prefix}.xclear.xp", 1, 0.15, 1, net("clear"), clear_b, "vdd"),
        pfet(f"{prefix}.xpback2", 0.42, 0.5, 1, net("x"), ck, net("pback")),
        pfet(f"{prefix}.xpback1", 0.42, 0.5, 1, net("pback"), net("xb"), "vdd"),
        pfet(f"{prefix}.xpdelay1", 5, 0.15, 1, net("xb"), net("x"), "vdd"),
        pfet(f"{prefix}.xpq", 10, 0.15, 2, gated, net("xb"), "vdd"),
    ]
    return nfets, pfets


def schmitt(prefix, source, drain):
    def net(name):
        return f"{prefix}_{name}"
    nfets = [
        nfet(f"{prefix}.xn1", 0.5, 0.15, 1, net("nmid"), source, "vss"),
        nfet(f"{prefix}.xn2", 0.5, 0.15, 1, drain, source, net("nmid")),
        nfet(f"{prefix}.xnfb", 0.42, 0.6, 1, net("nmid"), drain, "vdd"),
    ]
    pfets = [
        pfet(f"{prefix}.xp1", 1, 0.15, 1, net("pmid"), source, "vdd"),
        pfet(f"{prefix}.xp2", 1, 0.15, 1, drain, source, net("pmid")),
        pfet(f"{prefix}.xpfb", 0.42, 0.6, 1, net("pmid"), drain, "vss"),
    ]
    return nfets, pfets


def joined(*groups):
    """The nfets and the pfets of several groups, each in order."""
    return [item for group in groups for item in group[0]], [item for group in groups for item in group[1]]


def transistor(face, start, device, rail, pins):
    """Fingers on one diffusion, drains and sources joined below it, gates above it."""
    x0 = start + (0.2 if device["s"] == rail else PIN_REACH + 0.3)
    width = device["w"] / device["nf"]
    length = device["l"]
    fingers = device["nf"]
    pitch = length + CONTACTED
    right = x0 + (fingers + 1) * CONTACTED + fingers * length
    centres = [x0 + CONTACTED / 2 + k * pitch for k in range(fingers + 1)]
    sources = centres[0::2]
    drains = centres[1::2]

    # diffusion and implant
    face.rect("diff", x0, 0.0, right, width)
    implant = "nsdm" if device["kind"] == "nfet" else "psdm"
    face.rect(implant, x0 - 0.125, -0.125, right + 0.125, width + 0.125)

    # contact every column, its first-level wire down to its bar
    count = int((width - 0.12 - LICON) / LICON_PITCH + 1e-6) + 1
    first = (width - (count - 1) * LICON_PITCH - LICON) / 2
    for index, x in enumerate(centres):
        for j in range(count):
            face.rect("licon", x - LICON / 2, first + j * LICON_PITCH, x + LICON / 2, first + j * LICON_PITCH + LICON)
        bar = DRAIN_BAR if index % 2 else SOURCE_BAR
        face.rect("li", x - LICON / 2, bar[0] - 0.01, x + LICON / 2, width + 0.02)
        middle = (bar[0] + bar[1]) / 2
        face.rect("mcon", x - 0.085, middle - 0.085, x + 0.085, middle + 0.085)

    # drain bar out to the right, source bar out to the left or down to the rail
    face.rect("met1", drains[0] - 0.13, DRAIN_BAR[0], right + PIN_REACH + 0.2, DRAIN_BAR[1])
    pins.append((device["d"], right + PIN_REACH, face.y(sum(DRAIN_BAR) / 2), "via1"))
    if device["s"] == rail:
        # One strap a column, so no strap and rail together reach the 3 um
        # that the wide-metal spacing rules apply to.
        face.rect("met1", sources[0] - 0.13, SOURCE_BAR[0], sources[-1] + 0.13, SOURCE_BAR[1])
        for x in sources:
            face.rect("met1", x - 0.2, -RAIL_OFFSET - 0.1, x + 0.2, SOURCE_BAR[1])
    else:
        face.rect("met1", x0 - PIN_REACH - 0.2, SOURCE_BAR[0], sources[-1] + 0.13, SOURCE_BAR[1])
        pins.append((device["s"], x0 - PIN_REACH, face.y(sum(SOURCE_BAR) / 2), "via1"))

    # gates, their poly bar and contacts
    top = width
    face.rect("npc", x0 - 0.1, top + 0.14, right + 0.1, top + 0.51)
    gates = [x0 + CONTACTED + k * pitch for k in range(fingers)]
    for x in gates:
        face.rect("poly", x, -POLY_ENDCAP, x + length, top + 0.16)
    if fingers == 1:
        middle = gates[0] + length / 2
        half = max(length, 0.33) / 2
        face.rect("poly", middle - half, top + 0.16, middle + half, top + 0.49)
        contacts = [middle]
    else:
        face.rect("poly", gates[0], top + 0.16, gates[-1] + length, top + 0.49)
        contacts = centres[1:fingers]
    for x in contacts:
        face.rect("licon", x - LICON / 2, top + 0.24, x + LICON / 2, top + 0.41)
        face.rect("mcon", x - LICON / 2, top + 0.24, x + LICON / 2, top + 0.41)
    face.rect("li", contacts[0] - 0.185, top + 0.24, contacts[-1] + 0.185, top + 0.41)
    face.rect("met1", contacts[0] - 0.145, top + 0.21, contacts[-1] + 0.145, top + 0.44)
    hub = contacts[len(contacts) // 2]
    face.rect("met1", hub - 0.17, top + 0.21, hub + 0.17, top + 0.80)
    pins.append((device["g"], hub, face.y(top + 0.635), "via1"))
    return right + PIN_REACH + 0.3, top + 1.0


def resistor_bars(face, x0, item, pins):
    """Bars in series, both ends on the channel side unless there is one bar."""
    width = item["w"]
    bars = item["bars"]
    length = item["l"] / bars
    pitch = width + 0.9
    first_net, second_net = item["ends"]
    centres = [x0 + 0.9 + width / 2 + k * pitch for k in range(bars)]
    heads = [poly_resistor(face, x, 0.0, length, width=width) for x in centres]
    far = 2 * 2.08 + length

    # links alternate ends, starting at the rail side
    for k in range(bars - 1):
        end = 0 if k % 2 == 0 else 1
        near, away = heads[k][end], heads[k + 1][end]
        face.rect("met1", near[0], near[1], away[2], near[3])
    upper = heads[0][1]
    pins.append((first_net, centres[0], face.y(upper[3] - 0.3), "via1"))
    if bars == 1:
        lower = heads[0][0]
        face.rect("met1", centres[0] - width / 2 - 0.75, lower[1], lower[0], lower[1] + 0.5)
        pins.append((second_net, centres[0] - width / 2 - 0.6, face.y(lower[1] + 0.25), "via1"))
    else:
        pins.append((second_net, centres[-1], face.y(heads[-1][1][3] - 0.3), "via1"))
    return centres[-1] + width / 2 + 0.9, far


def coupling(face, x0, item, pins, plates):
    """A MIM with its bottom plate tabbed on the left and its top plate landed on the right, both near the channel."""
    side = item["side"]
    capacitor_shape = mim(face, x0 + 0.2, 0.2, side, side)
    bottom = capacitor_shape["bottom"]
    edge = bottom[3]

    # bottom plate tab towards the channel
    face.rect("met3", bottom[0], edge - 0.1, bottom[0] + 0.7, edge + 0.6)
    pins.append((item["bottom"], bottom[0] + 0.35, face.y(edge + 0.3), "met3"))

    # Land the top plate on an island beside the capacitor, 1.4 um from it,
    # which is the spacing that both decks ask of unrelated metal 3.
    top = capacitor_shape["top"]
    island = (bottom[2] + 1.4, bottom[2] + 2.15)
    face.rect("met4", top[2] - 0.5, edge - 1.3, island[1], edge - 0.5)
    face.rect("met3", island[0], edge - 1.3, island[1], edge + 0.6)
    cuts(face, "via3", 0.2, 0.2, island[0] + 0.1, edge - 1.2, island[1] - 0.1, edge - 0.6, 0.0, 0.0)
    pins.append((item["top"], (island[0] + island[1]) / 2, face.y(edge + 0.3), "met3"))
    plates.append((item["top"], top[2] - 0.5, min(face.y(edge - 1.3), face.y(edge - 0.5)),
                   island[1], max(face.y(edge - 1.3), face.y(edge - 0.5))))
    plates.append((item["top"], top[0], min(face.y(top[1]), face.y(top[3])), top[2],
                   max(face.y(top[1]), face.y(top[3]))))
    return island[1], edge + 0.7


def place(face, items, rail, x_start, facing=None, corridors=()):
    """Items left to right from x_start; their pins and their reach towards the channel.

    No item reaches into a corridor, which is kept free for links on metal 4.
    """
    pins, plates = [], []
    x = x_start
    reach = 0.0
    right = x_start
    well = None
    positions = {}
    for item in items:
        if item["kind"] == "gap":
            x += item["w"]
            continue
        if item["kind"] == "above":
            x = max(x, facing[item["name"]])
            continue
        if corridors:
            trial = place(Facing(Drawing("trial"), 0.0, face.toward), [item], rail, x)["right"]
            for low, high in corridors:
                if x < high and trial > low:
                    x = high
        positions[item.get("name")] = x
        if item["kind"] == "pfet" and well is None:
            well = x
        if item["kind"] == "tap":
            tap_strip(face, x + 0.3, 0.2, x + 2.3, 0.8, "p")
            pins.append((item["net"], x + 1.3, face.y(0.5), "via1"))
            right, far = x + 2.6, 1.2
        elif item["kind"] in ("nfet", "pfet"):
            right, far = transistor(face, x, item, rail, pins)
        elif item["kind"] == "res":
            right, far = resistor_bars(face, x + 0.3, item, pins)
        else:
            right, far = coupling(face, x + 1.4, item, pins, plates)
            right += 1.4
        reach = max(reach, far)
        x = right + GAP
    return {"pins": pins, "plates": plates, "reach": reach, "right": right, "face": face, "well": well,
            "positions": positions}


def rail(draw, y0, y1, x0, x1, kind, wide, tap_end):
    """A tap strip in the middle of a rail; a wide rail stacks the first three metals."""
    middle = (y0 + y1) / 2
    tap_strip(draw, x0, middle - TAP_WIDTH / 2, tap_end, middle + TAP_WIDTH / 2, kind,
              (x0 + 0.3, middle - TAP_WIDTH / 2, tap_end - 0.3, middle + TAP_WIDTH / 2))
    if wide:
        for metal in ("met1", "met2", "met3"):
            draw.rect(metal, x0, y0, x1, y1)

        # Keep the cuts 0.4 um inside the rail, clear of the source straps
        # that join it.
        cuts(draw, "via1", 0.15, 0.17, x0, y0 + 0.4, x1, y1 - 0.4, 0.085, 0.085)
        cuts(draw, "via2", 0.2, 0.2, x0, y0 + 0.4, x1, y1 - 0.4, 0.085, 0.085)
    else:
        draw.rect("met1", x0, y0, x1, y1)


class Router:
    """Written-out channel tracks, with checks that no two nets touch."""

    def __init__(self, draw):
        self.draw = draw
        self.shapes = {"met2": [], "met3": [], "met4": []}
        self.cuts = {"via1": [], "via2": [], "via3": []}

    def cut(self, layer, x, y):
        """One square cut, left out where a cut of the same net already sits closer than a pitch."""
        half = 0.075 if layer == "via1" else 0.1
        if any(abs(x - u) < 0.4 and abs(y - v) < 0.4 for u, v in self.cuts[layer]):
            return
        self.cuts[layer].append((x, y))
        self.draw.rect(layer, x - half, y - half, x + half, y + half)

    def keep(self, layer, net, x0, y0, x1, y1, space=None):
        self.shapes[layer].append((net, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1),
                                   space or SPACING[layer]))

    def channel(self, bottom, tracks, pins, links=()):
        """Draw each net's track and each pin's drop to it; pins above the channel drop on metal 4."""
        centre = {net: bottom + CHANNEL_MARGIN + TRACK_WIDTH / 2 + index * TRACK_PITCH
                  for net, index in tracks.items()}
        spans = {}
        for net, x, y, via in pins:
            if net not in centre:
                raise ValueError(f"layout: clock_buffer: {net} has no track in the channel at {bottom:.2f}")
            spans.setdefault(net, []).append(x)
        for net, x in links:
            spans.setdefault(net, []).append(x)

        # tracks, checked for overlap on each shared index
        boxes = {}
        for net, xs in spans.items():
            boxes[net] = (min(xs) - 0.35, centre[net] - TRACK_WIDTH / 2, max(xs) + 0.35, centre[net] + TRACK_WIDTH / 2)
        for net, box in boxes.items():
            for other, second in boxes.items():
                if net < other and tracks[net] == tracks[other] and box[0] < second[2] + 0.4 and second[0] < box[2] + 0.4:
                    raise ValueError(f"layout: clock_buffer: tracks {net} and {other} overlap")
            self.draw.rect("met3", *box)

        # drops, on metal 2 from below and on metal 4 from above
        for net, x, y, via in pins:
            track = centre[net]
            sign = 1 if track > y else -1
            if sign > 0:
                self.drop_below(net, x, y, track, via)
            else:
                self.drop_above(net, x, y, track, via)
        return centre, boxes

    def drop_below(self, net, x, y, track, via):
        if via == "via1":
            self.cut("via1", x, y)
        elif via == "met3":
            self.cut("via2", x, y)
        reach = 0.16 if via == "via1" else 0.185
        self.draw.rect("met2", x - 0.15, y - reach, x + 0.15, track + 0.185)
        self.cut("via2", x, track)
        self.keep("met2", net, x - 0.15, y - reach, x + 0.15, track + 0.185)

    def drop_above(self, net, x, y, track, via):
        if via == "via1":
            self.cut("via1", x, y)
            self.draw.rect("met2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
            self.keep("met2", net, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
            self.cut("via2", x, y)
            self.draw.rect("met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
            self.keep("met3", net, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        self.cut("via3", x, y)
        self.draw.rect("met4", x - 0.2, track - 0.165, x + 0.2, y + 0.165)
        self.cut("via3", x, track)
        self.keep("met4", net, x - 0.2, track - 0.165, x + 0.2, y + 0.165)

    def link(self, net, x, low, high):
        """Join a net's tracks in two channels on metal 4."""
        self.draw.rect("met4", x - 0.2, low - 0.165, x + 0.2, high + 0.165)
        for y in (low, high):
            self.cut("via3", x, y)
        self.keep("met4", net, x - 0.2, low - 0.165, x + 0.2, high + 0.165)

    def check(self):
        """Shapes of two nets keep their spacing; shapes of one net touch or keep it too."""
        for layer, shapes in self.shapes.items():
            ordered = sorted(shapes, key=lambda shape: shape[1])
            widest = max((shape[5] for shape in ordered), default=0.0)
            for index, (net, x0, y0, x1, y1, space) in enumerate(ordered):
                for other, u0, v0, u1, v1, second in ordered[index + 1:]:
                    if u0 >= x1 + widest:
                        break
                    apart = max(space, second) - 1e-6
                    near = u0 < x1 + apart and x0 < u1 + apart and v0 < y1 + apart and y0 < v1 + apart
                    touching = u0 <= x1 and x0 <= u1 and v0 <= y1 and y0 <= v1
                    if near and (other != net or not touching):
                        raise ValueError(f"layout: clock_buffer: {layer} of {net} at ({x0:.2f}, {y0:.2f}) "
                                         f"meets {other} at ({u0:.2f}, {v0:.2f})")


# release, fast half: the last two flops, the divider and the gating latch
RELEASE_FAST_N, RELEASE_FAST_P = joined(
    latch("xsync2a", "sync1", "sync2_mid", "half_b", "half", "awake"),
    latch("xsync2b", "sync2_mid", "sync2", "half", "half_b", "awake"),
    divider("xdivider", "divider_clock", "half", "awake"),
    inverter("xhalf", "half", "half_b", 3.75, 1.5),
    inverter("xtap3", "s1", "divider_clock", 3.75, 1.5),
    latch("xstage", "sync2", "staged", "s1", "s2", "awake"),
    inverter("xstaged", "staged", "staged_b", 3.75, 1.5),
    gating_latch("xgate", "staged_b", "open", "s2", "s1", "awake"),
)

# release, slow half: the first flop, the request and the enable delays
RELEASE_SLOW_N, RELEASE_SLOW_P = joined(
    latch("xsync1a", "request", "sync1_mid", "half_b", "half", "awake"),
    latch("xsync1b", "sync1_mid", "sync1", "half", "half_b", "awake"),
    ([nfet("xnrequest3", 1.5, 0.15, 1, "nrequest2", "en", "vss"),
      nfet("xnrequest2", 1.5, 0.15, 1, "nrequest1", "release", "nrequest2"),
      nfet("xnrequest1", 1.5, 0.15, 1, "request_b", "qualified", "nrequest1")],
     [pfet("xprequest1", 1, 0.15, 1, "request_b", "qualified", "vdd"),
      pfet("xprequest2", 1, 0.15, 1, "request_b", "release", "vdd"),
      pfet("xprequest3", 1, 0.15, 1, "request_b", "en", "vdd")]),
    inverter("xrequest", "request_b", "request"),
    schmitt("xschmitt", "det", "swinging"),
    ([nfet("xnqualify", 1, 0.15, 1, "qualify_ramp", "en_b", "vss")], []),
    schmitt("xqualify", "qualify_ramp", "qualified_b"),
    inverter("xqualified", "qualified_b", "qualified"),
    ([nfet("xnref", 10, 0.5, 2, "ref", "ref", "vss"),
      nfet("xnrefoff", 0.5, 0.15, 1, "ref", "go_b", "vss")],
     [pfet("xpreset", 2, 0.15, 1, "det", "en_late", "vdd"),
      pfet("xpref", 4, 0.15, 2, "ref_top", "go_b", "vdd")]),
    ([nfet("xngo1", 0.5, 0.15, 1, "go_b", "en_slow", "vss"),
      nfet("xngo2", 0.5, 0.15, 1, "en_late", "go_b", "vss"),
      nfet("xnslow", 2, 0.15, 1, "en_slow", "en_b", "vss")],
     [pfet("xpgo1", 1, 0.15, 1, "go_b", "en_slow", "vdd"),
      pfet("xpgo2", 1, 0.15, 1, "en_late", "go_b", "vdd")]),
    inverter("xinvert", "en", "en_b"),
    ([nfet("xnawake", 1, 0.15, 1, "hold_drain", "en_b", "vss")],
     [pfet("xpawake", 2, 0.15, 1, "hold", "en_b", "vdd")]),
    inverter("xawake1", "hold", "hold_b"),
    inverter("xawake2", "hold_b", "awake"),
)

# detector and enable passives, hung from the top rail
PASSIVES = [
    resistor("xrref", 0.35, 42.0, 6, "ref_top", "ref"),
    resistor("xrdet", 0.35, 105.0, 12, "vdd", "det"),
    capacitor("xcdet", 4.0, "det", "vss"),
    resistor("xrdelay", 0.69, 84.0, 10, "en", "en_slow"),
    capacitor("xcdelay", 8.0, "en_slow", "vss"),
    resistor("xrawake", 0.69, 84.0, 10, "hold", "hold_drain"),
    capacitor("xcawake", 10.0, "hold", "vss"),
    resistor("xrqualify", 0.69, 42.0, 6, "swinging", "qualify_ramp"),
    capacitor("xcqualify", 5.0, "qualify_ramp", "vss"),
]


FAST_TRACKS = {"s1": 0, "staged": 1, "sync1": 1, "sync2_mid": 1, "xdivider_qb": 1, "xdivider_stop": 1, "xgate_nin": 1, "xgate_xb": 1, "xstage_pin": 1, "xsync2b_nback": 1, "awake": 2, "xgate_nback": 2, "staged_b": 3, "sync2": 3, "xstage_nback": 3, "xsync2a_pin": 3, "xsync2b_pin": 3, "half_b": 4, "xgate_x": 4, "xstage_x": 4, "half": 5, "open": 5, "xstage_foot": 5, "divider_clock": 6, "xgate_clear": 6, "xstage_nin": 6, "xstage_pback": 6, "xsync2a_x": 6, "xsync2b_x": 6, "xdivider_a": 7, "xdivider_c": 7, "xgate_pin": 7, "xsync2a_nin": 7, "xsync2a_pback": 7, "xsync2b_foot": 7, "xdivider_x1": 8, "xgate_pback": 8, "xsync2a_foot": 8, "xsync2b_nin": 8, "xsync2b_pback": 8, "xdivider_x2": 9, "xsync2a_nback": 9, "xdivider_b": 10, "s2": 11}
SLOW_TRACKS = {"en_late": 0, "vss": 0, "det": 1, "hold": 1, "awake": 2, "en_b": 3, "release": 3, "xsync1a_foot": 3, "xsync1b_foot": 3, "qualify_ramp": 4, "sync1": 4, "half_b": 5, "hold_b": 5, "vdd": 5, "xqualify_pmid": 5, "go_b": 6, "request": 6, "xschmitt_pmid": 6, "half": 7, "qualified": 7, "nrequest1": 8, "nrequest2": 8, "qualified_b": 8, "request_b": 8, "sync1_mid": 8, "xsync1a_nin": 8, "en_slow": 9, "ref": 9, "ref_top": 10, "xsync1a_pback": 10, "xsync1a_pin": 10, "xsync1b_nin": 10, "swinging": 11, "xsync1a_x": 11, "xsync1b_x": 11, "en": 12, "xsync1a_nback": 12, "xsync1b_pin": 12, "xqualify_nmid": 13, "xsync1b_nback": 13, "hold_drain": 14, "xsync1b_pback": 14, "xschmitt_nmid": 15}
PASSIVE_TRACKS = {"hold_drain": 0, "ref_top": 0, "swinging": 0, "ref": 1, "vdd": 1, "vss": 1, "det": 2, "en_slow": 2, "qualify_ramp": 2, "en": 3, "hold": 3}

# supply and ground taps from each channel to its rails
RAIL_TAPS = {0: [("vdd", 20.0), ("vss", 10.0)], 2: [("vss", 0.0), ("vdd", 33.7)], 3: [("vdd", 25.6), ("vss", 43.25)]}

# Rows whose drops come down on metal 4 keep corridors free for the links
# that climb through them: the clock links beside the driver, and the slow
# links at the left edge and in the middle.
CORRIDORS = {"P0": [(84.6, 88.0)], "N1": [(0.0, 5.0), (84.6, 88.0)], "P2": [(0.0, 5.0), (31.3, 37.5)]}

# nets carried between channels on metal 4, at these x
LINKS = [
    ("s1", 85.3, 0, 1), ("s2", 86.7, 0, 1), ("open", 86.0, 0, 1), ("awake", 6.4, 0, 1),
    ("awake", 1.15, 1, 2), ("sync1", 1.9, 1, 2), ("half_b", 2.65, 1, 2), ("half", 3.4, 1, 2),
    ("ref", 4.2, 0, 2), ("ref", 4.2, 2, 3), ("det", 0.4, 0, 2), ("det", 36.0, 2, 3),
    ("ref_top", 48.55, 2, 3), ("en", 32.1, 2, 3), ("en_slow", 97.25, 2, 3), ("hold", 98.05, 2, 3),
    ("hold_drain", 50.65, 2, 3), ("swinging", 98.85, 2, 3), ("qualify_ramp", 99.65, 2, 3),
]


def row_pair(draw, rail_top, first, second, tracks):
    """Two facing rows around one channel, the first above the rail below it."""
    first_kind, first_items, first_rail, first_corridors = first
    second_kind, second_items, second_rail, second_corridors = second
    base = rail_top + RAIL_OFFSET
    lower = place(Facing(draw, base, 1), first_items, first_rail, 0.0, corridors=first_corridors)
    channel = base + lower["reach"]
    height = 2 * CHANNEL_MARGIN + max(tracks.values()) * TRACK_PITCH + TRACK_WIDTH
    probe = place(Facing(Drawing("probe"), 0.0, -1), second_items, second_rail, 0.0, lower["positions"],
                  second_corridors)
    top_base = channel + height + probe["reach"]
    upper = place(Facing(draw, top_base, -1), second_items, second_rail, 0.0, lower["positions"],
                  second_corridors)
    return {"lower": lower, "upper": upper, "channel": channel, "height": height,
            "base": base, "top_base": top_base, "kinds": (first_kind, second_kind)}


def clock_buffer(wires=None):
    """The signal path along the bottom, the release and its passives above it."""
    draw = Drawing("clock_buffer")
    router = Router(draw)

    # four pairs of rows between alternating rails
    rails = [("vss", 0.0, RAIL_WIDE)]
    plan = [(("n", SIGNAL_N, "vss", ()), ("p", SIGNAL_P, "vdd", CORRIDORS["P0"]), SIGNAL_TRACKS, RAIL_WIDE),
            (("p", RELEASE_FAST_P, "vdd", ()), ("n", RELEASE_FAST_N, "vss", CORRIDORS["N1"]), FAST_TRACKS,
             RAIL_SINGLE),
            (("n", RELEASE_SLOW_N, "vss", ()), ("p", RELEASE_SLOW_P, "vdd", CORRIDORS["P2"]), SLOW_TRACKS,
             RAIL_SINGLE),
            (("p", [], "vdd", ()), ("n", PASSIVES, "vss", ()), PASSIVE_TRACKS, RAIL_SINGLE)]
    pairs = []
    for first, second, tracks, next_rail in plan:
        pair = row_pair(draw, rails[-1][2], first, second, tracks)
        pair["tracks"] = tracks
        pair["below"] = rails[-1]
        start = pair["top_base"] + RAIL_OFFSET
        rails.append((second[2], start, start + next_rail))
        pair["above"] = rails[-1]
        pairs.append(pair)
    right = max(max(pair["lower"]["right"], pair["upper"]["right"]) for pair in pairs) + 1.0
    ground_strap = (right + 0.5, right + 0.5 + STRAP_WIDTH)
    supply_strap = (ground_strap[1] + 1.0, ground_strap[1] + 1.0 + STRAP_WIDTH)

    # channels with their rail taps and the links between them
    channels = []
    for index, pair in enumerate(pairs):
        pins = pair["lower"]["pins"] + pair["upper"]["pins"]
        for net, x in RAIL_TAPS.get(index, []):
            below, above = pair["below"], pair["above"]
            if below[0] == net:
                pins.append((net, x, below[2] - 0.3, "rail" if below[2] - below[1] > 2 else "via1"))
            else:
                pins.append((net, x, above[1] + 0.3, "rail" if above[2] - above[1] > 2 else "via1"))
        links = [(net, x) for net, x, low, high in LINKS if index in (low, high)]
        channels.append(router.channel(pair["channel"], pair["tracks"], pins, links))
    for net, x, low, high in LINKS:
        router.link(net, x, channels[low][0][net], channels[high][0][net])
    for pair in pairs:
        for net, x0, y0, x1, y1 in pair["lower"]["plates"] + pair["upper"]["plates"]:
            router.keep("met4", net, x0, y0, x1, y1, 0.42)

    # rails, wells and the straps at the driver's end
    for net, y0, y1 in rails:
        wide = y1 - y0 > 2
        end = ground_strap[1] if net == "vss" else supply_strap[1]
        rail(draw, y0, y1, -1.0, end, "p" if net == "vss" else "n", wide, right)
        strap = ground_strap if net == "vss" else supply_strap
        via_stack(draw, strap[0], y0, strap[1], y1, "met3" if wide else "met1", "met4")
    for pair in pairs:
        for row, face_base, toward, kind in ((pair["lower"], pair["base"], 1, pair["kinds"][0]),
                                             (pair["upper"], pair["top_base"], -1, pair["kinds"][1])):
            if kind != "p":
                continue
            rail_span = pair["below"] if toward > 0 else pair["above"]
            widths = [item["w"] / item["nf"] for item in (SIGNAL_P + RELEASE_FAST_P + RELEASE_SLOW_P)
                      if item["kind"] == "pfet"]
            far = face_base + toward * (max(widths) + 0.2)
            near = rail_span[1] - 0.2 if toward > 0 else rail_span[2] + 0.2
            draw.rect("nwell", (row["well"] or 0.0) - 1.2, min(far, near), right + 0.2, max(far, near))
    bottom, top = rails[0][1], rails[-1][2]
    draw.rect("met4", ground_strap[0], bottom, ground_strap[1], top)
    draw.rect("met4", supply_strap[0], bottom, supply_strap[1], top)
    router.check()

    # declare the driver's ground and supply from its first device to the straps
    driver = pairs[0]["lower"]["positions"]["xdriver.xf1"]
    for name, net, (_, y0, y1), strap in (("ground", "vss", rails[0], ground_strap),
                                          ("supply", "vdd", rails[1], supply_strap)):
        draw.wires.append({"name": f"driver {name} rail", "layers": ["met1", "met2", "met3"], "partial": [],
                           "box": (driver, y0, strap[1], y1), "current": DRIVER_AVERAGE, "kind": "average",
                           "net": net, "along": "x"})
        for layer in ("via1", "via2"):
            draw.vias(f"driver {name} {layer}", layer, driver, y0, right, y1, DRIVER_AVERAGE, "average", net)
        draw.vias(f"driver {name} via3", "via3", strap[0], y0, strap[1], y1, DRIVER_AVERAGE, "average", net)

    # labels on the tracks, and the supplies on their straps
    for centre, boxes in channels:
        for net, box in boxes.items():
            if not net.startswith("x") and net not in ("vdd", "vss"):
                draw.label(net, "met3", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    draw.label("vss", "met4", sum(ground_strap) / 2, sum(rails[0][1:]) / 2)
    draw.label("vdd", "met4", sum(supply_strap) / 2, sum(rails[1][1:]) / 2)
    if wires is not None:
        wires.extend(draw.wires)
    return draw.cell
