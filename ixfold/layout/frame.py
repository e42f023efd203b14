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


def rail_strap(half, template, x, n_band, p_band):
    """A source strip's contacts in both bands, strapped to the outer rail and the middle rail."""
    metal = rule("M1.a") / 2
    cap = rule("M1.c1")
    _, top = contact_column(half, x, *n_band)
    half.rect("Metal1", x - metal, 0, x + metal, top + cap)
    bottom, _ = contact_column(half, x, *p_band)
    half.rect("Metal1", x - metal, bottom - cap, x + metal, template.site.row_height)


def draw_frame(canvas, template, width, crossings=(), pmos_implant=True):
    """Everything but the devices. crossings lists the x spans of poly that crosses the middle tie."""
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

    # tie strips, the middle one cut where poly crosses
    for y in (0, row, height):
        pieces = tie_pieces(template, width, crossings if y == row else ())
        _tie_strip(canvas, template, width, y, tie, pieces, crossings if y == row else ())


def tie_pieces(template, width, crossings):
    """Spans of the middle tie strip left between crossing poly.

    A piece too short for Act.d is dropped, so its two gaps merge; the end pieces must stay.
    """
    shortest = rule("Act.d") / template.tie.activ_height
    cuts = sorted((snap(x0 - rule("Gat.d")), snap(x1 + rule("Gat.d"))) for x0, x1 in crossings)
    pieces = []
    left = 0.0
    for x0, x1 in cuts:
        if x0 > left + 1e-9:
            pieces.append((left, x0))
        left = max(left, x1)
    if left < width - 1e-9:
        pieces.append((left, width))
    kept = [piece for piece in pieces if piece[1] - piece[0] >= shortest - 1e-9]
    if not kept or kept[0][0] > 1e-9 or kept[-1][1] < width - 1e-9:
        raise ValueError("the middle tie strip no longer reaches both cell edges")
    return kept


def _tie_strip(canvas, template, width, y, half_height, pieces, crossings):
    size = template.tie.cont_size
    clearance = rule("Cnt.e")
    for left, right in pieces:
        canvas.rect("Activ", left, y - half_height, right, y + half_height)
        x = template.tie.cont_offset
        while x + size <= width + 1e-9:
            inside = x >= left + _edge(left, 0) - 1e-9 and x + size <= right - _edge(right, width) + 1e-9
            clear = all(x >= x1 + clearance - 1e-9 or x + size <= x0 - clearance + 1e-9 for x0, x1 in crossings)
            if inside and clear:
                canvas.rect("Cont", x, y - size / 2, x + size, y + size / 2)
            x += template.tie.cont_pitch


def _edge(coordinate, cell_edge):
    # the strip runs on into the neighbour at a cell edge, so only a cut needs the enclosure
    return 0.0 if abs(coordinate - cell_edge) < 1e-9 else rule("Cnt.c")
