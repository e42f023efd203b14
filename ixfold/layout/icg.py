"""Clock gate layout: output stage and NAND in the lower half, latch and inverters in the upper half.

CLK and en reach the NAND on two gate columns that run through a gap in the middle tie:
CLK on the latch's clock column, en on the column of the NAND's first enable finger.
"""

import math

from ..circuits import icg as icg_circuit
from ..rules import rule
from .canvas import Canvas, Half, snap
from .frame import contact_column, draw_frame
from .row import STRAP, LogicRow, Placer, strip_widths
from .stage import draw_stage


def draw(circuit, template):
    gate = rule("Gat.a")
    inner, outer = strip_widths()
    reach = rule("Cnt.f") + rule("Cnt.a") / 2
    size = rule("Cnt.a")
    height = template.site.height
    row_height = template.site.row_height
    margin = snap(max(rule("Act.b") / 2, rule("pSD.c") - template.psd.overhang))

    canvas = Canvas(circuit.name)
    lower = Half(canvas, height, upper=False)
    upper = Half(canvas, height, upper=True)
    logic = LogicRow(upper, template, icg_circuit.LOGIC_P)
    if abs(logic.width_n - icg_circuit.LOGIC_N) > 1e-9:
        raise ValueError(f"logic NMOS band is {logic.width_n} um, the circuit asks for {icg_circuit.LOGIC_N}")

    # lower bands: NAND NMOS sits over the clock strap that joins its outer fingers
    under = snap(template.rail.width / 2 + rule("M1.e"))
    n_top = snap(template.nwell.bottom - rule("NW.d"))
    n_bottom = snap(under + size + rule("Cnt.e"))
    p_top = snap(template.psd.pmos_top - rule("pSD.i"))
    if abs(n_top - n_bottom - icg_circuit.NAND_N) > 1e-9:
        raise ValueError(f"NAND NMOS band is {n_top - n_bottom:.3f} um, the circuit asks for {icg_circuit.NAND_N}")
    nand_p_bottom = snap(p_top - icg_circuit.NAND_P)

    # widths left of the clock column in the logic half: clock inverter, gap, latch up to s2
    # s2 holds its m contact clear of the clkn pad on the column left of it
    wide_s2 = snap(max(reach + rule("M1.a") / 2 + rule("M1.b") + size / 2 + rule("M1.c1") - gate / 2, inner))
    logic_left = snap(2 * outer + gate + rule("Act.b") + outer + gate + inner + gate + wide_s2)

    # output stage and the strip it shares with the NAND
    device_n, device_p = circuit.device("MNOUT"), circuit.device("MPOUT")
    shared = circuit.style == "drain-inner"
    # clock pads under the NAND sit toward the enable fingers, as far as Gat.b allows
    pad_offset = snap(gate / 2 + inner - rule("Gat.b") - size / 2 - rule("Cnt.d"))
    end_contact = snap(size / 2 + rule("M1.c1") + rule("M1.b") + rule("M1.a") / 2 - pad_offset - gate / 2)
    nand_strip = snap(end_contact + size / 2 + rule("Cnt.c"))

    # the shared strip ends the output's taller fingers Gat.d short of the NAND's
    last = snap(reach + size / 2 + rule("Cnt.c") + rule("Gat.d")) if shared else None
    stage_width = _stage_width(device_n.fingers, last)
    gap = 0.0 if shared else snap(rule("Act.b") + nand_strip)
    left = snap(max(margin, margin + logic_left - stage_width - gap))
    stage = draw_stage(lower, template, device_n, device_p, circuit.style, left, (n_bottom, n_top),
                       (p_top - device_p.finger_width, p_top), "GCLK", last=last, trim=shared)

    # NAND columns: a CLK, b en, c en, d CLK
    nand = Placer(stage.right + gap)
    for name in ("a", "ab", "b", "bc", "c", "cd", "d", "end"):
        if len(name) == 1:
            nand.column(name)
        else:
            nand.strip(name, nand_strip if name == "end" else inner)
    nand_left = stage.strips[-1][0] if shared else snap(stage.right + rule("Act.b"))
    lower.rect("Activ", nand_left, n_bottom, nand["end"][1], n_top)
    lower.rect("Activ", nand_left, nand_p_bottom, nand["end"][1], p_top)
    if not shared:
        side = snap(nand["a"][0] - end_contact)
        _rails(lower, template, side, (n_bottom, n_top), (nand_p_bottom, p_top))
    end = snap(nand["d"][1] + end_contact)
    _rails(lower, template, end, (n_bottom, n_top), (nand_p_bottom, p_top))

    # NAND straps onto the gate wire, and VDD between the enable fingers
    wire = stage.wire
    metal = rule("M1.a") / 2
    cap = rule("M1.c1")
    for name in ("ab", "cd"):
        x = nand.center(name)
        _, top = contact_column(lower, x, nand_p_bottom, p_top)
        lower.rect("Metal1", x - metal, wire[0], x + metal, top + cap)
    x = nand.center("bc")
    bottom, _ = contact_column(lower, x, n_bottom, n_top)
    lower.rect("Metal1", x - metal, bottom - cap, x + metal, wire[1])
    bottom, _ = contact_column(lower, x, nand_p_bottom, p_top)
    lower.rect("Metal1", x - metal, bottom - cap, x + metal, row_height)
    lower.rect("Metal1", stage.pad - size / 2, wire[0], nand.center("cd") + metal, wire[1])

    # enable fingers joined across the channel
    lower.rect("GatPoly", nand["b"][0], snap(n_top + rule("Gat.d")), nand["c"][1], snap(nand_p_bottom - rule("Gat.d")))

    # clock fingers joined on Metal1 under the NMOS band
    pads = (snap(nand.center("a") + pad_offset), snap(nand.center("d") - pad_offset))
    for x in pads:
        _poly_pad(lower, x, under)
    lower.rect("Metal1", pads[0] - size / 2 - cap, under, pads[1] + size / 2 + cap, under + size)

    # logic half, anchored on the two crossing columns
    a, b = nand["a"], nand["b"]
    upper_right = _logic(upper, logic, template, a, b, wide_s2)

    # gate columns in the lower half; a and b run on through the middle
    extension = rule("Gat.c")
    top_of_b = snap(height - (logic.n_bottom - extension))
    top_of_a = snap(height - logic.lane[0])
    pad_bottom = snap(under - rule("Cnt.d"))
    lower.rect("GatPoly", a[0], pad_bottom, a[1], top_of_a)
    lower.rect("GatPoly", b[0], n_bottom - extension, b[1], top_of_b)
    lower.rect("GatPoly", nand["c"][0], n_bottom - extension, nand["c"][1], p_top + extension)
    lower.rect("GatPoly", nand["d"][0], pad_bottom, nand["d"][1], p_top + extension)

    # crossing columns widened off the Activ, in both channels and through the middle
    crossing = snap(size + 2 * rule("Cnt.d"))
    away = rule("Gat.d")
    crossings = []
    # b starts at the top of its enable pad
    channel = {a: logic.n_top + away, b: logic.track(1) + size + rule("Cnt.d")}
    for span in (a, b):
        center = snap((span[0] + span[1]) / 2)
        x0, x1 = snap(center - crossing / 2), snap(center + crossing / 2)
        lower.rect("GatPoly", x0, p_top + away, x1, height - logic.p_top - away)
        upper.rect("GatPoly", x0, channel[span], x1, logic.p_bottom - away)
        crossings.append((x0, x1))
    lower.rect("GatPoly", a[0], n_top + away, snap(b[0] - rule("Gat.b")), nand_p_bottom - away)

    # boundary on the site grid
    right = max(nand["end"][1], upper_right) + margin
    site = template.site.width
    width = snap(math.ceil(right / site - 1e-6) * site)
    draw_frame(canvas, template, width, crossings=crossings)
    canvas.stage = stage
    return canvas


def _stage_width(fingers, last):
    inner, outer = strip_widths()
    return snap(outer + (fingers - 1) * inner + fingers * rule("Gat.a") + (outer if last is None else last))


def _rails(half, template, x, n_band, p_band):
    """A source strip's contacts, strapped to VSS and VDD."""
    metal = rule("M1.a") / 2
    cap = rule("M1.c1")
    _, top = contact_column(half, x, *n_band)
    half.rect("Metal1", x - metal, 0, x + metal, top + cap)
    bottom, _ = contact_column(half, x, *p_band)
    half.rect("Metal1", x - metal, bottom - cap, x + metal, template.site.row_height)


def _poly_pad(half, x, y):
    size = rule("Cnt.a")
    poly = rule("Cnt.d")
    half.rect("GatPoly", x - size / 2 - poly, y - poly, x + size / 2 + poly, y + size + poly)
    half.rect("Cont", x - size / 2, y, x + size / 2, y + size)


def _logic(half, row, template, a, b, wide_s2):
    """Latch, clock inverter and enable inverter; returns the right edge of their Activ."""
    gate = rule("Gat.a")
    inner, outer = strip_widths()
    reach = rule("Cnt.f") + rule("Cnt.a") / 2
    cap = rule("M1.c1")

    # left of the clock column: clock inverter, latch columns GATE and clkn
    place = Placer(a[0] - wide_s2 - gate - inner - gate - outer - rule("Act.b") - 2 * outer - gate)
    place.strip("clkn", outer)
    place.column("ck")
    place.strip("ck_rail", outer)
    place.skip(rule("Act.b"))
    place.strip("s0", outer)
    place.column("x1")
    place.strip("s1", inner)
    place.column("x2")
    place.strip("s2", wide_s2)

    # right of the enable column: latch end, enable inverter
    right = Placer(b[1])
    right.strip("s4", outer)
    right.skip(rule("Act.b"))
    right.strip("en_rail", outer)
    right.column("m_in")
    right.strip("en", outer)

    # active
    for band in ("n", "p"):
        row.active(band, place["clkn"][0], place["ck_rail"][1])
        row.active(band, place["s0"][0], right["s4"][1])
        row.active(band, right["en_rail"][0], right["en"][1])

    # columns; the clock column a and enable column b are drawn with the lower half
    row.column(place.center("ck"), lane=True)
    row.column(place.center("x1"))
    row.column(place.center("x2"))
    row.column(right.center("m_in"))
    a_center = snap((a[0] + a[1]) / 2)
    b_center = snap((b[0] + b[1]) / 2)
    row.lane_bar(place.center("ck"), a_center)

    # contact centres
    x = {
        "clkn": snap(place["clkn"][1] - reach),
        "ck_rail": snap(place["ck_rail"][0] + reach),
        "s0": snap(place["s0"][1] - reach),
        "s1": place.center("s1"),
        "s2p": snap(place["s2"][0] + reach),
        "s2n": snap(place["s2"][1] - reach),
        "s3": snap((a[1] + b[0]) / 2),
        "s4": snap(right["s4"][0] + reach),
        "en_rail": snap(right["en_rail"][1] - reach),
        "en": snap(right["en"][0] + reach),
    }

    # supplies
    for name in ("ck_rail", "en_rail"):
        row.strap("n", x[name], "rail")
        row.strap("p", x[name], "rail")
    row.strap("n", x["s0"], "rail")
    row.strap("n", x["s4"], "rail")
    row.strap("p", x["s1"], "rail")

    # clkn from the clock inverter to the latch
    row.strap("n", x["clkn"], 3)
    row.strap("p", x["clkn"], 1)
    row.pad(place.center("x2"), 1)
    row.wire(1, (x["clkn"], STRAP), place.center("x2"))

    # GATE pin, clear of the clkn strap
    start = snap(x["clkn"] + rule("M1.a") + rule("M1.b"))
    row.pad(place.center("x1"), 2)
    row.wire(2, (start, STRAP), place.center("x1"), pin="GATE")

    # p1: under the channel's top track, then over the PMOS band past the m strip
    row.strap("p", x["s0"], 3)
    row.strap("p", x["s2p"], [3, "over"])
    row.strap("p", x["s4"], "over")
    row.wire(3, (x["s0"], STRAP), (x["s2p"], STRAP))
    row.wire("over", (x["s2p"], STRAP), (x["s4"], STRAP))

    # m to the enable inverter, whose pad sits left of its input to clear the en strap
    m_pad = snap(x["en"] - rule("M1.a") / 2 - rule("M1.b") - rule("Cnt.a") / 2 - cap)
    row.strap("n", x["s2n"], 2)
    row.strap("p", x["s3"], 2)
    row.pad(m_pad, 2, column=right.center("m_in"))
    row.wire(2, (x["s2n"], STRAP), m_pad)

    # en to the enable column b
    row.strap("n", x["en"], 3)
    row.strap("p", x["en"], 1)
    row.pad(b_center, 1)
    row.wire(1, b_center, (x["en"], STRAP))

    # CLK pin over the lane, between the VSS straps of s0 and s4
    size = rule("Cnt.a")
    first = snap(x["s0"] + rule("M1.a") / 2 + rule("M1.b") + size / 2 + cap)
    last = snap(x["s4"] - rule("M1.a") / 2 - rule("M1.b") - size / 2 - cap)
    y = row.track("under")
    for contact in (first, snap(a_center + rule("Gat.a") / 2 - rule("Cnt.d") - size / 2)):
        half.rect("Cont", contact - size / 2, y, contact + size / 2, y + size)
    row.wire("under", first, last, pin="CLK")
    return right["en"][1]
