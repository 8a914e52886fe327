"""Clock buffer."""
from layout.draw import (
    CONTACTED, LICON, LICON_PITCH, POLY_ENDCAP, TAP_WIDTH, Drawing, cuts, mim, poly_resistor, tap_strip,
    via_stack,
)

# rows, channels and rails
GAP = 0.5
RAIL_OFFSET = 2.0
RAIL_SINGLE = 1.0
RAIL_WIDE = 3.0
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
CHANNEL_MARGIN = 0.6
STRAP_WIDTH = 3.0

# pins below the diffusion, in the row's own coordinate towards the channel
DRAIN_BAR = (-0.80, -0.48)
SOURCE_BAR = (-1.40, -1.08)
PIN_REACH = 0.6

# the driver's supply and ground, against about 3 mA average for the whole buffer
DRIVER_AVERAGE = 5.0

# coupling and isolation that the release and the driver share with the stages
SPACING = {"met2": 0.2, "met4": 0.35}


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


def nfet(name, width, length, fingers, drain, gate, source):
    return {"kind": "nfet", "name": name, "w": width, "l": length, "nf": fingers,
            "d": drain, "g": gate, "s": source}


def pfet(name, width, length, fingers, drain, gate, source):
    return {"kind": "pfet", "name": name, "w": width, "l": length, "nf": fingers,
            "d": drain, "g": gate, "s": source}


def resistor(name, width, length, bars, first, second):
    return {"kind": "res", "name": name, "w": width, "l": length, "bars": bars, "ends": (first, second)}


def capacitor(name, side, top, bottom):
    return {"kind": "mim", "name": name, "side": side, "top": top, "bottom": bottom}


def gap(width):
    return {"kind": "gap", "w": width}


# signal path, nfets and passives along the ground rail
SIGNAL_N = [
    capacitor("xcin", 3.5, "in", "gate"),
    resistor("xpreampfb", 0.69, 21.0, 4, "pre", "gate"),
    resistor("xpreamp.xrload", 1.41, 5.85, 1, "pre", "vdd"),
    nfet("xpreamp.xn", 12, 0.15, 3, "pre", "gate", "preamp_foot"),
    nfet("xpreamp.xfoot", 36, 0.15, 6, "preamp_foot", "awake", "vss"),
    resistor("xgain.xrload", 1.41, 4.4, 1, "amp", "vdd"),
    nfet("xgain.xn", 16, 0.15, 4, "amp", "pre", "gain_foot"),
    nfet("xgain.xfoot", 48, 0.15, 8, "gain_foot", "awake", "vss"),
    capacitor("xcamp", 5.5, "amp", "front_in"),
    resistor("xfeedback", 0.69, 21.0, 4, "first", "front_in"),
    nfet("xfront.xn", 4, 0.15, 2, "first", "front_in", "front_foot"),
    nfet("xfront.xfoot", 16, 0.15, 4, "front_foot", "awake", "vss"),
    nfet("xdriver.xn1", 4, 0.15, 2, "s1", "first", "f1"),
    nfet("xdriver.xf1", 16, 0.15, 4, "f1", "vdd", "vss"),
    nfet("xdriver.xn2", 4, 0.15, 2, "s2", "s1", "vss"),
    nfet("xdriver.xn3", 4, 0.15, 2, "s3", "s2", "vss"),
    nfet("xdriver.xn4", 6.4, 0.15, 2, "s4", "s3", "f4"),
    nfet("xdriver.xf4", 25.6, 0.15, 8, "f4", "open", "vss"),
    nfet("xdriver.xn5", 11.2, 0.15, 4, "out", "s4", "vss"),
]

# signal path, pfets along the supply rail
SIGNAL_P = [
    gap(40.0),
    pfet("xfront.xp", 10, 0.15, 2, "first", "front_in", "vdd"),
    pfet("xfront.xhold", 1, 0.15, 1, "first", "awake", "vdd"),
    pfet("xdriver.xp1", 10, 0.15, 2, "s1", "first", "vdd"),
    pfet("xdriver.xp2", 10, 0.15, 2, "s2", "s1", "vdd"),
    pfet("xdriver.xp3", 10, 0.15, 2, "s3", "s2", "vdd"),
    pfet("xdriver.xp4", 16, 0.15, 4, "s4", "s3", "vdd"),
    pfet("xdriver.xhold4", 1, 0.15, 1, "s4", "open", "vdd"),
    pfet("xdriver.xp5", 28, 0.15, 8, "out", "s4", "vdd"),
]

SIGNAL_TRACKS = {"gate": 0, "amp": 0, "s2": 0, "f4": 0,
                 "in": 1, "preamp_foot": 1, "gain_foot": 1, "front_foot": 1, "f1": 1,
                 "pre": 2, "front_in": 2, "out": 2, "vdd": 3, "awake": 4, "open": 4,
                 "first": 5, "s1": 6, "s3": 7, "s4": 8}


def transistor(face, x0, device, rail, pins):
    """Fingers on one diffusion, drains and sources joined below it, gates above it."""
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
        face.rect("met1", sources[0] - 0.13, -RAIL_OFFSET - 0.1, sources[-1] + 0.13, SOURCE_BAR[1])
        left = x0 - 0.2
    else:
        face.rect("met1", x0 - PIN_REACH - 0.2, SOURCE_BAR[0], sources[-1] + 0.13, SOURCE_BAR[1])
        pins.append((device["s"], x0 - PIN_REACH, face.y(sum(SOURCE_BAR) / 2), "via1"))
        left = x0 - PIN_REACH - 0.35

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
    return left, right + PIN_REACH + 0.35, top + 1.0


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
    return x0, centres[-1] + width / 2 + 0.9, far


def coupling(face, x0, item, pins, plates):
    """A MIM with its bottom plate tabbed on the left and its top plate on the right, both towards the channel."""
    side = item["side"]
    capacitor_shape = mim(face, x0 + 0.2, 0.2, side, side)
    bottom = capacitor_shape["bottom"]
    edge = bottom[3]

    # bottom plate tab to a via2 landing
    face.rect("met3", bottom[0], edge - 0.1, bottom[0] + 0.7, edge + 0.9)
    cuts(face, "via2", 0.2, 0.2, bottom[0] + 0.15, edge + 0.45, bottom[0] + 0.55, edge + 0.85, 0.0, 0.0)
    pins.append((item["bottom"], bottom[0] + 0.35, face.y(edge + 0.65), "via2"))

    # Keep the top plate's landing 1.4 um from the capacitor, which is the
    # spacing that both decks ask of unrelated metal 3.
    top = capacitor_shape["top"]
    reach = (top[2] - 0.75, top[2])
    face.rect("met4", reach[0], top[3] - 0.5, reach[1], edge + 2.05)
    face.rect("met3", reach[0], edge + 1.4, reach[1], edge + 2.6)
    cuts(face, "via3", 0.2, 0.2, reach[0] + 0.1, edge + 1.5, reach[1] - 0.1, edge + 1.95, 0.0, 0.0)
    pins.append((item["top"], (reach[0] + reach[1]) / 2, face.y(edge + 2.35), "via2"))
    plates.append((item["top"], reach[0], min(face.y(top[1]), face.y(edge + 2.05)),
                   reach[1], max(face.y(top[1]), face.y(edge + 2.05))))
    plates.append((item["top"], top[0], min(face.y(top[1]), face.y(top[3])), top[2],
                   max(face.y(top[1]), face.y(top[3]))))
    return x0, x0 + side + 0.6, edge + 2.7


def place(face, items, rail, x_start):
    """Items left to right from x_start; their pins and their reach towards the channel."""
    pins, plates = [], []
    x = x_start
    reach = 0.0
    right = x_start
    for item in items:
        if item["kind"] == "gap":
            x += item["w"]
            continue
        if item["kind"] in ("nfet", "pfet"):
            left, right, far = transistor(face, x + PIN_REACH + 0.35, item, rail, pins)
        elif item["kind"] == "res":
            left, right, far = resistor_bars(face, x, item, pins)
        else:
            left, right, far = coupling(face, x, item, pins, plates)
        reach = max(reach, far)
        x = right + GAP
    return {"pins": pins, "plates": plates, "reach": reach, "right": right, "face": face}


def rail(draw, y0, y1, x0, x1, kind, wide):
    """A tap strip in the middle of a rail; a wide rail stacks the first three metals."""
    middle = (y0 + y1) / 2
    tap_strip(draw, x0, middle - TAP_WIDTH / 2, x1, middle + TAP_WIDTH / 2, kind,
              (x0 + 0.3, middle - TAP_WIDTH / 2, x1 - 0.3, middle + TAP_WIDTH / 2))
    if wide:
        via_stack(draw, x0, y0, x1, y1, "met1", "met3")
    else:
        draw.rect("met1", x0, y0, x1, y1)


class Router:
    """Written-out channel tracks, with checks that no two nets touch."""

    def __init__(self, draw):
        self.draw = draw
        self.shapes = {"met2": [], "met4": []}

    def keep(self, layer, net, x0, y0, x1, y1):
        self.shapes[layer].append((net, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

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
            self.draw.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        elif via == "via2":
            self.draw.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        reach = 0.16 if via == "via1" else 0.185
        self.draw.rect("met2", x - 0.15, y - reach, x + 0.15, track + 0.185)
        self.draw.rect("via2", x - 0.1, track - 0.1, x + 0.1, track + 0.1)
        self.keep("met2", net, x - 0.15, y - reach, x + 0.15, track + 0.185)

    def drop_above(self, net, x, y, track, via):
        if via == "via1":
            self.draw.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            self.draw.rect("met2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
            self.keep("met2", net, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        if via in ("via1", "via2"):
            self.draw.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            self.draw.rect("met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        self.draw.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.draw.rect("met4", x - 0.2, track - 0.165, x + 0.2, y + 0.165)
        self.draw.rect("via3", x - 0.1, track - 0.1, x + 0.1, track + 0.1)
        self.keep("met4", net, x - 0.2, track - 0.165, x + 0.2, y + 0.165)

    def link(self, net, x, low, high):
        """Join a net's tracks in two channels on metal 4."""
        self.draw.rect("met4", x - 0.2, low - 0.165, x + 0.2, high + 0.165)
        for y in (low, high):
            self.draw.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.keep("met4", net, x - 0.2, low - 0.165, x + 0.2, high + 0.165)

    def check(self):
        for layer, shapes in self.shapes.items():
            space = SPACING[layer]
            ordered = sorted(shapes, key=lambda shape: shape[1])
            for index, (net, x0, y0, x1, y1) in enumerate(ordered):
                for other, u0, v0, u1, v1 in ordered[index + 1:]:
                    if u0 >= x1 + space:
                        break
                    if other != net and v0 < y1 + space and y0 < v1 + space:
                        raise ValueError(f"layout: clock_buffer: {layer} of {net} at ({x0:.2f}, {y0:.2f}) "
                                         f"meets {other} at ({u0:.2f}, {v0:.2f})")


def clock_buffer(wires=None):
    """The signal path along the bottom, the release above it."""
    draw = Drawing("clock_buffer")
    router = Router(draw)
    labels = []
    left = 0.0

    # signal path rows around their channel
    ground = (0.0, RAIL_WIDE)
    n_base = ground[1] + RAIL_OFFSET
    signal_n = place(Facing(draw, n_base, 1), SIGNAL_N, "vss", left)
    channel = n_base + signal_n["reach"]
    tracks_height = 2 * CHANNEL_MARGIN + max(SIGNAL_TRACKS.values()) * TRACK_PITCH + TRACK_WIDTH
    p_probe = place(Facing(Drawing("probe"), 0.0, -1), SIGNAL_P, "vdd", left)
    p_base = channel + tracks_height + p_probe["reach"]
    signal_p = place(Facing(draw, p_base, -1), SIGNAL_P, "vdd", left)
    supply = (p_base + RAIL_OFFSET, p_base + RAIL_OFFSET + RAIL_WIDE)
    right = max(signal_n["right"], signal_p["right"]) + 1.0

    # one supply tap for the gate that sits on vdd
    pins = signal_n["pins"] + signal_p["pins"] + [("vdd", right - 0.5, supply[0] + 0.3, "met3")]
    centre, boxes = router.channel(channel, SIGNAL_TRACKS, pins)

    # rails and well
    rail(draw, ground[0], ground[1], left - 1.0, right, "p", True)
    rail(draw, supply[0], supply[1], left - 1.0, right, "n", True)
    draw.rect("nwell", left - 1.2, p_base - max(item["w"] / item["nf"] for item in SIGNAL_P if "nf" in item) - 0.2,
              right + 0.2, supply[1] + 0.2)
    router.check()

    for net, box in boxes.items():
        labels.append((net, "met3", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2))
    labels.append(("vss", "met3", right - 2.0, sum(ground) / 2))
    labels.append(("vdd", "met3", right - 2.0, sum(supply) / 2))
    for text, metal, x, y in labels:
        draw.label(text, metal, x, y)
    if wires is not None:
        wires.extend(draw.wires)
    return draw.cell
