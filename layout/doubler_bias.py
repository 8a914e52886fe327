"""Doubler bias."""
from layout.draw import (
    CONTACTED, POLY_ENDCAP, TAP_WIDTH, Drawing, mim, mos_row, strap, tail_mirror, tap_ring,
    tap_strip, via2_on,
)

EDGE = 22.4
BYPASS_FINGERS = 15
RETURN_X = 21.3

TAIL_AVERAGE = 3.0


def doubler_bias(wires=None):
    """Tail mirror along the lower edge, its bypass above, the load MIM at the top beside dbl."""
    draw = Drawing("doubler_bias")
    labels = []
    ring = TAP_WIDTH

    # tail mirror, forty fingers between dummies
    # The mirror's reference diode is in the bias block, a schematic, so the
    # fingers run along the lower edge that faces it.
    mirror = tail_mirror(draw, 40, TAIL_AVERAGE, EDGE)
    length = mirror["length"]
    vss_track = mirror["tracks"]["vss"]
    labels.append(("vss", "met3", 0.0, (vss_track[1] + vss_track[3]) / 2))
    tail_track = mirror["tracks"]["tail"]
    labels.append(("tail", "met3", 0.0, (tail_track[1] + tail_track[3]) / 2))
    nbias_track = mirror["tracks"]["nbias/gate"]
    labels.append(("nbias", "met2", 0.0, (nbias_track[1] + nbias_track[3]) / 2))

    # substrate strip between the rows, tied down the dummy columns
    strip = (mirror["top"] + 0.6, mirror["top"] + 0.6 + ring)
    reach = EDGE - ring
    tap_strip(draw, -reach, strip[0], reach, strip[1], "p", (-reach + 0.3, strip[0], reach - 0.3, strip[1]))
    for x in (-length / 2 + CONTACTED / 2, length / 2 - CONTACTED / 2):
        draw.rect("met1", x - 0.13, mirror["diffusion"][3], x + 0.13, strip[1])

    # bypass, two rows of fifteen 20 um fingers with the gate on vdd
    bypass_y = strip[1] + 0.8 + POLY_ENDCAP
    row_length = (BYPASS_FINGERS + 1) * CONTACTED + BYPASS_FINGERS * 1.0
    rows = []
    for x0 in (-0.5 - row_length, 0.5):
        rows.append(mos_row(draw, x0, bypass_y, "nfet", 20.0, 1.0, ["tail"] * (BYPASS_FINGERS + 1),
                            ["vdd"] * BYPASS_FINGERS, {"tail": (0.5, 19.5)}, {"vdd": (0.8, 1.4)}))
    gate_track = rows[0]["tracks"]["vdd/gate"]
    draw.rect("met2", rows[0]["right"], gate_track[1], rows[1]["left"], gate_track[3])
    labels.append(("vdd", "met2", 0.0, (gate_track[1] + gate_track[3]) / 2))

    # tail straps from the mirror's drains into each bypass row
    # Each strap is declared for the whole tail current, because the bypass
    # current need not share evenly between the four.
    for side, row in zip(("left", "right"), rows):
        bypass_track = row["tracks"]["tail"]
        for end, x in (("outer", row["left"] + row_length / 4), ("inner", row["right"] - row_length / 4)):
            if side == "right":
                end = "inner" if end == "outer" else "outer"
            strap(draw, x, tail_track[1], bypass_track[1] + 2.0, width=2.0)
            via2_on(draw, x, (0, bypass_track[1], 0, bypass_track[1] + 2.0), width=2.0)
            name = f"bypass strap {side} {end}"
            draw.wire(name, ["met3"], x - 1.0, tail_track[3], x + 1.0, bypass_track[1], TAIL_AVERAGE, "rms", "tail")
            draw.vias(f"{name} via2", "via2", x - 1.0, bypass_track[1], x + 1.0, bypass_track[1] + 2.0,
                      TAIL_AVERAGE, "rms", "tail")

    # second substrate strip, so no point of the 20 um rows is 15 um from a tap
    upper = (gate_track[3] + 0.6, gate_track[3] + 0.6 + ring)
    tap_strip(draw, -reach, upper[0], reach, upper[1], "p", (-reach + 0.3, upper[0], reach - 0.3, upper[1]))

    # load MIM at the top edge, its bottom plate returned to vss down the left side
    capacitor = mim(draw, -6.25, upper[1] + 1.2, 12.5, 12.5)
    bottom = capacitor["bottom"]
    draw.rect("met3", -RETURN_X - 1.0, vss_track[1], -RETURN_X + 1.0, bottom[1] + 2.0)
    draw.rect("met3", -RETURN_X - 1.0, vss_track[1], mirror["left"] + 0.5, vss_track[3])
    draw.rect("met3", -RETURN_X - 1.0, bottom[1], bottom[0] + 1.0, bottom[1] + 2.0)
    top_plate = capacitor["top"]
    labels.append(("dbl", "met4", 0.0, (top_plate[1] + top_plate[3]) / 2))

    # substrate ring
    tap_ring(draw, -EDGE, 0.0, EDGE, bottom[3] + 0.8 + ring, "p")

    for text, metal, x, y in labels:
        draw.label(text, metal, x, y)
    if wires is not None:
        wires.extend(draw.wires)
    return draw.cell
