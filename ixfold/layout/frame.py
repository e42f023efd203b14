"""Rails, tie strips, wells, implants and boundary of a double-height cell."""

from ..rules import rule
from .canvas import snap


def contact_count(length):
    """Contacts that fit in a strip of this length with Activ enclosure."""
    size, space, enclosure = rule("Cnt.a"), rule("Cnt.b"), rule("Cnt.c")
    count = int((length - 2 * enclosure + space) / (size + space) + 1e-9)
    return max(count, 0)


def contact_span(y0, y1, count=None):
    """Span of count contacts centred in a strip from y0 to y1 (default: as many as fit)."""
    size, space = rule("Cnt.a"), rule("Cnt.b")
    if count is None:
        count = contact_count(y1 - y0)
    if count < 1:
        raise ValueError(f"no contact fits between {y0} and {y1}")
    span = count * size + (count - 1) * space
    bottom = snap((y0 + y1 - span) / 2)
    return bottom, snap(bottom + span), count


def contact_column(half, x_center, y0, y1, count=None):
    """Contacts centred in a strip from y0 to y1; returns the span they cover."""
    size, space = rule("Cnt.a"), rule("Cnt.b")
    bottom, top, count = contact_span(y0, y1, count)
    for index in range(count):
        y = bottom + index * (size + space)
        half.rect("Cont", x_center - size / 2, y, x_center + size / 2, y + size)
    return bottom, top


def draw_frame(canvas, template, width, gaps=(), pmos_implant=True):
    """Everything but the devices. gaps lists x centres where a gate crosses the middle tie."""
    height = template.site.height
    row = template.site.row_height
    rail = template.rail.width / 2
    tie = template.tie.activ_height / 2
    psd_tie = template.tie.psd_height / 2
    overhang = template.psd.overhang

    # boundary and wells
    canvas.rect("prBoundary", 0, 0, width, height)
    canvas.rect("NWell", -template.nwell.overhang, template.nwell.bottom,
                width + template.nwell.overhang, template.nwell.top)

    # pSD over PMOS regions and p+ ties
    if pmos_implant:
        canvas.rect("pSD", -overhang, template.psd.pmos_bottom, width + overhang, template.psd.pmos_top)
        canvas.rect("pSD", -overhang, height - template.psd.pmos_top,
                    width + overhang, height - template.psd.pmos_bottom)
    for y in (0, height):
        canvas.rect("pSD", -template.tie.psd_overhang, y - psd_tie,
                    width + template.tie.psd_overhang, y + psd_tie)

    # rails
    for y in (0, row, height):
        canvas.rect("Metal1", 0, y - rail, width, y + rail)
    canvas.pin("VSS", 0, -rail, width, rail)
    canvas.pin("VDD", 0, row - rail, width, row + rail)
    canvas.pin("VSS", 0, height - rail, width, height + rail)

    # tie strips, cut where a gate crosses the middle
    for y in (0, row, height):
        blocked = gaps if y == row else ()
        _tie_strip(canvas, template, width, y, tie, blocked)


def _tie_strip(canvas, template, width, y, half_height, gaps):
    gate = rule("Gat.a") / 2
    keepout = gate + rule("Gat.d")
    pieces = [(0.0, width)]
    for x in sorted(gaps):
        cut = []
        for left, right in pieces:
            if x + keepout <= left or x - keepout >= right:
                cut.append((left, right))
                continue
            if x - keepout > left:
                cut.append((left, x - keepout))
            if x + keepout < right:
                cut.append((x + keepout, right))
        pieces = cut

    size = template.tie.cont_size
    for left, right in pieces:
        canvas.rect("Activ", left, y - half_height, right, y + half_height)
        x = template.tie.cont_offset
        while x + size <= width + 1e-9:
            inside = x >= left + _edge(left, 0) - 1e-9 and x + size <= right - _edge(right, width) + 1e-9
            clear = all(abs(x + size / 2 - gap) >= gate + rule("Cnt.f") + size / 2 - 1e-9 for gap in gaps)
            if inside and clear:
                canvas.rect("Cont", x, y - size / 2, x + size, y + size / 2)
            x += template.tie.cont_pitch


def _edge(coordinate, cell_edge):
    # the strip runs on into the neighbour at a cell edge, so only a cut needs the enclosure
    return 0.0 if abs(coordinate - cell_edge) < 1e-9 else rule("Cnt.c")
