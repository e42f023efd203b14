"""Logic row: gate columns, contacted strips, poly pads and Metal1 tracks."""

from ..rules import rule
from .canvas import snap
from .frame import contact_column, contact_span


class LogicRow:
    """A row with a poly lane under the NMOS band and one over the PMOS band.

    Signals cross each other in the channel between the bands on Metal1 tracks,
    and under Metal1 on the gate columns and the two lanes.
    """

    def __init__(self, half, template, width_n, width_p):
        self.half = half
        self.template = template
        gate = rule("Gat.a")
        tie = template.tie.activ_height / 2
        row = template.site.row_height

        # lanes and bands
        self.lane_low = (snap(tie + rule("Gat.d")), snap(tie + rule("Gat.d") + gate))
        self.n_bottom = snap(self.lane_low[1] + rule("Gat.b") + rule("Gat.c"))
        self.n_top = snap(self.n_bottom + width_n)
        self.lane_high = (snap(row - tie - rule("Gat.d") - gate), snap(row - tie - rule("Gat.d")))
        self.p_top = snap(self.lane_high[0] - rule("Gat.b") - rule("Gat.c"))
        self.p_bottom = snap(self.p_top - width_p)

        # channel tracks
        pitch = rule("M1.a") + rule("M1.b") + rule("M1.c1")
        first = self.n_top - rule("Cnt.c") + rule("M1.c1") + rule("M1.b")
        first = max(first, self.n_top + rule("Cnt.e"))
        self.tracks = [snap(first + index * pitch) for index in range(3)]

        # track over the PMOS band, under the rail
        _, contact_top, _ = contact_span(self.p_bottom, self.p_top)
        self.over_track = snap(contact_top + rule("M1.c1") + rule("M1.b"))
        if self.over_track + rule("M1.a") + rule("M1.b") > row - template.rail.width / 2 + 1e-9:
            raise ValueError("no room for a track over the PMOS band")
        if self.tracks[-1] + rule("M1.a") + rule("M1.b") > self.strap_bottom(self.p_bottom, self.p_top) + 1e-9:
            raise ValueError("channel tracks run into the PMOS contacts")

    def strap_bottom(self, y0, y1):
        return snap(contact_span(y0, y1)[0] - rule("M1.c1"))

    def track(self, index):
        if index == "over":
            return self.over_track
        return self.tracks[index - 1]

    def _band(self, band, y0, y1):
        low, high = (self.n_bottom, self.n_top) if band == "n" else (self.p_bottom, self.p_top)
        return (low if y0 is None else y0), (high if y1 is None else y1)

    # drawing

    def active(self, band, x0, x1, y0=None, y1=None):
        y0, y1 = self._band(band, y0, y1)
        self.half.rect("Activ", x0, y0, x1, y1)

    def column(self, x, low=False, high=False, top=None, bottom=None):
        """Gate column over both bands, joined to a lane where asked."""
        gate = rule("Gat.a") / 2
        y0 = self.lane_low[0] if low else (bottom if bottom is not None else self.n_bottom - rule("Gat.c"))
        y1 = self.lane_high[1] if high else (top if top is not None else self.p_top + rule("Gat.c"))
        self.half.rect("GatPoly", x - gate, y0, x + gate, y1)

    def lane(self, which, x0, x1):
        gate = rule("Gat.a") / 2
        y0, y1 = self.lane_low if which == "low" else self.lane_high
        self.half.rect("GatPoly", x0 - gate, y0, x1 + gate, y1)

    def strap(self, band, x, to, y0=None, y1=None):
        """Contacts in a strip, with Metal1 on to a rail, a track or nowhere."""
        metal = rule("M1.a") / 2
        cap = rule("M1.c1")
        y0, y1 = self._band(band, y0, y1)
        bottom, top = contact_column(self.half, x, y0, y1)
        low, high = bottom - cap, top + cap
        if to == "rail":
            if band == "n":
                low = 0
            else:
                high = self.template.site.row_height
        elif to is not None:
            for target in to if isinstance(to, (list, tuple)) else [to]:
                y = self.track(target)
                low = min(low, y)
                high = max(high, y + rule("M1.a"))
        self.half.rect("Metal1", x - metal, low, x + metal, high)

    def pad(self, x, track):
        """Poly pad with a contact, and its Metal1, centred on a track."""
        y = self.track(track)
        size = rule("Cnt.a")
        poly = rule("Cnt.d")
        cap = rule("M1.c1")
        self.half.rect("GatPoly", x - size / 2 - poly, y - poly, x + size / 2 + poly, y + size + poly)
        self.half.rect("Cont", x - size / 2, y, x + size / 2, y + size)
        self.half.rect("Metal1", x - size / 2, y - cap, x + size / 2, y + size + cap)

    def wire(self, track, x0, x1, pin=None):
        metal = rule("M1.a") / 2
        y = self.track(track)
        x0, x1 = sorted((x0, x1))
        self.half.rect("Metal1", x0 - metal, y, x1 + metal, y + rule("M1.a"))
        if pin:
            self.half.pin(pin, x0 - metal, y, x1 + metal, y + rule("M1.a"))
