"""D latch layout: output stage and input stack in the lower half, the rest in the upper half.

Each clocked inverter has one enable column whose NMOS and PMOS take opposite phases. The
PMOS part of each is fed from the middle through a tie gap, the NMOS part from its own
channel on a poly jog under the m strap: GATE runs from the lower enable up into the upper
one, gn from the upper enable down into the lower one.
"""

import math

from ..rules import rule
from .canvas import Canvas, Half, snap
from .frame import contact_column, draw_frame
from .row import STRAP, LogicRow, Placer, strip_widths
from .stage import draw_stage


def draw(circuit, template):
    if circuit.style != "drain-inner":
        raise ValueError(f"{circuit.name}: the dlh layout shares the output stage's end source, "
                         f"so it draws drain-inner only, not {circuit.style}")
    if any(device.name == "MNDD1" for device in circuit.devices):
        raise ValueError(f"{circuit.name}: the dlh layout draws one input stack")
    gate = rule("Gat.a")
    inner, outer = strip_widths()
    reach = rule("Cnt.f") + rule("Cnt.a") / 2
    size = rule("Cnt.a")
    poly = rule("Cnt.d")
    away = rule("Gat.d")
    space = rule("Gat.b")
    extension = rule("Gat.c")
    metal = rule("M1.a") / 2
    cap = rule("M1.c1")
    height = template.site.height
    row_height = template.site.row_height
    margin = snap(max(rule("Act.b") / 2, rule("pSD.c") - template.psd.overhang))

    canvas = Canvas(circuit.name)
    lower = Half(canvas, height, upper=False)
    upper = Half(canvas, height, upper=True)
    logic = circuit.device("MNGN"), circuit.device("MPGN")
    row = LogicRow(upper, template, logic[0].width, logic[1].width)

    # lower bands: the input stack's tops meet the output fingers'
    input_n, input_p = circuit.device("MNDD0"), circuit.device("MPDD0")
    n_top = snap(template.nwell.bottom - rule("NW.d"))
    p_top = snap(template.psd.pmos_top - rule("pSD.i"))
    n_bottom = snap(n_top - input_n.width)
    p_bottom = snap(p_top - input_p.width)
    device_n, device_p = circuit.device("MNOUT"), circuit.device("MPOUT")
    if p_bottom < p_top - device_p.finger_width - 1e-9:
        raise ValueError(f"input PMOS of {input_p.width} um is taller than the output fingers "
                         "and would meet the stage's gate bar")

    # D is fed under the NMOS band, clear of the enable column's end
    feed = (snap(template.tie.activ_height / 2 + away), snap(template.tie.activ_height / 2 + away + gate))
    if n_bottom - extension < feed[1] + space - 1e-9:
        raise ValueError(f"input NMOS of {input_n.width} um leaves no room for the D feed under it")

    # output stage; its last source strip is the input stack's, and its Activ stops Gat.d short
    # of the D column since the two bands differ in height
    last = snap(reach + size / 2 + rule("Cnt.c") + away)
    stage = draw_stage(lower, template, device_n, device_p, circuit.style, margin, (n_bottom, n_top),
                       (p_top - device_p.finger_width, p_top), "Q", last=last, trim=True)
    canvas.stage = stage

    # input stack: D, nd, enable, m
    stack = Placer(stage.right)
    stack.column("d")
    stack.strip("nd", space)
    stack.column("e")
    stack.strip("m", outer)
    supply = stage.strips[-1][0]
    lower.rect("Activ", supply, n_bottom, stack["m"][1], n_top)
    lower.rect("Activ", supply, p_bottom, stack["m"][1], p_top)

    # upper storage, anchored on the GATE column right of the input stack: m, enable, nf, f,
    # source shared with the feedback inverter, its m column, f
    enable = (snap(stack["m"][1] + away), snap(stack["m"][1] + away + gate))
    storage = Placer(enable[0] - outer)
    storage.strip("m", outer)
    storage.column("e")
    storage.strip("nf", space)
    storage.column("f")
    storage.strip("vss", inner)
    storage.column("fb")
    storage.strip("f_out", outer)

    # gate inverter left of the gn column
    inverter = Placer(stack["e"][0] - away - 2 * outer - gate)
    inverter.strip("vss", outer)
    inverter.column("g")
    inverter.strip("gn", outer)

    # boundary on the site grid
    site = template.site.width
    width = snap(math.ceil((storage["f_out"][1] + margin) / site - 1e-6) * site)

    # m: the input stack's strap feeds the stage pad and a pad under the upper feedback inverter
    # column, both on the stage's gate wire
    wire = stage.wire
    m_x = snap(stack["m"][0] + reach)
    bottom, _ = contact_column(lower, m_x, n_bottom, n_top)
    _, top = contact_column(lower, m_x, p_bottom, p_top)
    lower.rect("Metal1", m_x - metal, bottom - cap, m_x + metal, top + cap)
    m_pad = snap(storage["fb"][1] - poly - size / 2)
    lower.rect("GatPoly", m_pad - size / 2 - poly, wire[0] - poly, storage["fb"][1], wire[1] + poly)
    lower.rect("Cont", m_pad - size / 2, wire[0], m_pad + size / 2, wire[1])
    lower.rect("Metal1", m_pad - size / 2, wire[0] - cap, m_pad + size / 2, wire[1] + cap)
    lower.rect("Metal1", stage.pad - size / 2, wire[0], m_pad + size / 2, wire[1])

    # D column, fed from its pad right of the stack along the jog under the NMOS band; the pin
    # runs beside the VSS rail for over 1 um, so it keeps M1.e from it
    d = stack["d"]
    lower.rect("GatPoly", d[0], feed[0], d[1], p_top + extension)
    d_pad = snap(stack["m"][1] + away + poly + size / 2)
    d_contact = snap(template.rail.width / 2 + rule("M1.e"))
    lower.rect("GatPoly", d[0], feed[0], d_pad + size / 2 + poly, feed[1])
    lower.rect("GatPoly", d_pad - size / 2 - poly, feed[0], d_pad + size / 2 + poly, d_contact + size + poly)
    lower.rect("Cont", d_pad - size / 2, d_contact, d_pad + size / 2, d_contact + size)
    pin_left = snap(d_pad - size / 2 - cap)
    lower.rect("Metal1", pin_left, d_contact, width - margin, d_contact + size)
    lower.pin("D", pin_left, d_contact, width - margin, d_contact + size)

    # GATE: the lower enable's NMOS, a jog under the m strap, the column up to the upper enable's
    # PMOS, widened off the Activ
    e = stack["e"]
    jog = (snap(n_top + away), snap(n_top + away + gate))
    crossing = snap(size + 2 * poly)
    gate_span = (enable[0], snap(enable[0] + crossing))
    lower.rect("GatPoly", e[0], n_bottom - extension, e[1], jog[1])
    lower.rect("GatPoly", e[0], jog[0], gate_span[1], jog[1])
    lower.rect("GatPoly", gate_span[0], jog[0], gate_span[1], row_height)
    upper.rect("GatPoly", enable[0], row.p_bottom - extension, enable[1], row.middle)
    upper.rect("GatPoly", gate_span[0], row.middle + size + poly, gate_span[1], row_height)
    enable_center = storage.center("e")
    row.pad(enable_center, "middle")

    # gn: the upper enable's NMOS jogs under the upper m strap to the gn column, which runs up
    # through a gap between the upper bands and down into the lower enable's PMOS
    gn_right = snap(enable_center - size / 2 - poly - space)
    gn_pad = snap(e[1] - poly - size / 2)
    gn_foot = snap(row.track(1) - poly)
    lower.rect("GatPoly", e[0], p_bottom - extension, e[1], row_height)
    lower.rect("GatPoly", e[0], p_top + away, gn_right, row_height)
    upper.rect("GatPoly", e[0], row.p_top + away, gn_right, row_height)
    upper.rect("GatPoly", e[0], gn_foot, e[1], row.p_top + away)
    upper.rect("GatPoly", inverter["g"][1] + space, gn_foot, enable[0] - space, row.p_bottom - away)
    upper.rect("GatPoly", enable[0], row.n_bottom - extension, enable[1], gn_foot + gate)
    upper.rect("GatPoly", e[0], gn_foot, enable[1], gn_foot + gate)
    row.pad(gn_pad, 1)

    # m column from its lower pad into the upper feedback inverter, widened up to the upper PMOS band
    fb = storage["fb"]
    m_span = (snap(m_pad - size / 2 - poly), fb[1])
    lower.rect("GatPoly", fb[0], wire[0] - poly, fb[1], height - (row.n_bottom - extension))
    lower.rect("GatPoly", m_span[0], wire[0] - poly, m_span[1], height - (row.p_top + away))

    # active and columns of the upper half
    for band in ("n", "p"):
        row.active(band, inverter["vss"][0], inverter["gn"][1])
        row.active(band, storage["m"][0], storage["f_out"][1])
    row.column(inverter.center("g"), top=row.middle + size + poly)
    row.column(storage.center("f"))

    # supplies
    x = {
        "inverter_vss": snap(inverter["vss"][1] - reach),
        "gn": snap(inverter["gn"][0] + reach),
        "m": snap(storage["m"][1] - reach),
        "vss": storage.center("vss"),
        "f_out": snap(storage["f_out"][0] + reach),
    }
    for name in ("inverter_vss", "vss"):
        row.strap("n", x[name], "rail")
        row.strap("p", x[name], "rail")

    # gn from the gate inverter to its pad, capped above and below over its whole length so that
    # it ends flush and keeps M1.b from the m strap
    row.strap("n", x["gn"], 1)
    row.strap("p", x["gn"], 1)
    y = row.track(1)
    upper.rect("Metal1", x["gn"] - metal, y - cap, gn_pad + size / 2, y + size + cap)

    # m from the upper feedback drain to the feedback inverter column
    row.strap("n", x["m"], 1)
    row.strap("p", x["m"], 1)
    fb_pad = snap(fb[1] - poly - size / 2)
    row.pad(fb_pad, 1)
    upper.rect("Metal1", fb_pad - size / 2, y - cap, fb_pad + size / 2, y + size + cap)
    row.wire(1, (x["m"], STRAP), (fb_pad, STRAP))

    # f from the feedback inverter to the f column, on the track next to the PMOS band
    row.strap("n", x["f_out"], 3)
    row.strap("p", x["f_out"], 3)
    f_pad = snap(storage["f"][0] + poly + size / 2)
    row.pad(f_pad, 3)
    row.wire(3, f_pad, (x["f_out"], STRAP))

    # GATE pin beside the middle rail, from the gate inverter's column to the enable column;
    # the gate inverter's pad sits right of its column, clear of the source's VDD strap
    g_pad = snap(max(inverter.center("g"), x["inverter_vss"] + metal + rule("M1.b") + cap + size / 2))
    row.pad(g_pad, "middle", column=inverter.center("g"))
    row.wire("middle", g_pad, enable_center, pin="GATE")

    draw_frame(canvas, template, width, crossings=[(e[0], gn_right), gate_span, m_span])
    return canvas
