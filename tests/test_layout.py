import gdstk
import pytest

from ixfold import Template, ckmux2, dlh, icg, tap
from ixfold.circuits import icg as icg_circuit
from ixfold.layout.canvas import LAYERS, Canvas, Half, upper_metal
from ixfold.layout.frame import tie_pieces
from ixfold.layout.stage import draw_stage
from ixfold.rules import rule


@pytest.fixture(scope="module")
def template():
    return Template.load("sg13g2_dh")


@pytest.fixture(scope="module")
def cells(template):
    return [tap(template), icg(template, drive=8, style="drain-inner"), icg(template, drive=8, style="finger"),
            dlh(template, drive=4), ckmux2(template, drive=8), ckmux2(template, drive=8, style="finger")]


def _boxes(cell, layer):
    number, datatype = LAYERS[layer]
    return [polygon.bounding_box() for polygon in cell.polygons
            if polygon.layer == number and polygon.datatype == datatype]


def test_no_metal2_or_above(cells):
    for cell in cells:
        assert upper_metal(cell.canvas.cell) == [], cell.name


def test_upper_metal_is_found():
    cell = gdstk.Cell("probe")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    assert upper_metal(cell) == []
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=10))
    cell.add(gdstk.rectangle((0, 0), (0.2, 0.2), layer=19))
    assert len(upper_metal(cell)) == 2


def test_size_on_site_grid(cells, template):
    for cell in cells:
        (x0, y0), (x1, y1) = _boxes(cell.canvas.cell, "prBoundary")[0]
        assert (x0, y0, y1) == (0, 0, template.site.height)
        sites = x1 / template.site.width
        assert abs(sites - round(sites)) < 1e-6, cell.name


def _crossings(cell, template):
    """x spans of the poly across the middle tie, shapes that touch merged."""
    middle = template.site.row_height
    number, datatype = LAYERS["GatPoly"]
    poly = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]
    (left, _), (right, _) = cell.bounding_box()
    line = gdstk.rectangle((left - 1, middle - 0.001), (right + 1, middle + 0.001))
    pieces = gdstk.boolean(gdstk.boolean(poly, [], "or"), line, "and")
    return sorted((round(piece.bounding_box()[0][0], 4), round(piece.bounding_box()[1][0], 4)) for piece in pieces)


def _middle_ties(cell, template):
    middle = template.site.row_height
    return sorted(box for box in _boxes(cell, "Activ") if box[0][1] < middle < box[1][1])


def test_only_poly_crosses_the_middle(cells, template):
    rail = (template.site.row_height - template.rail.width / 2, template.site.row_height + template.rail.width / 2)
    for cell in cells:
        metal = [box for box in _boxes(cell.canvas.cell, "Metal1") if box[0][1] < rail[0] and box[1][1] > rail[1]]
        assert metal == [], cell.name


def test_crossings_sit_in_tie_gaps(template):
    for drive in (4, 8, 16):
        cell = icg(template, drive=drive).canvas.cell
        crossings = _crossings(cell, template)
        assert len(crossings) == 3
        for x0, x1 in crossings:
            for (t0, _), (t1, _) in _middle_ties(cell, template):
                assert x1 + rule("Gat.d") <= t0 + 1e-9 or t1 + rule("Gat.d") <= x0 + 1e-9


@pytest.mark.parametrize("make, count", [(lambda template: dlh(template, drive=4), 3),
                                         (lambda template: ckmux2(template, drive=8), 1)])
def test_latch_and_mux_crossings_sit_in_tie_gaps(template, make, count):
    cell = make(template).canvas.cell
    crossings = _crossings(cell, template)
    assert len(crossings) == count
    for x0, x1 in crossings:
        for (t0, _), (t1, _) in _middle_ties(cell, template):
            assert x1 + rule("Gat.d") <= t0 + 1e-9 or t1 + rule("Gat.d") <= x0 + 1e-9


def test_latch_refuses_the_finger_style(template):
    with pytest.raises(ValueError):
        dlh(template, drive=4, style="finger")


def test_middle_tie_pieces_keep_area_and_reach_both_edges(cells, template):
    for cell in cells:
        (_, _), (width, _) = _boxes(cell.canvas.cell, "prBoundary")[0]
        ties = _middle_ties(cell.canvas.cell, template)
        assert ties[0][0][0] == 0
        assert ties[-1][1][0] == pytest.approx(width)
        for (x0, y0), (x1, y1) in ties:
            assert (x1 - x0) * (y1 - y0) >= rule("Act.d") - 1e-9, cell.name


def _pieces(crossings, width=6.72):
    return tie_pieces(Template.load("sg13g2_dh"), width, crossings)


def test_tie_piece_at_act_d_is_kept():
    # 0.41 um of 0.30 um tie is 0.123 um2, just over Act.d
    assert _pieces([(2.0, 2.3), (2.85, 3.0)]) == [(0.0, 1.93), (2.37, 2.78), (3.07, 6.72)]


def test_tie_piece_under_act_d_is_dropped():
    assert _pieces([(2.0, 2.3), (2.84, 3.0)]) == [(0.0, 1.93), (3.07, 6.72)]


@pytest.mark.parametrize("crossings", [[(6.25, 6.38)], [(0.2, 0.33)]])
def test_tie_end_piece_too_short_is_refused(crossings):
    with pytest.raises(ValueError, match="both cell edges"):
        _pieces(crossings)


def test_every_port_labelled_on_metal(cells):
    for cell in cells:
        labels = {label.text for label in cell.canvas.cell.labels if (label.layer, label.texttype) == LAYERS["Metal1.text"]}
        assert labels == set(cell.circuit.ports), cell.name


def test_gds_is_deterministic(template, tmp_path):
    first, second = tmp_path / "a.gds", tmp_path / "b.gds"
    icg(template, drive=8).write_gds(first)
    icg(template, drive=8).write_gds(second)
    assert first.read_bytes() == second.read_bytes()


@pytest.mark.parametrize("style, ends, drains", [("drain-inner", "S", 4), ("finger", "D", 5)])
def test_output_fingers_follow_style(template, style, ends, drains):
    canvas = icg(template, drive=8, style=style).canvas
    stage = canvas.stage
    assert stage.nets[0] == stage.nets[-1] == ends
    pin = [polygon.bounding_box() for polygon in canvas.cell.polygons
           if (polygon.layer, polygon.datatype) == LAYERS["Metal1.pin"] and polygon.bounding_box()[1][1] < 3]
    (left, bottom), (right, top) = [box for box in pin if box[0][1] > 0][0]
    # NMOS drain straps rise to the top of the output strap
    straps = [box for box in _boxes(canvas.cell, "Metal1")
              if box[1][1] == pytest.approx(top) and box[0][1] < bottom and left - 1e-9 <= box[0][0] <= right]
    assert len(straps) == drains


@pytest.mark.parametrize("feed, pads", [(True, 1), (False, 0)])
def test_stage_without_feed_has_no_bar_contact(template, feed, pads):
    circuit = icg_circuit.circuit(8, "drain-inner")
    canvas = Canvas("stage")
    half = Half(canvas, template.site.height, upper=False)
    device_n, device_p = circuit.device("MNOUT"), circuit.device("MPOUT")
    stage = draw_stage(half, template, device_n, device_p, "drain-inner", 0.2, (0.7, 1.44), (2.18, 3.3), "GCLK",
                       feed=feed)
    wire = _boxes(canvas.cell, "Cont")
    on_bar = [box for box in wire if box[0][1] == pytest.approx(stage.wire[0])]
    assert len(on_bar) == pads
