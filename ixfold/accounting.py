"""Area accounting of large output transistors, after Area-Efficient Layout Design for Output Transistors
with Consideration of ESD Reliability (Sections II and III), and the same accounting of our output stage."""

import math
import numbers
from dataclasses import dataclass

from .circuits import icg as icg_circuit
from .rules import RULES

FINGER_LIMIT = 50.0

# Section III's comparison point; S is Section II's usual 1 um
PAPER = {
    "width": 840.0,
    "length": 0.8,
    "drain_spacing": 5.0,
    "source_spacing": 1.0,
    "guard_spacing": 4.0,
    "guard_ring": 14.2,
    "contact": 2.0,
}
PAPER_FINGER = 11484.0
PAPER_HEXAGON = 10296.0

STAGE_STYLES = ("finger", "drain-inner")
CLOCK_GATE_DRIVES = (4, 8, 16)

# slack for a finger length or cell count that lands on its bound
TOLERANCE = 1e-9


class AccountingError(ValueError):
    pass


@dataclass(frozen=True)
class FingerLayout:
    fingers: int
    finger_length: float
    across: float
    along: float
    area: float


@dataclass(frozen=True)
class HexagonLayout:
    cells: int
    rows: int
    columns: int
    cell_width: float
    across: float
    along: float
    area: float


@dataclass(frozen=True)
class StageBands:
    style: str
    fingers: int
    width: float
    area: float
    drain_width: float
    drain_area: float


def _measure(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise AccountingError(f"{name} must be a number of um, not {value!r}")
    if not math.isfinite(value) or value < 0 or (positive and value == 0):
        bound = "above" if positive else "at least"
        raise AccountingError(f"{name} must be {bound} 0 um, not {value}")
    return float(value)


def _even_count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 2 or value % 2:
        raise AccountingError(f"{name} must be an even count of at least 2, not {value!r}")
    return int(value)


# Paper's layouts

def finger_area(*, width, length, drain_spacing, source_spacing, guard_spacing, guard_ring, contact,
                finger_limit=FINGER_LIMIT, fingers=None):
    """Finger-type layout of Section II, S G D G S ... G D G S, inside its double guard ring.

    Without fingers, the fewest that keep every finger within finger_limit; a given count
    whose fingers would be longer is refused.
    """
    width = _measure("W", width, positive=True)
    length = _measure("L", length, positive=True)
    d = _measure("d", drain_spacing)
    s = _measure("S", source_spacing)
    s2 = _measure("S2", guard_spacing)
    s1 = _measure("S1", guard_ring)
    c = _measure("C", contact, positive=True)
    finger_limit = _measure("finger limit", finger_limit, positive=True)

    # Section II's example, four gates between three sources and two drains, puts a source at each
    # end, so the count is even
    if fingers is None:
        fingers = 2 * math.ceil(width / finger_limit / 2 - TOLERANCE)
    fingers = _even_count("fingers", fingers)
    finger_length = width / fingers
    if finger_length > finger_limit + TOLERANCE:
        raise AccountingError(f"{fingers} fingers of {finger_length:.2f} um break the {finger_limit:g} um "
                              f"limit on a poly finger's length")

    # every contact is C wide, the only contact size the paper gives, and a source contact keeps S
    # from the diffusion edge as from the gate
    drains = fingers // 2
    sources = drains + 1
    across = fingers * length + drains * (2 * d + c) + sources * (2 * s + c)

    # drain ends face the P+ ring at S2; the end sources, at ground like that ring, abut it
    along = finger_length + 2 * s2

    # S1 is read as the double guard ring's share of each dimension, half on either side: a ring of
    # S1 on every side puts this layout at least 10% over the paper's figure even with contacts of no width
    area = (across + s1) * (along + s1)
    return FingerLayout(fingers, finger_length, across, along, area)


def hexagon_area(*, width, length, drain_spacing, source_spacing, guard_ring, contact):
    """Hexagon-type layout of Section III: cells whose gate rings a hexagonal drain contact of edge C."""
    width = _measure("W", width, positive=True)
    length = _measure("L", length, positive=True)
    d = _measure("d", drain_spacing)
    s = _measure("S", source_spacing)
    s1 = _measure("S1", guard_ring)
    c = _measure("C", contact, positive=True)
    root = math.sqrt(3)

    # distances from a cell's centre to the middle of a hexagon's side
    drain = c * root / 2
    gate = drain + d + length / 2

    # a cell's W is its gate ring's perimeter on the ring's centre line
    cell_width = 4 * root * gate
    cells = math.ceil(width / cell_width - TOLERANCE)

    # neighbours share their source contacts, so a cell ends on the contact's centre line, and the
    # array's edge adds the outer half contact and its S
    pitch = drain + d + length + s + c / 2
    corner = 2 * pitch / root
    edge = c / 2 + s

    # cells sit in offset rows, the array being the smallest rectangle of whole rows that holds them
    best = None
    for rows in range(1, cells + 1):
        columns = math.ceil(cells / rows)
        across = columns * 2 * pitch + (pitch if rows > 1 else 0.0) + 2 * edge
        along = (rows - 1) * 1.5 * corner + 2 * corner + 2 * edge
        area = (across + s1) * (along + s1)
        if best is None or area < best.area:
            best = HexagonLayout(cells, rows, columns, cell_width, across, along, area)
    return best


def paper_point():
    finger = finger_area(**PAPER)
    hexagon = hexagon_area(**{name: value for name, value in PAPER.items() if name != "guard_spacing"})
    return finger, hexagon


def _difference(ours, paper):
    return f"{100 * (ours / paper - 1):+.1f}%"


def paper_lines():
    finger, hexagon = paper_point()
    p = PAPER
    return [
        "Area-Efficient Layout Design for Output Transistors with Consideration of ESD Reliability, Section III",
        f"W/L {p['width']:g}/{p['length']:g} um, d {p['drain_spacing']:g} um, S {p['source_spacing']:g} um, "
        f"S2 {p['guard_spacing']:g} um, S1 {p['guard_ring']:g} um, C {p['contact']:g} um, "
        f"finger limit {FINGER_LIMIT:g} um",
        f"{'layout':<9}{'arrangement':<28}{'area um²':>10}{'paper um²':>11}{'difference':>12}",
        f"{'finger':<9}{f'{finger.fingers} fingers of {finger.finger_length:.2f} um':<28}"
        f"{finger.area:>10.0f}{PAPER_FINGER:>11.0f}{_difference(finger.area, PAPER_FINGER):>12}",
        f"{'hexagon':<9}{f'{hexagon.cells} cells in {hexagon.rows} rows of {hexagon.columns}':<28}"
        f"{hexagon.area:>10.0f}{PAPER_HEXAGON:>11.0f}{_difference(hexagon.area, PAPER_HEXAGON):>12}",
        f"hexagon against finger: {100 * hexagon.area / finger.area:.1f}%, "
        f"paper {100 * PAPER_HEXAGON / PAPER_FINGER:.1f}%",
    ]


# Our output stage

def _rule(rules, name):
    if name not in rules:
        raise AccountingError(f"rule {name} is missing from the rule values")
    return _measure(f"rule {name}", rules[name], positive=True)


def _strips(rules):
    """Gate length, and the contacted strip between two gates and at the end of a stack."""
    inner = 2 * _rule(rules, "Cnt.f") + _rule(rules, "Cnt.a")
    outer = _rule(rules, "Cnt.f") + _rule(rules, "Cnt.a") + _rule(rules, "Cnt.c")
    return _rule(rules, "Gat.a"), inner, outer


def stage_bands(style, fingers, height_n, height_p, rules=RULES):
    """Both bands of an output stage standing alone: fingers gates and fingers + 1 contacted strips."""
    if style not in STAGE_STYLES:
        raise AccountingError(f"output style {style} is not predicted; give one of {', '.join(STAGE_STYLES)}")
    fingers = _even_count("fingers", fingers)
    height = _measure("NMOS finger height", height_n, positive=True) + \
        _measure("PMOS finger height", height_p, positive=True)
    gate, inner, outer = _strips(rules)
    width = 2 * outer + (fingers - 1) * inner + fingers * gate

    # one device's drain strips; finger has both outer strips and every second inner one
    if style == "finger":
        drain_width = 2 * outer + (fingers // 2 - 1) * inner
    else:
        drain_width = fingers // 2 * inner
    return StageBands(style, fingers, width, width * height, drain_width, drain_width * height)


def clock_gate_stages(drives=CLOCK_GATE_DRIVES, rules=RULES):
    """Predicted bands of the clock gate's output stage, as (drive, NMOS device, PMOS device, bands)."""
    rows = []
    for drive in drives:
        for style in STAGE_STYLES:
            circuit = icg_circuit.circuit(drive, style)
            device_n, device_p = circuit.device("MNOUT"), circuit.device("MPOUT")
            if device_n.fingers != device_p.fingers:
                raise AccountingError(f"{circuit.name}: output devices differ in finger count")
            bands = stage_bands(style, device_n.fingers, device_n.finger_width, device_p.finger_width, rules)
            rows.append((drive, device_n, device_p, bands))
    return rows


def stage_lines(drives=CLOCK_GATE_DRIVES, rules=RULES):
    gate, inner, outer = _strips(rules)
    lines = [
        f"SG13G2 clock gate's output stage standing alone: Gat.a {gate:g} um, "
        f"inner strip 2 x Cnt.f + Cnt.a = {inner:.2f} um, outer strip Cnt.f + Cnt.a + Cnt.c = {outer:.2f} um",
        f"{'drive':>5}  {'style':<12}{'fingers':>7}{'NMOS um':>9}{'PMOS um':>9}{'width um':>10}"
        f"{'area um²':>10}{'drains um²':>12}",
    ]
    for drive, device_n, device_p, bands in clock_gate_stages(drives, rules):
        lines.append(f"{drive:>5}  {bands.style:<12}{bands.fingers:>7}{device_n.finger_width:>9.2f}"
                     f"{device_p.finger_width:>9.2f}{bands.width:>10.2f}{bands.area:>10.2f}"
                     f"{bands.drain_area:>12.2f}")
    return lines
