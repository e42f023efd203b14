"""Clock mux layout: inverters and output stage in the lower half, clocked and select inverters in the upper half.

The upper row is mirrored about the select inverter's output strip, A0's clocked inverter on the
left and A1's on the right, so the two data paths are drawn alike. m leaves each clocked inverter
on a pad beside the middle rail and reaches the first inverter on one GatPoly run, which passes
under the VDD straps and meets that inverter's gate where it comes up through the middle tie.
"""

import math

from ..circuits import NMOS, PMOS
from ..rules import rule
from .canvas import Canvas, Half, snap
from .frame import contact_column, draw_frame, rail_strap
from .row import Placer, strip_widths
from .stage import draw_stage

TAGS = ("0", "1")


def draw(circuit, template):
    height = template.site.height
    site = template.site.width
    margin = snap(max(rule("Act.b") / 2, rule("pSD.c") - template.psd.overhang))

    canvas = Canvas(circuit.name)
    lower = Half(canvas, height, upper=False)
    upper = Half(canvas, height, upper=True)

    # the logic row sets the width
    width_n, width_p = _band_heights(circuit)
    rows = _Rows(template, width_n, width_p)
    place = _place(margin)
    lower_right, crossing, stage = _lower(lower, template, circuit, margin)
    width = snap(math.ceil((max(place.x, lower_right) + margin) / site - 1e-6) * site)
    _logic(upper, template, circuit, rows, place, width)

    draw_frame(canvas, template, width, crossings=[crossing])
    canvas.stage = stage
    return canvas


def _band_heights(circuit):
    """NMOS and PMOS finger heights of the logic row, which all its devices share."""
    heights = {NMOS: set(), PMOS: set()}
    for device in circuit.devices:
        if device.role == "logic":
            heights[device.model].add(device.finger_width)
    if any(len(values) != 1 for values in heights.values()):
        raise ValueError(f"{circuit.name}: logic fingers differ in height: {heights}")
    return heights[NMOS].pop(), heights[PMOS].pop()


class _Rows:
    """Heights in the logic half, in that half's own coordinates.

    From the outer rail: the NMOS band, the low, data and high tracks, the PMOS band, and the
    middle track beside the middle rail, over a GatPoly run that carries m.
    """

    def __init__(self, template, width_n, width_p):
        size = rule("Cnt.a")
        poly = rule("Cnt.d")
        cap = rule("M1.c1")
        row = template.site.row_height

        # middle track and the PMOS band below its pads; the track holds only m pads, each far
        # shorter than M1.e's parallel run, so M1.b to the rail holds
        self.middle = snap(row - template.rail.width / 2 - rule("M1.b") - size)
        self.p_top = snap(self.middle - poly - rule("Gat.b") - rule("Gat.c"))
        self.p_bottom = snap(self.p_top - width_p)
        if self.p_bottom < template.nwell.bottom + rule("NW.c") - 1e-9:
            raise ValueError(f"PMOS band of {width_p} um runs out of the NWell")
        self.run = (snap(self.middle - poly), snap(row - template.tie.activ_height / 2 - rule("Gat.d")))

        # NMOS band from the tie implant
        self.n_bottom = snap(template.tie.psd_height / 2 + rule("pSD.j"))
        self.n_top = snap(self.n_bottom + width_n)

        # pads on the low and high tracks sit Cnt.e from the bands; the data bar passes between
        self.low = snap(self.n_top + rule("Cnt.e"))
        self.high = snap(self.p_bottom - rule("Cnt.e") - size)
        self.data = snap((self.low + self.high) / 2)
        self.bar = (snap(self.low + size + poly + rule("Gat.b")), snap(self.high - poly - rule("Gat.b")))
        if self.bar[1] - self.bar[0] < rule("Gat.a") - 1e-9:
            raise ValueError(f"bands of {width_n} and {width_p} um leave no room for the data bar")
        if min(self.data - self.low, self.high - self.data) < size + cap + rule("M1.b") - 1e-9:
            raise ValueError("the data track runs into a pad capped above and below")

        # contact spans keep a strap's cap M1.b from a pad capped above and below; contact_column
        # holds Cnt.c inside each end of the span it is given
        clear = 2 * cap + rule("M1.b") - rule("Cnt.c")
        self.n_contacts = (self.n_bottom, snap(self.low - clear))
        self.p_contacts = (snap(self.high + size + clear), self.p_top)


def _place(left):
    """Strips and gate columns of the logic row, mirrored about the select inverter's output."""
    gate = rule("Gat.a")
    pad = rule("Cnt.a") + 2 * rule("Cnt.d")
    inner, outer = strip_widths()

    # a supply strip beside the select inverter holds a pad hanging off each neighbour
    widths = {"outer": outer, "inner": inner, "series": rule("Gat.b"),
              "shared": snap(max(inner, 2 * pad + rule("Gat.b") - 2 * gate))}
    side = [("supply", "outer"), ("data_far", None), ("node_far", "series"), ("enable_far", None),
            ("m", "inner"), ("enable_near", None), ("node_near", "series"), ("data_near", None),
            ("supply_near", "shared"), ("select", None)]

    place = Placer(left)

    def lay(order, tag):
        for name, kind in order:
            if kind is None:
                place.column(f"{name}{tag}")
            else:
                place.strip(f"{name}{tag}", widths[kind])

    lay(side, TAGS[0])
    place.strip("sn", inner)
    lay(side[::-1], TAGS[1])
    return place


def _lower(half, template, circuit, left):
    """Output stage from the left edge, then the second and first inverters in the same bands.

    In drain-inner the stage's last source strip is the second inverter's first. The second
    inverter's fingers are joined by a bar under its mx strap, which carries mb in from a pad on
    their right; the first inverter's gate runs up through the middle tie to the m run. Returns
    the right edge of the Activ and the x span of that crossing.
    """
    gate = rule("Gat.a")
    size = rule("Cnt.a")
    poly = rule("Cnt.d")
    metal = rule("M1.a") / 2
    cap = rule("M1.c1")
    away = rule("Gat.d")
    inner, outer = strip_widths()
    reach = rule("Cnt.f") + size / 2
    row = template.site.row_height
    tie = template.tie.activ_height / 2

    # bands
    device_n, device_p = circuit.device("MNOUT"), circuit.device("MPOUT")
    first, second = circuit.device("MNBUF1"), circuit.device("MNBUF2")
    n_top = snap(template.nwell.bottom - rule("NW.d"))
    p_top = snap(template.psd.pmos_top - rule("pSD.i"))
    n_band = (snap(n_top - device_n.finger_width), n_top)
    p_band = (snap(p_top - device_p.finger_width), p_top)
    for device in ("BUF1", "BUF2"):
        if (circuit.device(f"MN{device}").finger_width, circuit.device(f"MP{device}").finger_width) != \
                (device_n.finger_width, device_p.finger_width):
            raise ValueError(f"{circuit.name}: {device} fingers differ in height from the output stage")
    if n_band[0] < template.tie.psd_height / 2 + rule("pSD.j") - 1e-9:
        raise ValueError(f"{circuit.name}: output NMOS of {device_n.finger_width} um runs into the tie implant")
    if second.fingers % 2:
        raise ValueError(f"{circuit.name}: the second inverter needs an even finger count")

    # output stage
    shared = circuit.style == "drain-inner"
    stage = draw_stage(half, template, device_n, device_p, circuit.style, left, n_band, p_band, "X",
                       last=inner if shared else None)

    # both inverters, from a source strip of their own where the stage ends on a drain
    place = Placer(stage.right if shared else snap(stage.right + rule("Act.b")))
    sources = []
    if not shared:
        place.strip("source", outer)
        sources.append(snap(place["source"][1] - reach))
    names = []
    for index in range(second.fingers):
        place.column(f"second{index}")
        strip = "mx" if index % 2 == 0 else "source"
        place.strip(f"{strip}{index}", inner)
        names.append(f"{strip}{index}")
    for index in range(first.fingers):
        place.column(f"first{index}")
        strip = "mb" if index % 2 == 0 else "source"
        last = index == first.fingers - 1
        place.strip(f"{strip}_first{index}", outer if last else inner)
        names.append(f"{strip}_first{index}")
    activ_left = stage.strips[-1][0] if shared else place["source"][0]
    for y0, y1 in (n_band, p_band):
        half.rect("Activ", activ_left, y0, place.x, y1)

    # contacts: sources to both rails, drains through the channel
    wire = stage.wire
    drains = {"mx": [], "mb": []}
    for name in names:
        x = snap(place[name][0] + reach) if name == names[-1] else place.center(name)
        if name.startswith("source"):
            sources.append(x)
            continue
        bottom, _ = contact_column(half, x, *n_band)
        _, top = contact_column(half, x, *p_band)
        half.rect("Metal1", x - metal, bottom - cap, x + metal, top + cap)
        drains[name[:2]].append(x)
    for x in sources:
        rail_strap(half, template, x, n_band, p_band)

    # gate columns
    extension = rule("Gat.c")
    columns = [f"second{index}" for index in range(second.fingers)]
    columns += [f"first{index}" for index in range(first.fingers)]
    for column in columns:
        x0, x1 = place[column]
        half.rect("GatPoly", x0, n_band[0] - extension, x1, p_band[1] + extension)

    # mx from its straps to the stage's bar pad
    half.rect("Metal1", stage.pad - size / 2, wire[0], max(drains["mx"]) + metal, wire[1])

    # second inverter's bar, with a pad hanging right of its last finger for mb
    bar = (snap(n_top + away), snap(p_band[0] - away))
    x0, x1 = place["second0"][0], place[f"second{second.fingers - 1}"][1]
    half.rect("GatPoly", x0, bar[0], x1, bar[1])
    mb_pad = snap(x1 - gate + size / 2 + poly)
    half.rect("GatPoly", mb_pad - size / 2 - poly, wire[0] - poly, mb_pad + size / 2 + poly, wire[1] + poly)
    half.rect("Cont", mb_pad - size / 2, wire[0], mb_pad + size / 2, wire[1])
    half.rect("Metal1", mb_pad - size / 2, wire[0] - cap, mb_pad + size / 2, wire[1] + cap)
    half.rect("Metal1", mb_pad - size / 2, wire[0], max(drains["mb"]) + metal, wire[1])

    # first inverter's gates joined across the channel; the last one crosses the middle tie
    if first.fingers > 1:
        half.rect("GatPoly", place["first0"][0], bar[0], place[f"first{first.fingers - 1}"][1], bar[1])
    x0, x1 = place[f"first{first.fingers - 1}"]
    half.rect("GatPoly", x0, p_band[1], x1, snap(row + tie + away + gate))
    return place.x, (x0, x1), stage


def _logic(half, template, circuit, rows, place, width):
    size = rule("Cnt.a")
    poly = rule("Cnt.d")
    metal = rule("M1.a") / 2
    cap = rule("M1.c1")
    sn = place.center("sn")

    # one Activ row in each band
    for y0, y1 in ((rows.n_bottom, rows.n_top), (rows.p_bottom, rows.p_top)):
        half.rect("Activ", place["supply0"][0], y0, place["supply1"][1], y1)

    # select inverter: both fingers joined under the sn strap, sn straight across the channel
    for tag in TAGS:
        _column(half, rows, place[f"select{tag}"])
    half.rect("GatPoly", place["select0"][0], rows.bar[0], place["select1"][1], rows.bar[1])
    bottom, _ = contact_column(half, sn, *rows.n_contacts)
    _, top = contact_column(half, sn, *rows.p_contacts)
    half.rect("Metal1", sn - metal, bottom - cap, sn + metal, top + cap)

    # clocked inverters, each feeding its m pad beside the middle rail
    pads = []
    for tag, side in zip(TAGS, (1, -1)):
        pads.append(_clocked_inverter(half, template, circuit, rows, place, tag, side))

    # m run under the VDD straps to the crossing
    pad = size + 2 * poly
    half.rect("GatPoly", min(pads) - pad / 2, rows.run[0], width - rule("Gat.b") / 2, rows.run[1])

    # supplies beside the select inverter
    for tag in TAGS:
        x = place.center(f"supply_near{tag}")
        rail_strap(half, template, x, rows.n_contacts, rows.p_contacts)


def _clocked_inverter(half, template, circuit, rows, place, tag, side):
    """One clocked inverter; side is +1 when the select inverter lies to its right. Returns its m pad.

    The enable fingers are cut in the channel, the NMOS pair joined at the low pad and the PMOS
    pair at the high pad, both over the m strip. The m strap steps aside over the far series node,
    so the pads' wires and the data pin leave toward the select inverter, and the data fingers
    join on a bar between the two pads.
    """
    size = rule("Cnt.a")
    poly = rule("Cnt.d")
    metal = rule("M1.a") / 2
    cap = rule("M1.c1")
    gate = rule("Gat.a")
    away = rule("Gat.d")
    pad = size + 2 * poly
    reach = rule("Cnt.f") + size / 2
    center = place.center(f"m{tag}")
    sn = place.center("sn")
    data_far, data_near = place[f"data_far{tag}"], place[f"data_near{tag}"]
    enable_far, enable_near = place[f"enable_far{tag}"], place[f"enable_near{tag}"]
    data = circuit.device(f"MN{tag}D0").gate
    enables = (circuit.device(f"MN{tag}E0").gate, circuit.device(f"MP{tag}E0").gate)

    # data fingers and the bar that joins them
    for span in (data_far, data_near):
        _column(half, rows, span)
    left, right = _spread(data_far, data_near)
    half.rect("GatPoly", left, rows.bar[0], right, rows.bar[1])

    # enable fingers cut in the channel, each pair joined at its pad
    left, right = _spread(enable_far, enable_near)
    for x0, x1 in (enable_far, enable_near):
        half.rect("GatPoly", x0, rows.n_bottom - rule("Gat.c"), x1, rows.low + size + poly)
        half.rect("GatPoly", x0, rows.high - poly, x1, rows.p_top + rule("Gat.c"))
    half.rect("GatPoly", left, rows.n_top + away, right, rows.low + size + poly)
    half.rect("GatPoly", left, rows.high - poly, right, rows.p_bottom - away)
    for y in (rows.low, rows.high):
        half.rect("Cont", center - size / 2, y, center + size / 2, y + size)

    # far supply strip
    supply = snap(sum(data_far) / 2 - side * (gate / 2 + reach))
    rail_strap(half, template, supply, rows.n_contacts, rows.p_contacts)

    # m strap around the pads, stepped aside over the far series node
    near = snap(center - side * (size / 2 + cap + rule("M1.b")))
    far = snap(near - side * rule("M1.a"))
    n_bottom, n_top = contact_column(half, center, *rows.n_contacts)
    p_bottom, p_top = contact_column(half, center, *rows.p_contacts)
    step = sorted((far, center + side * metal))
    half.rect("Metal1", step[0], n_bottom - cap, step[1], n_top + cap)
    half.rect("Metal1", step[0], p_bottom - cap, step[1], p_top + cap)
    half.rect("Metal1", min(near, far), n_bottom - cap, max(near, far), p_top + cap)

    # on up to its pad on the middle track
    half.rect("Metal1", center - metal, p_bottom - cap, center + metal, rows.middle + size)
    half.rect("Metal1", center - size / 2 - cap, rows.middle, center + size / 2 + cap, rows.middle + size)
    half.rect("Cont", center - size / 2, rows.middle, center + size / 2, rows.middle + size)

    # enable nets from the select inverter: sn from its strap, S from a pad on its near finger
    select = place.center(f"select{tag}")
    s_pad = snap(select - side * (pad / 2 - gate / 2))
    start = snap(center - side * (size / 2 + cap))
    for y, net in zip((rows.low, rows.high), enables):
        if net == "sn":
            end = snap(sn + side * metal)
        else:
            end = snap(s_pad + side * size / 2)
            half.rect("GatPoly", s_pad - pad / 2, y - poly, s_pad + pad / 2, y + size + poly)
            half.rect("Cont", s_pad - size / 2, y, s_pad + size / 2, y + size)
            half.rect("Metal1", s_pad - size / 2, y - cap, s_pad + size / 2, y + size + cap)
        x0, x1 = sorted((start, end))
        half.rect("Metal1", x0, y, x1, y + size)

        # the pin is on A0's side; A1's S wire hangs from the select fingers as a jumper
        if net == "S" and tag == TAGS[0]:
            half.pin("S", x0, y, x1, y + size)

    # data pin, from beside the m strap to short of the sn strap
    data_pad = snap(sum(data_near) / 2 + side * (pad / 2 - gate / 2))
    half.rect("GatPoly", data_pad - pad / 2, rows.data - poly, data_pad + pad / 2, rows.data + size + poly)
    half.rect("Cont", data_pad - size / 2, rows.data, data_pad + size / 2, rows.data + size)
    x0, x1 = sorted((start, snap(sn - side * (metal + rule("M1.b")))))
    half.rect("Metal1", x0, rows.data, x1, rows.data + size)
    half.pin(data, x0, rows.data, x1, rows.data + size)
    return center


def _column(half, rows, span):
    """Gate column over both bands."""
    half.rect("GatPoly", span[0], rows.n_bottom - rule("Gat.c"), span[1], rows.p_top + rule("Gat.c"))


def _spread(first, second):
    """Outer edges of two spans."""
    return min(first[0], second[0]), max(first[1], second[1])
