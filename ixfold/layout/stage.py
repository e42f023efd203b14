"""Output stage: one folded inverter in the lower row, in the chosen finger style."""

from ..rules import rule
from .canvas import snap
from .frame import contact_column

STYLES = ("finger", "drain-inner", "tap-split")


def strip_widths():
    inner = 2 * rule("Cnt.f") + rule("Cnt.a")
    outer = rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c")
    return snap(inner), snap(outer)


def stage_width(fingers):
    inner, outer = strip_widths()
    return snap(2 * outer + (fingers - 1) * inner + fingers * rule("Gat.a"))


def strip_nets(fingers, style):
    if style == "drain-inner":
        return ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
    if style == "finger":
        return ["D" if index % 2 == 0 else "S" for index in range(fingers + 1)]
    raise ValueError(f"output style {style} is not drawn yet")


def draw_stage(half, template, device_n, device_p, style, right_gate, cross_top, output):
    """Draw both devices with their rightmost gate centred on right_gate.

    That gate runs on up to cross_top, where the logic row contacts it.
    Returns the x span of the stage's Activ.
    """
    fingers = device_n.fingers
    if device_p.fingers != fingers or fingers % 2:
        raise ValueError("output devices need the same even finger count")
    gate = rule("Gat.a")
    inner, outer = strip_widths()
    nets = strip_nets(fingers, style)

    # strip spans, left to right
    left = snap(right_gate + gate / 2 + outer - stage_width(fingers))
    strips = []
    gates = []
    x = left
    for index in range(fingers + 1):
        width = outer if index in (0, fingers) else inner
        strips.append((x, snap(x + width)))
        x = snap(x + width)
        if index < fingers:
            gates.append(snap(x + gate / 2))
            x = snap(x + gate)
    right = x

    n_bottom = template.devices.nmos_bottom
    n_top = snap(n_bottom + device_n.finger_width)
    p_top = template.devices.pmos_top
    p_bottom = snap(p_top - device_p.finger_width)
    half.rect("Activ", left, n_bottom, right, n_top)
    half.rect("Activ", left, p_bottom, right, p_top)

    # gates, joined by a bar between the bands
    extension = rule("Gat.c")
    bar_center = snap((n_top + p_bottom) / 2)
    for index, x in enumerate(gates):
        top = cross_top if index == len(gates) - 1 else p_top + extension
        half.rect("GatPoly", x - gate / 2, n_bottom - extension, x + gate / 2, top)
    half.rect("GatPoly", gates[0] - gate / 2, bar_center - gate / 2, gates[-1] + gate / 2, bar_center + gate / 2)

    # contacts and straps
    metal = rule("M1.a") / 2
    cap = rule("M1.c1")
    row = template.site.row_height
    contact = rule("Cnt.a") / 2
    drain_low, drain_high = snap(bar_center - 0.15), snap(bar_center + 0.15)
    drains = []
    for index, (x0, x1) in enumerate(strips):
        if index == 0:
            xc = x1 - rule("Cnt.f") - contact
        elif index == fingers:
            xc = x0 + rule("Cnt.f") + contact
        else:
            xc = (x0 + x1) / 2
        xc = snap(xc)
        n0, n1 = contact_column(half, xc, n_bottom, n_top)
        p0, p1 = contact_column(half, xc, p_bottom, p_top)
        if nets[index] == "S":
            half.rect("Metal1", xc - metal, 0, xc + metal, n1 + cap)
            half.rect("Metal1", xc - metal, p0 - cap, xc + metal, row)
        else:
            half.rect("Metal1", xc - metal, n0 - cap, xc + metal, drain_high)
            half.rect("Metal1", xc - metal, drain_low, xc + metal, p1 + cap)
            drains.append(xc)
    half.rect("Metal1", drains[0] - metal, drain_low, drains[-1] + metal, drain_high)
    half.pin(output, drains[0] - metal, drain_low, drains[-1] + metal, drain_high)
    return left, right
