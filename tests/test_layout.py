import gdstk
import pytest

from ixfold import Template, icg, tap
from ixfold.layout.canvas import LAYERS, upper_metal


@pytest.fixture(scope="module")
def template():
    return Template.load("sg13g2_dh")


@pytest.fixture(scope="module")
def cells(template):
    return [tap(template), icg(template, drive=8, style="drain-inner"), icg(template, drive=8, style="finger")]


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


def test_one_gate_crosses_the_middle(template):
    cell = icg(template, drive=8, style="drain-inner").canvas.cell
    middle = template.site.row_height
    crossing = [box for box in _boxes(cell, "GatPoly") if box[0][1] < middle < box[1][1]]
    assert len(crossing) == 1


def test_middle_tie_reaches_both_edges(template):
    cell = icg(template, drive=8, style="drain-inner").canvas.cell
    (_, _), (width, _) = _boxes(cell, "prBoundary")[0]
    middle = template.site.row_height
    ties = [box for box in _boxes(cell, "Activ") if box[0][1] < middle < box[1][1]]
    assert min(box[0][0] for box in ties) == 0
    assert max(box[1][0] for box in ties) == pytest.approx(width)
    assert len(ties) == 2


def test_every_port_labelled_on_metal(cells):
    for cell in cells:
        labels = {label.text for label in cell.canvas.cell.labels if (label.layer, label.texttype) == LAYERS["Metal1.text"]}
        assert labels == set(cell.circuit.ports), cell.name


def test_gds_is_deterministic(template, tmp_path):
    first, second = tmp_path / "a.gds", tmp_path / "b.gds"
    icg(template, drive=8).write_gds(first)
    icg(template, drive=8).write_gds(second)
    assert first.read_bytes() == second.read_bytes()


def test_output_fingers_follow_style(template):
    # drain-inner ends each output stack with a source, finger with a drain
    def straps(style):
        cell = icg(template, drive=8, style=style).canvas.cell
        narrow = [box for box in _boxes(cell, "Metal1") if box[1][0] - box[0][0] < 0.5 and box[1][1] < 2.0]
        sources = [box for box in narrow if box[0][1] == 0]
        drains = [box for box in narrow if box[0][1] > 0]
        return len(sources), len(drains)
    assert straps("drain-inner") == (5, 4)
    assert straps("finger") == (4, 5)
