"""Clock gate layout: output stage and NAND in the lower half, latch and inverters in the upper half.

CLK and en reach the NAND on gate columns that run through gaps in the middle tie. CLK comes
down both clock fingers from the CLK pin, which runs beside the middle rail in the upper half;
en comes down the NAND's first enable finger, which is also the latch's enable column.
"""

import math

from ..circuits import icg as icg_circuit
from ..rules import rule
from .canvas import GRID, Canvas, Half, snap
from .frame import contact_column, draw_frame, rail_strap
from .row import STRAP, LogicRow, Placer, strip_widths
from .stage import draw_stage


def draw(circuit, template):
    gate = rule("Gat.a")
    inner, outer = strip_widths()
    reach = rule("Cnt.f") + rule("Cnt.a") / 2
    size = rule("Cnt.a")
    poly = rule("Cnt.d")
    away = rule("Gat.d")
    extension = rule("Gat.c")
    height = template.site.height
    row_height = template.site.row_height
    margin = snap(max(rule("Act.b") / 2, rule("pSD.c") - template.psd.overhang))

    canvas = Canvas(circuit.name)
    lower = Half(canvas, height, upper=False)
    upper = Half(canvas, height, upper=True)
    logic = LogicRow(upper, template, icg_circuit.LOGIC_N, icg_circuit.LOGIC_P)

    # lower bands, NAND and output NMOS alike
    n_top = snap(template.nwell.bottom - rule("NW.d"))
    n_bottom = snap(n_top - icg_circuit.NAND_N)
    p_top = snap(template.psd.pmos_top - rule("pSD.i"))
    nand_p_bottom = snap(p_top - icg_circuit.NAND_P)
    if n_bottom < template.tie.psd_height / 2 + rule("pSD.j") - 1e-9:
        raise ValueError(f"NAND NMOS of {icg_circuit.NAND_N} um runs into the tie implant")

    # logic half left of the clock column: clock inverter, gap, latch up to s2
    logic_left = snap(2 * outer + gate + rule("Act.b") + outer + gate + inner + gate + _wide_s2())

    # output stage; in drain-inner its last source strip is the NAND's first, and the
    # output's taller PMOS fingers stop Gat.d short of the NAND's
    device_n, device_p = circuit.device("MNOUT"), circuit.device("MPOUT")
    shared = circuit.style == "drain-inner"
    last = snap(reach + size / 2 + rule("Cnt.c") + away) if shared else None
    stage_width = _stage_width(device_n.fingers, last)
    gap = 0.0 if shared else snap(rule("Act.b") + outer)
    left = snap(max(margin, margin + logic_left - stage_width - gap))
    stage = draw_stage(lower, template, device_n, device_p, circuit.style, left, (n_bottom, n_top),
                       (p_top - device_p.finger_width, p_top), "GCLK", last=last, trim=shared)

    # NAND columns: a CLK, b en, c en, d CLK
    nand = Placer(stage.right + gap)
    for name in ("a", "ab", "b", "bc", "c", "cd", "d", "end"):
        if len(name) == 1:
            nand.column(name)
        else:
            nand.strip(name, outer if name == "end" else inner)
    nand_left = stage.strips[-1][0] if shared else snap(stage.right + rule("Act.b"))
    lower.rect("Activ", nand_left, n_bottom, nand["end"][1], n_top)
    lower.rect("Activ", nand_left, nand_p_bottom, nand["end"][1], p_top)
    if not shared:
        rail_strap(lower, template, snap(nand["a"][0] - reach), (n_bottom, n_top), (nand_p_bottom, p_top))
    rail_strap(lower, template, snap(nand["d"][1] + reach), (n_bottom, n_top), (nand_p_bottom, p_top))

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
    lower.rect("GatPoly", nand["b"][0], snap(n_top + away), nand["c"][1], snap(nand_p_bottom - away))

    # logic half, anchored on the crossing columns
    a, b, d = nand["a"], nand["b"], nand["d"]
    upper_right = _logic(upper, logic, a, b, d)

    # gate columns; a and b run on to the far end of the logic half, d up to its pad there
    foot = snap(n_bottom - extension)
    far = snap(height - (logic.n_bottom - extension))
    pad_top = snap(height - (logic.middle - poly))
    lower.rect("GatPoly", a[0], foot, a[1], far)
    lower.rect("GatPoly", b[0], foot, b[1], far)
    lower.rect("GatPoly", nand["c"][0], foot, nand["c"][1], p_top + extension)
    lower.rect("GatPoly", d[0], foot, d[1], pad_top)

    # crossings widened off the Activ; d stays narrow through the tie so its last piece keeps Act.d
    crossing = snap(size + 2 * poly)
    tie = template.tie.activ_height / 2
    low, high = snap(p_top + away), snap(height - logic.p_top - away)
    crossings = []
    for span in (a, b, d):
        center = snap((span[0] + span[1]) / 2)
        x0, x1 = snap(center - crossing / 2), snap(center + crossing / 2)
        if span is d:
            lower.rect("GatPoly", x0, low, x1, snap(row_height - tie - away))
            lower.rect("GatPoly", x0, snap(row_height + tie + away), x1, pad_top)
            crossings.append(span)
        else:
            lower.rect("GatPoly", x0, low, x1, high)
            crossings.append((x0, x1))

    # clock fingers widened in the lower channel, toward the strips that carry no poly
    lower.rect("GatPoly", a[0], snap(n_top + away), snap(b[0] - rule("Gat.b")), snap(nand_p_bottom - away))
    lower.rect("GatPoly", d[0], snap(n_top + away), snap(d[1] + crossing - gate), snap(nand_p_bottom - away))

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


def _logic(half, row, a, b, d):
    """Latch, clock inverter and enable inverter; returns the right edge of their Activ."""
    gate = rule("Gat.a")
    inner, outer = strip_widths()
    reach = rule("Cnt.f") + rule("Cnt.a") / 2
    size = rule("Cnt.a")
    poly = rule("Cnt.d")
    metal = rule("M1.a") / 2
    cap = rule("M1.c1")
    pad_reach = size / 2 + cap
    clear = snap(metal + rule("M1.b") + pad_reach)

    # left of the clock column: clock inverter, latch columns GATE and clkn
    place = Placer(a[0] - _wide_s2() - gate - inner - gate - outer - rule("Act.b") - 2 * outer - gate)
    place.strip("clkn", outer)
    place.column("ck")
    place.strip("ck_rail", outer)
    place.skip(rule("Act.b"))
    place.strip("s0", outer)
    place.column("x1")
    place.strip("s1", inner)
    place.column("x2")
    place.strip("s2", a[0] - place.x)

    # right of the enable column: latch end, enable inverter with VDD on the far side; the
    # inverter keeps the m pad, which hangs left of its en strap, Gat.b from b's en pad
    right = Placer(b[1])
    right.strip("s4", outer)
    rise = row.track(2) - row.track(1) - size - 2 * poly
    beside = math.sqrt(max(rule("Gat.b") ** 2 - rise ** 2, 0))
    m_pad_left = (b[0] + b[1]) / 2 + size / 2 + poly + beside
    en_left = m_pad_left + size + poly + metal + rule("M1.b") - (outer - reach)
    right.skip(max(rule("Act.b"), math.ceil((en_left - right.x) / GRID - 1e-9) * GRID))
    right.strip("en", outer)
    right.column("m_in")
    right.strip("en_rail", outer)

    # active
    for band in ("n", "p"):
        row.active(band, place["clkn"][0], place["ck_rail"][1])
        row.active(band, place["s0"][0], right["s4"][1])
        row.active(band, right["en"][0], right["en_rail"][1])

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
        "en": snap(right["en"][1] - reach),
        "en_rail": snap(right["en_rail"][0] + reach),
    }
    centers = {name: place.center(name) for name in ("ck", "x1", "x2")}
    centers["m_in"] = right.center("m_in")
    a_center = snap((a[0] + a[1]) / 2)
    b_center = snap((b[0] + b[1]) / 2)
    d_center = snap((d[0] + d[1]) / 2)

    # columns; a, b and d are drawn with the lower half
    middle_top = snap(row.middle + size + poly)
    row.column(centers["ck"], top=middle_top)
    row.column(centers["x1"])
    row.column(centers["x2"])
    row.column(centers["m_in"])

    # columns widened in the channel where nothing sits beside them; b only toward a, since
    # the m pad lies close on its other side
    crossing = snap(size + 2 * poly)
    for center in (centers["ck"], a_center):
        half.rect("GatPoly", center - crossing / 2, row.n_top + rule("Gat.d"),
                  center + crossing / 2, row.p_bottom - rule("Gat.d"))
    half.rect("GatPoly", a_center + crossing / 2 + rule("Gat.b"), row.track(1) + size + poly,
              b[1], row.p_bottom - rule("Gat.d"))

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
    row.pad(centers["x2"], 1)
    row.wire(1, (x["clkn"], STRAP), centers["x2"])

    # GATE pin, clear of the clkn strap
    start = snap(x["clkn"] + rule("M1.a") + rule("M1.b"))
    row.pad(centers["x1"], 2)
    row.wire(2, (start, STRAP), centers["x1"], pin="GATE")

    # p1: under the channel's top track, then over the PMOS band past the m strip
    row.strap("p", x["s0"], 3)
    row.strap("p", x["s2p"], [3, "over"])
    row.strap("p", x["s4"], "over")
    row.wire(3, (x["s0"], STRAP), (x["s2p"], STRAP))
    row.wire("over", (x["s2p"], STRAP), (x["s4"], STRAP))

    # m to the enable inverter; its pad sits left of the en strap and reaches m_in on a
    # poly stub, with its Metal1 capped above and below so the wire can end flush
    m_pad = snap(x["en"] - metal - rule("M1.b") - size / 2)
    row.strap("n", x["s2n"], 2)
    row.strap("p", x["s3"], 2)
    row.pad(m_pad, 2, column=centers["m_in"])
    y = row.track(2)
    half.rect("Metal1", m_pad - size / 2, y - cap, m_pad + size / 2, y + size + cap)
    row.wire(2, (x["s2n"], STRAP), (m_pad, STRAP))

    # en to the enable column b
    row.strap("n", x["en"], 3)
    row.strap("p", x["en"], 1)
    row.pad(b_center, 1)
    row.wire(1, b_center, (x["en"], STRAP))

    # CLK beside the middle rail: the pin reaches the clock column a and, on a stub clear of
    # the en_rail strap, the clock finger d; a poly bridge passes under the VDD straps of s1
    # and the clock inverter to reach its input
    d_pad = snap(x["en_rail"] - clear)
    row.pad(a_center, "middle")
    row.pad(d_pad, "middle", column=d_center)
    bridge = snap(x["s1"] + clear)
    row.pad(bridge, "middle")
    row.wire("middle", bridge, d_pad, pin="CLK")
    half.rect("GatPoly", centers["ck"] - gate / 2, row.middle - poly, bridge, row.middle + size + poly)
    return right["en_rail"][1]


def _wide_s2():
    """Latch strip s2, wide enough to hold its m contact clear of the clkn pad beside it."""
    inner, _ = strip_widths()
    reach = rule("Cnt.f") + rule("Cnt.a") / 2
    pad = rule("Cnt.a") / 2 + rule("M1.c1")
    return snap(max(reach + rule("M1.a") / 2 + rule("M1.b") + pad - rule("Gat.a") / 2, inner))
