"""Logic half: a poly lane under the NMOS band, channel tracks, a track over the PMOS band."""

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

    The lane runs under the NMOS band, between the rail's tie and the band. A Metal1 track
    over the lane (under) reaches it through contacts; it runs beside the rail, so it keeps M1.e. Three tracks run in the channel and
    one over the PMOS band (over).
    """

    def __init__(self, half, template, width_p):
        self.half = half
        self.template = template
        tie = template.tie.activ_height / 2
        rail = template.rail.width / 2
        size = rule("Cnt.a")

        # lane and the track over it
        self.under = snap(rail + rule("M1.e"))
        self.lane = (snap(tie + rule("Gat.d")), snap(self.under + size + rule("Cnt.d")))

        # NMOS band up to the NWell edge
        self.n_bottom = snap(self.lane[1] + rule("Gat.b") + rule("Gat.c"))
        self.n_top = snap(template.nwell.bottom - rule("NW.d"))
        if self.n_top - self.n_bottom < rule("Cnt.a") + 2 * rule("Cnt.c") - 1e-9:
            raise ValueError("no room for a contacted NMOS band")

        # channel tracks
        pitch = rule("M1.a") + rule("M1.b") + rule("M1.c1")
        _, n_contact_top, _ = contact_span(self.n_bottom, self.n_top)
        first = max(n_contact_top + rule("M1.c1") + rule("M1.b"), self.n_top + rule("Cnt.e"))
        self.tracks = [snap(first + index * pitch) for index in range(3)]

        # PMOS band above the channel, with the over track above its contacts
        contact_bottom = self.tracks[-1] + rule("M1.a") + rule("M1.b") + rule("M1.c1")
        self.p_bottom = snap(contact_bottom - (width_p - size) / 2)
        self.p_top = snap(self.p_bottom + width_p)
        _, p_contact_top, _ = contact_span(self.p_bottom, self.p_top)
        self.over = snap(p_contact_top + rule("M1.c1") + rule("M1.b"))
        row = template.site.row_height
        if self.over + rule("M1.a") + rule("M1.b") > row - rail + 1e-9:
            raise ValueError("no room for a track over the PMOS band")
        if self.p_top > template.psd.pmos_top - rule("pSD.i") + 1e-9:
            raise ValueError("PMOS band runs past the implant edge")

    @property
    def width_n(self):
        return snap(self.n_top - self.n_bottom)

    def track(self, index):
        if index == "over":
            return self.over
        if index == "under":
            return self.under
        return self.tracks[index - 1]

    def _band(self, band):
        return (self.n_bottom, self.n_top) if band == "n" else (self.p_bottom, self.p_top)

    # drawing

    def active(self, band, x0, x1):
        y0, y1 = self._band(band)
        self.half.rect("Activ", x0, y0, x1, y1)

    def column(self, x, lane=False, bottom=None, top=None):
        """Gate column over both bands, down into the lane where asked."""
        gate = rule("Gat.a") / 2
        if bottom is None:
            bottom = self.lane[0] if lane else self.n_bottom - rule("Gat.c")
        if top is None:
            top = self.p_top + rule("Gat.c")
        self.half.rect("GatPoly", x - gate, bottom, x + gate, top)

    def lane_bar(self, x0, x1):
        gate = rule("Gat.a") / 2
        self.half.rect("GatPoly", x0 - gate, self.lane[0], x1 + gate, self.lane[1])

    def strap(self, band, x, to):
        """Contacts in a strip, with Metal1 on to a rail, to tracks, or both ways."""
        metal = rule("M1.a") / 2
        cap = rule("M1.c1")
        y0, y1 = self._band(band)
        bottom, top = contact_column(self.half, x, y0, y1)
        low, high = bottom - cap, top + cap
        targets = to if isinstance(to, (list, tuple)) else [to]
        for target in targets:
            if target is None:
                continue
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
        edges = sorted([_reach(start, -1), _reach(end, 1)]) if _x(start) < _x(end) else \
            sorted([_reach(end, -1), _reach(start, 1)])
        self.half.rect("Metal1", edges[0], y, edges[1], y + rule("M1.a"))
        if pin:
            self.half.pin(pin, edges[0], y, edges[1], y + rule("M1.a"))


STRAP = "strap"


def _x(point):
    return point[0] if isinstance(point, tuple) else point


def _reach(point, side):
    """Edge of a wire that ends on a pad (cap past its contact) or on a strap (flush with it)."""
    if isinstance(point, tuple):
        return snap(point[0] + side * rule("M1.a") / 2)
    return snap(point + side * (rule("Cnt.a") / 2 + rule("M1.c1")))
