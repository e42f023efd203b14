"""Output stage: one folded inverter in the output half, in the chosen finger style."""

from dataclasses import dataclass

from ..rules import rule
from .canvas import snap
from .frame import contact_column
from .row import strip_widths

STYLES = ("finger", "drain-inner", "tap-split")


@dataclass
class Stage:
    gates: list
    strips: list
    nets: list
    contacts: list
    pad: float
    wire: tuple
    right: float


def strip_nets(fingers, style):
    if style == "drain-inner":
        return ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
    if style == "finger":
        return ["D" if index % 2 == 0 else "S" for index in range(fingers + 1)]
    raise ValueError(f"output style {style} is not drawn yet")


def draw_stage(half, template, device_n, device_p, style, left, n_band, p_band, output, last=None, trim=False,
               feed=True):
    """Both output devices from x = left, NMOS top on n_band's top and PMOS top on p_band's top.

    last widens the final strip, which the NAND shares in drain-inner; trim then stops the
    stage's Activ Gat.d short of its right end. Returns the stage's
    geometry, with the gate pad for the wire that feeds the bar from the right.
    Without feed the bar gets no contact or Metal1, for a gate net that reaches it on GatPoly.
    """
    fingers = device_n.fingers
    if device_p.fingers != fingers or fingers % 2:
        raise ValueError("output devices need the same even finger count")
    gate = rule("Gat.a")
    inner, outer = strip_widths()
    nets = strip_nets(fingers, style)
    reach = rule("Cnt.f") + rule("Cnt.a") / 2

    # strips and gates, left to right
    strips, gates, contacts = [], [], []
    x = snap(left)
    for index in range(fingers + 1):
        width = outer if index in (0, fingers) else inner
        if index == fingers and last is not None:
            width = last
        strips.append((x, snap(x + width)))
        if index == 0:
            contacts.append(snap(x + width - reach))
        elif index == fingers:
            contacts.append(snap(x + reach))
        else:
            contacts.append(snap(x + width / 2))
        x = snap(x + width)
        if index < fingers:
            gates.append(snap(x + gate / 2))
            x = snap(x + gate)
    right = x

    n_top = n_band[1]
    n_bottom = snap(n_top - device_n.finger_width)
    p_top = p_band[1]
    p_bottom = snap(p_top - device_p.finger_width)
    end = snap(right - rule("Gat.d")) if trim else right
    half.rect("Activ", left, n_bottom, end, n_top)
    half.rect("Activ", left, p_bottom, end, p_top)

    # gates, joined by a bar as wide as the channel allows
    extension = rule("Gat.c")
    for x in gates:
        half.rect("GatPoly", x - gate / 2, n_bottom - extension, x + gate / 2, p_top + extension)
    bar = (snap(n_top + rule("Gat.d")), snap(p_bottom - rule("Gat.d")))
    size = rule("Cnt.a")
    wire_y = snap((n_top + p_bottom - size) / 2)

    # gate pad at the right end of the bar
    poly = rule("Cnt.d")
    if nets[-1] == "S":
        pad = snap(gates[-1] - gate / 2 + poly + size / 2)
    else:
        pad = snap(contacts[-1] + rule("M1.a") / 2 + rule("M1.b") + size / 2 + rule("M1.c1"))
    half.rect("GatPoly", gates[0] - gate / 2, bar[0], max(gates[-1] + gate / 2, pad + size / 2 + poly), bar[1])
    if feed:
        half.rect("Cont", pad - size / 2, wire_y, pad + size / 2, wire_y + size)

        # the pad's Metal1 caps its contact above and below, so the wire can leave it flush
        half.rect("Metal1", pad - size / 2, wire_y - rule("M1.c1"), pad + size / 2, wire_y + size + rule("M1.c1"))

    # contacts and straps
    metal = rule("M1.a") / 2
    cap = rule("M1.c1")
    row = template.site.row_height
    strap = (snap(wire_y + size / 2 - 0.15), snap(wire_y + size / 2 + 0.15))
    drains = []
    for net, xc in zip(nets, contacts):
        n0, n1 = contact_column(half, xc, n_bottom, n_top)
        p0, p1 = contact_column(half, xc, p_bottom, p_top)
        if net == "S":
            half.rect("Metal1", xc - metal, 0, xc + metal, n1 + cap)
            half.rect("Metal1", xc - metal, p0 - cap, xc + metal, row)
        else:
            half.rect("Metal1", xc - metal, n0 - cap, xc + metal, strap[1])
            half.rect("Metal1", xc - metal, strap[0], xc + metal, p1 + cap)
            drains.append(xc)
    half.rect("Metal1", drains[0] - metal, strap[0], drains[-1] + metal, strap[1])
    half.pin(output, drains[0] - metal, strap[0], drains[-1] + metal, strap[1])
    return Stage(gates, strips, nets, contacts, pad, (wire_y, snap(wire_y + size)), right)
