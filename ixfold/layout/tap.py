"""Double-height well and substrate tie."""

from ..rules import rule
from .canvas import Canvas, Half, snap
from .frame import draw_frame, contact_column

SITES = 2


def draw(circuit, template):
    width = snap(SITES * template.site.width)
    height = template.site.height
    row = template.site.row_height
    canvas = Canvas(circuit.name)
    # no PMOS pSD here, so the n+ body ties need no implant hole
    draw_frame(canvas, template, width, pmos_implant=False)

    inset = rule("Act.b")
    metal = rule("M1.a") / 2
    center = snap(width / 2)
    tie = template.tie.activ_height / 2
    for half in (Half(canvas, height, upper=False), Half(canvas, height, upper=True)):
        # p+ body on the VSS rail
        top = template.devices.nmos_top
        half.rect("Activ", inset, -tie, width - inset, top)
        half.rect("pSD", inset - rule("pSD.c1"), 0, width - inset + rule("pSD.c1"), top + rule("pSD.c1"))
        bottom, high = contact_column(half, center, tie, top)
        half.rect("Metal1", center - metal, 0, center + metal, high + rule("M1.c1"))

        # n+ body on the VDD rail
        bottom = snap(template.nwell.bottom + rule("NW.e"))
        half.rect("Activ", inset, bottom, width - inset, row - tie)
        low, _ = contact_column(half, center, bottom, row - tie)
        half.rect("Metal1", center - metal, low - rule("M1.c1"), center + metal, row)
    return canvas

