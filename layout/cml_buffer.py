"""CML buffer."""
from layout.draw import (
    CONTACTED, POLY_ENDCAP, TAP_WIDTH, Drawing, cuts, interleaved, mim, mos_row,
    poly_resistor, strap, tail_mirror, tap_ring, tap_strip, via2_on, via_stack,
)

EDGE = 19.0
ISOLATION_BARS = (11.0, 12.6, 14.2, 15.8)
ISOLATION_LENGTH = 85.0 / 4
LOAD_X = 6.5
GATE_X = 2.0

TAIL_AVERAGE = 1.5

# 50 fF of coupling at 2.2 GHz and 1.2 V peak draws about 0.6 mA rms
INPUT_RMS = 0.6

# series elements from inp's port to the coupling MIM's top plate
WORST_PATH = [("input inp", 0.5)]


class Side:
    """A drawing reflected about x = 0 when sign is -1."""

    def __init__(self, draw, sign):
        self.draw = draw
        self.sign = sign

    def rect(self, layer, x0, y0, x1, y1):
        self.draw.rect(layer, self.sign * x0, y0, self.sign * x1, y1)

    def wire(self, name, layers, x0, y0, x1, y1, current, kind, net=None):
        self.draw.wire(name, layers, self.sign * x0, y0, self.sign * x1, y1, current, kind, net)


def cml_buffer(wires=None):
    """Pair and tail on the axis; coupling, isolation and loads mirrored either side."""
    draw = Drawing("cml_buffer")
    labels = []
    ring = TAP_WIDTH

    # tail mirror, twenty fingers between dummies
    # The vss port sits on the source track, so the ring carries none of the
    # stage's current.
    tail = tail_mirror(draw, 20, TAIL_AVERAGE, EDGE)
    length = tail["length"]
    vss_track = tail["tracks"]["vss"]

    # substrate strip between the rows, tied down the dummy columns
    strip = (tail["top"] + 0.6, tail["top"] + 0.6 + ring)
    reach = length / 2 + 0.3
    tap_strip(draw, -reach, strip[0], reach, strip[1], "p")
    for x in (-length / 2 + CONTACTED / 2, length / 2 - CONTACTED / 2):
        draw.rect("met1", x - 0.13, tail["diffusion"][3], x + 0.13, strip[1])

    # pair, A A B B B B A A between dummies
    columns, gates = interleaved("ABBA", {"A": "outn", "B": "outp"}, {"A": "gp", "B": "gn"}, "tail")
    length = len(columns) * CONTACTED + len(gates) * 0.15
    pair = mos_row(draw, -length / 2, strip[1] + 0.8 + POLY_ENDCAP, "nfet", 4.0, 0.15, columns, gates,
                   {"tail": (0.05, 1.0), "outn": (1.45, 2.35), "outp": (2.8, 3.7)},
                   {"gp": (0.8, 1.2), "gn": (2.0, 2.4)})

    # pair's source track, stacked for the same reason as the mirror's
    pair_tail = pair["tracks"]["tail"]
    via_stack(draw, pair_tail[0], pair_tail[1], pair_tail[2], pair_tail[3], "met2", "met3")
    draw.wire("pair tail track", ["met2", "met3"], *pair_tail, TAIL_AVERAGE, "average", "tail")
    draw.vias("pair tail track via2", "via2", *pair_tail, TAIL_AVERAGE, "average", "tail")

    # tail strap on the axis between the stacked tracks
    tail_low, tail_high = tail["tracks"]["tail"], pair_tail
    strap(draw, 0.0, tail_low[1], tail_high[3], width=2.0)
    draw.wires.append({"name": "tail strap", "layers": ["met3"], "box": (-1.0, tail_low[1], 1.0, tail_high[3]),
                       "current": TAIL_AVERAGE, "kind": "average", "net": "tail"})
    labels.append(("tail", "met3", 0.0, strip[1]))

    gate_run = pair["top"] + 0.6
    load_y = gate_run + 0.4
    for sign, gate, output, port in ((-1, "gp", "outn", "inp"), (1, "gn", "outp", "inn")):
        side = Side(draw, sign)

        # load, its lower head on the output's track
        heads = poly_resistor(side, LOAD_X, load_y, 4.1, width=2.85)
        lower, upper = heads
        track = pair["tracks"][output]
        side.rect("met2", length / 2, track[1], lower[2], track[3])
        side.rect("met2", lower[0], track[1], lower[2], lower[3])
        cuts(side, "via1", 0.15, 0.17, lower[0], lower[1], lower[2], lower[3], 0.055, 0.085)
        labels.append((output, "met2", sign * LOAD_X, track[3] + 1.0))

        # load's upper head up to the supply line
        supply = (upper[3] + 0.7, upper[3] + 1.7)
        side.rect("met1", upper[0], upper[1], upper[2], supply[1])
        cuts(side, "via1", 0.15, 0.17, upper[0], supply[0], upper[2], supply[1], 0.055, 0.085)

        # isolation resistor, four bars in series from the gate to vbias
        bars = [poly_resistor(side, x, 1.6, ISOLATION_LENGTH, width=0.69) for x in ISOLATION_BARS]
        for k in range(3):
            end = 0 if k % 2 == 0 else 1
            near, far = bars[k][end], bars[k + 1][end]
            side.rect("met1", near[0], near[1], far[2], near[3])

        # gate run from the pair's gate track out to the first bar and up to the MIM
        gate_track = pair["tracks"][f"{gate}/gate"]
        via2_on(side, GATE_X, gate_track)
        side.rect("met3", GATE_X - 0.3, gate_track[1], GATE_X + 0.3, gate_run + 0.6)
        side.rect("met3", GATE_X - 0.3, gate_run, ISOLATION_BARS[0] + 0.3, gate_run + 0.6)
        first_head = bars[0][1]
        via_stack(side, first_head[0], first_head[1], first_head[2], first_head[3], "met1", "met3")
        capacitor = mim(side, ISOLATION_BARS[0] - 1.5, first_head[3] + 1.6, 5.0, 5.0)
        side.rect("met3", ISOLATION_BARS[0] - 0.3, gate_run, ISOLATION_BARS[0] + 0.3, capacitor["bottom"][1] + 0.5)
        labels.append((gate, "met3", sign * GATE_X, gate_run + 0.3))

        # input on metal 4 out to the cell's edge
        middle = (capacitor["top"][1] + capacitor["top"][3]) / 2
        side.wire(f"input {port}", ["met4"], capacitor["top"][0] + 0.5, middle - 0.5, EDGE, middle + 0.5,
                  INPUT_RMS, "rms", port)
        labels.append((port, "met4", sign * (EDGE - 0.3), middle))

        # last bar's upper head up to the vbias line
        last = bars[-1][1]
        vbias_line = (last[3] + 0.5, last[3] + 1.1)
        side.rect("met1", last[0], last[1], last[2], vbias_line[1])
        cuts(side, "via1", 0.15, 0.17, last[0], vbias_line[0], last[2], vbias_line[1], 0.055, 0.085)

    # supply and vbias lines across the cell
    draw.rect("met2", -LOAD_X - 1.425, supply[0], LOAD_X + 1.425, supply[1])
    labels.append(("vdd", "met2", 0.0, sum(supply) / 2))
    draw.rect("met2", -ISOLATION_BARS[-1] - 0.345, vbias_line[0], ISOLATION_BARS[-1] + 0.345, vbias_line[1])
    labels.append(("vbias", "met2", 0.0, sum(vbias_line) / 2))
    nbias_track = tail["tracks"]["nbias/gate"]
    labels.append(("nbias", "met2", 0.0, (nbias_track[1] + nbias_track[3]) / 2))

    # substrate ring
    top_edge = capacitor["bottom"][3] + 0.8 + ring
    tap_ring(draw, -EDGE, 0.0, EDGE, top_edge, "p")
    labels.append(("vss", "met3", 0.0, (vss_track[1] + vss_track[3]) / 2))

    for text, metal, x, y in labels:
        draw.label(text, metal, x, y)
    if wires is not None:
        wires.extend(draw.wires)
    return draw.cell
