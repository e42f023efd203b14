"""Clock gate layout: output stage in the lower row, latch and NAND in the upper row."""

import math

from ..circuits import icg as icg_circuit
from ..rules import rule
from .canvas import Canvas, Half, snap
from .frame import draw_frame
from .row import LogicRow
from .stage import draw_stage, strip_widths


def draw(circuit, template):
    inner, outer = strip_widths()
    gate = rule("Gat.a")
    half_gate = gate / 2
    break_ = rule("Act.b")
    height = template.site.height

    canvas = Canvas(circuit.name)
    upper = Half(canvas, height, upper=True)
    lower = Half(canvas, height, upper=False)
    row = LogicRow(upper, template, icg_circuit.LOGIC_N, icg_circuit.LOGIC_P)
    nand_p_bottom = snap(row.p_top - icg_circuit.NAND_P)

    # left to right: enable stub, inverter to en, mux latch, clock inverter, NAND, crossing
    x = {}
    x["stub"] = snap(rule("Gat.b") / 2 + rule("Cnt.a") / 2 + rule("Cnt.d"))
    left = snap(x["stub"] + rule("Cnt.a") / 2 + rule("Cnt.d") + rule("Gat.d"))
    cursor = left

    def strip(name, width):
        nonlocal cursor
        x[name] = (cursor, snap(cursor + width))
        cursor = snap(cursor + width)

    def column(name):
        nonlocal cursor
        x[name] = snap(cursor + half_gate)
        cursor = snap(cursor + gate)

    strip("t0", outer)
    column("m_in")
    strip("t1", outer)
    p_break_left = cursor
    cursor = snap(cursor + break_)
    strip("s0", outer)
    column("l_en")
    strip("s1", inner)
    column("l_clk")
    # widened so the clkn pad clears the m strap beside it
    s2_contact = snap(cursor + rule("Cnt.f") + rule("Cnt.a") / 2)
    strip("s2", snap(s2_contact + rule("M1.a") + rule("M1.b") - half_gate - cursor))
    column("l_clkn")
    strip("s3", inner)
    column("l_gate")
    strip("s4", outer)
    p_break_right = cursor
    cursor = snap(cursor + break_)
    strip("s4b", outer)
    column("ck_in")
    strip("s5", outer)
    n_right = cursor
    cursor = snap(cursor + break_)
    nand_left = cursor
    fingers = icg_circuit.nand_fingers(circuit.drive)
    nand_columns = []
    strip("u0", outer)
    for index in range(2 * fingers):
        name = f"n{index}"
        column(name)
        nand_columns.append(name)
        strip(f"u{index + 1}", outer if index == 2 * fingers - 1 else inner)
    nand_right = cursor
    x["cross"] = snap(cursor + rule("Gat.d") + half_gate)

    # contact centres
    pad = rule("Cnt.f") + rule("Cnt.a") / 2

    def mid(name):
        return snap((x[name][0] + x[name][1]) / 2)

    def at_left(name):
        return snap(x[name][0] + pad)

    def at_right(name):
        return snap(x[name][1] - pad)

    c = {
        "t0": at_right("t0"),
        "t1": at_left("t1"),
        "s0": at_right("s0"),
        "s1": mid("s1"),
        "s2": s2_contact,
        "s3": mid("s3"),
        "s4": at_left("s4"),
        "s4b": at_right("s4b"),
        "s5": at_left("s5"),
        "u0": at_right("u0"),
    }
    last = f"u{2 * fingers}"
    for index in range(1, 2 * fingers):
        c[f"u{index}"] = mid(f"u{index}")
    c[last] = at_left(last)

    # cell width
    stage_right = snap(x["cross"] + half_gate + outer)
    right = max(stage_right + rule("Act.b") / 2,
                x["cross"] + rule("Cnt.a") / 2 + rule("Cnt.d") + rule("Gat.b") / 2)
    site = template.site.width
    width = snap(math.ceil(right / site - 1e-6) * site)

    draw_frame(canvas, template, width, gaps=[x["cross"]])

    # active
    row.active("n", x["t0"][0], n_right)
    row.active("p", x["t0"][0], p_break_left)
    row.active("p", x["s0"][0], p_break_right)
    row.active("p", x["s4b"][0], n_right)
    row.active("n", nand_left, nand_right)
    row.active("p", nand_left, nand_right, y0=nand_p_bottom)

    # gate columns and lanes
    row.column(x["m_in"])
    row.column(x["stub"], high=True, bottom=row.track(1) - rule("Cnt.d"))
    row.column(x["l_en"], high=True)
    row.column(x["l_clk"], low=True)
    row.column(x["l_clkn"])
    row.column(x["l_gate"])
    row.column(x["ck_in"], low=True)
    for index, name in enumerate(nand_columns):
        clock = _nand_is_clock(index)
        row.column(x[name], low=clock, high=not clock)
    row.lane("high", x["stub"], max(x[name] for index, name in enumerate(nand_columns)
                                      if not _nand_is_clock(index)))
    row.lane("low", x["l_clk"], max(x[name] for index, name in enumerate(nand_columns)
                                     if _nand_is_clock(index)))

    # enable: stub pads reach both halves of the en strip
    row.pad(x["stub"], 1)
    row.pad(x["stub"], 3)
    row.strap("n", c["t0"], 1)
    row.strap("p", c["t0"], 3)
    row.wire(1, x["stub"], c["t0"])
    row.wire(3, x["stub"], c["t0"])

    # m from the latch to its inverter
    row.pad(x["m_in"], 2)
    row.strap("p", c["s1"], 2)
    row.strap("n", c["s2"], 2)
    row.wire(2, x["m_in"], c["s2"])

    # p1 over the PMOS band and through the channel
    row.strap("p", c["s0"], "over")
    row.strap("p", c["s2"], [3, "over"])
    row.strap("p", c["s4"], 3)
    row.wire("over", c["s0"], c["s2"])
    row.wire(3, c["s2"], c["s4"])

    # clkn back to the latch
    row.strap("n", c["s5"], 2)
    row.strap("p", c["s5"], 2)
    row.pad(x["l_clkn"], 2)
    row.wire(2, x["l_clkn"], c["s5"])

    # inputs
    row.pad(x["l_gate"], 1)
    row.wire(1, x["l_gate"], snap(c["s5"] - rule("M1.a") - rule("M1.b")), pin="GATE")
    clock_pad = nand_columns[0]
    row.pad(x[clock_pad], 1)
    pin_left = snap(c["s5"] + rule("M1.a") + rule("M1.b"))
    pin_right = snap(c["u2"] - rule("M1.a") - rule("M1.b"))
    row.wire(1, pin_left, pin_right, pin="CLK")

    # rails
    for name in ("t1", "s0", "s4", "s4b"):
        row.strap("n", c[name], "rail")
    for name in ("t1", "s3", "s4b"):
        row.strap("p", c[name], "rail")

    # NAND: gclkn on track 2, supplies on the even strips
    for index in range(0, 2 * fingers + 1, 4):
        row.strap("n", c[f"u{index}"], "rail")
    for index in range(0, 2 * fingers + 1):
        name = f"u{index}"
        if index % 2 == 0:
            row.strap("p", c[name], "rail", y0=nand_p_bottom)
        else:
            row.strap("p", c[name], 2, y0=nand_p_bottom)
    for index in range(2, 2 * fingers, 4):
        row.strap("n", c[f"u{index}"], 2)
    gclkn_left = c["u1"]
    row.pad(x["cross"], 2)
    row.wire(2, gclkn_left, x["cross"])

    # output stage; its last gate climbs to the pad in the upper row
    cross_top = snap(height - (row.track(2) - rule("Cnt.d")))
    draw_stage(lower, template, circuit.device("MNOUT"), circuit.device("MPOUT"), circuit.style,
               x["cross"], cross_top, "GCLK")
    return canvas


def _nand_is_clock(index):
    """NAND columns run CLK en en CLK, repeated for more fingers."""
    return index % 4 in (0, 3)
