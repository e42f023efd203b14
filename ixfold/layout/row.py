"""Logic half: NMOS band, channel tracks, PMOS band, and tracks over it and beside the middle rail."""

from ..rules import rule
from .canvas import snap
from .frame import contact_column, contact_span


def strip_widths():
    """Contacted strip between two gates, and at the end of a stack."""
    inner = 2 * rule("Cnt.f") + rule("Cnt.a")
    outer = rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c")
    return snap(inner), snap(outer)


class Placer:
    """Strips and gate columns laid left to right."""

    def __init__(self, x):
        self.x = snap(x)
        self.spans = {}

    def strip(self, name, width):
        self.spans[name] = (self.x, snap(self.x + width))
        self.x = snap(self.x + width)

    def column(self, name, width=None):
        width = rule("Gat.a") if width is None else width
        self.spans[name] = (self.x, snap(self.x + width))
        self.x = snap(self.x + width)

    def skip(self, width):
        self.x = snap(self.x + width)

    def center(self, name):
        x0, x1 = self.spans[name]
        return snap((x0 + x1) / 2)

    def __getitem__(self, name):
        return self.spans[name]


class LogicRow:
    """Vertical plan of the logic half, in that half's own coordinates.

    From the outer rail: the NMOS band, three channel tracks, the PMOS band, a track over
    the PMOS band (over) and a track beside the middle rail (middle). Gate columns reach the
    middle track through poly pads; it keeps M1.e from the rail and from the over track.
    """

    def __init__(self, half, template, width_n, width_p):
        self.half = half
        self.template = template
        rail = template.rail.width / 2
        row = template.site.row_height
        size = rule("Cnt.a")
        poly = rule("Cnt.d")
        pitch = rule("M1.a") + rule("M1.b") + rule("M1.c1")

        # middle track and the PMOS band below its pads
        self.middle = snap(row - rail - rule("M1.e") - size)
        self.p_top = snap(self.middle - poly - rule("Gat.b") - rule("Gat.c"))
        self.p_bottom = snap(self.p_top - width_p)
        if self.p_top > template.psd.pmos_top - rule("pSD.i") + 1e-9:
            raise ValueError("PMOS band runs past the implant edge")
        _, p_contact_top, _ = contact_span(self.p_bottom, self.p_top)
        self.over = snap(p_contact_top + rule("M1.c1") + rule("M1.b"))
        if self.over + size + rule("M1.e") > self.middle + 1e-9:
            raise ValueError("no room for the over track beside the middle track")

        # NMOS band from the tie implant
        self.n_bottom = snap(template.tie.psd_height / 2 + rule("pSD.j"))
        self.n_top = snap(self.n_bottom + width_n)
        if self.n_top > template.nwell.bottom - rule("NW.d") + 1e-9:
            raise ValueError("NMOS band runs into the NWell")

        # channel tracks
        _, n_contact_top, _ = contact_span(self.n_bottom, self.n_top)
        first = max(n_contact_top + rule("M1.c1") + rule("M1.b"), self.n_top + rule("Cnt.e"))
        self.tracks = [snap(first + index * pitch) for index in range(3)]
        p_contact_bottom, _, _ = contact_span(self.p_bottom, self.p_top)
        if self.tracks[-1] + size + rule("M1.b") + rule("M1.c1") > p_contact_bottom + 1e-9:
            raise ValueError("channel tracks run into the PMOS contacts")

    @property
    def width_n(self):
        return snap(self.n_top - self.n_bottom)

    def track(self, index):
        if index == "over":
            return self.over
        if index == "middle":
            return self.middle
        return self.tracks[index - 1]

    def _band(self, band):
        return (self.n_bottom, self.n_top) if band == "n" else (self.p_bottom, self.p_top)

    # drawing

    def active(self, band, x0, x1):
        y0, y1 = self._band(band)
        self.half.rect("Activ", x0, y0, x1, y1)

    def column(self, x, top=None):
        """Gate column over both bands, on up to top where given."""
        gate = rule("Gat.a") / 2
        top = self.p_top + rule("Gat.c") if top is None else top
        self.half.rect("GatPoly", x - gate, self.n_bottom - rule("Gat.c"), x + gate, top)

    def strap(self, band, x, to):
        """Contacts in a strip, with Metal1 on to a rail, to tracks, or both ways."""
        metal = rule("M1.a") / 2
        cap = rule("M1.c1")
        y0, y1 = self._band(band)
        bottom, top = contact_column(self.half, x, y0, y1)
        low, high = bottom - cap, top + cap
        targets = to if isinstance(to, (list, tuple)) else [to]
        for target in targets:
            if target == "rail":
                if band == "n":
                    low = 0
                else:
                    high = self.template.site.row_height
                continue
            y = self.track(target)
            low = min(low, y)
            high = max(high, y + rule("M1.a"))
        self.half.rect("Metal1", x - metal, low, x + metal, high)

    def pad(self, x, track, column=None):
        """Poly pad with a contact on a track; column is the gate it hangs from, if offset."""
        y = self.track(track)
        size = rule("Cnt.a")
        poly = rule("Cnt.d")
        self.half.rect("GatPoly", x - size / 2 - poly, y - poly, x + size / 2 + poly, y + size + poly)
        if column is not None and abs(column - x) > 1e-9:
            self.half.rect("GatPoly", min(x, column) - rule("Gat.a") / 2, y - poly,
                           max(x, column) + rule("Gat.a") / 2, y + size + poly)
        self.half.rect("Cont", x - size / 2, y, x + size / 2, y + size)

    def wire(self, track, start, end, pin=None):
        """Metal1 on a track between two points, each a pad centre or (strap centre, STRAP)."""
        y = self.track(track)
        first, last = sorted((start, end), key=_x)
        x0, x1 = _reach(first, -1), _reach(last, 1)
        self.half.rect("Metal1", x0, y, x1, y + rule("M1.a"))
        if pin:
            self.half.pin(pin, x0, y, x1, y + rule("M1.a"))


STRAP = "strap"


def _x(point):
    return point[0] if isinstance(point, tuple) else point


def _reach(point, side):
    """Edge of a wire that ends on a pad (cap past its contact) or on a strap (flush with it)."""
    if isinstance(point, tuple):
        return snap(point[0] + side * rule("M1.a") / 2)
    return snap(point + side * (rule("Cnt.a") / 2 + rule("M1.c1")))
