import math

import pytest
from click.testing import CliRunner

from ixfold import Template, ckmux2
from ixfold.accounting import PAPER, AccountingError, finger_area, hexagon_area, paper_point, stage_bands
from ixfold.cli import main
from ixfold.layout.canvas import GRID, LAYERS
from ixfold.rules import RULES

HEXAGON = {name: value for name, value in PAPER.items() if name != "guard_spacing"}


# The paper's point, by hand

def test_finger_at_the_papers_point():
    finger, _ = paper_point()
    assert finger.fingers == 18
    assert finger.finger_length == pytest.approx(840 / 18)

    # 18 gates, 9 drains of 2d + C, 10 sources of 2S + C; S2 at both drain ends; S1 once each way
    across = 18 * 0.8 + 9 * (2 * 5 + 2) + 10 * (2 * 1 + 2)
    along = 840 / 18 + 2 * 4
    assert finger.across == pytest.approx(162.4)
    assert finger.area == pytest.approx((across + 14.2) * (along + 14.2))


def test_hexagon_at_the_papers_point():
    _, hexagon = paper_point()
    drain = math.sqrt(3)
    assert hexagon.cell_width == pytest.approx(4 * math.sqrt(3) * (drain + 5 + 0.4))
    assert hexagon.cells == 17

    # 3 offset rows of 6 cells of apothem r and corner radius 2r/sqrt(3), then C/2 + S at each edge
    r = drain + 5 + 0.8 + 1 + 1
    corner = 2 * r / math.sqrt(3)
    assert (hexagon.rows, hexagon.columns) == (3, 6)
    assert hexagon.across == pytest.approx(6 * 2 * r + r + 4)
    assert hexagon.along == pytest.approx(2 * 1.5 * corner + 2 * corner + 4)
    assert hexagon.area == pytest.approx((hexagon.across + 14.2) * (hexagon.along + 14.2))


def test_area_prints_the_paper_beside_its_figures():
    result = CliRunner().invoke(main, ["area"])
    assert result.exit_code == 0, result.output
    finger, hexagon = paper_point()
    rows = {line.split()[0]: line.split() for line in result.output.splitlines()
            if " fingers of " in line or " cells in " in line}
    for name, layout, paper in (("finger", finger, 11484), ("hexagon", hexagon, 10296)):
        assert rows[name][-3:] == [f"{layout.area:.0f}", str(paper), f"{100 * (layout.area / paper - 1):+.1f}%"]


def test_area_prints_both_styles_at_each_drive():
    result = CliRunner().invoke(main, ["area"])
    assert result.exit_code == 0, result.output
    printed = [line.split()[:3] for line in result.output.splitlines() if line.split()[:1] in (["4"], ["8"], ["16"])]
    assert printed == [[str(drive), style, str(drive)]
                       for drive in (4, 8, 16) for style in ("finger", "drain-inner")]


# The finger limit

@pytest.mark.parametrize("width, fingers", [(900.0, 18), (900.1, 20)])
def test_fingers_split_past_the_limit(width, fingers):
    finger = finger_area(**{**PAPER, "width": width})
    assert finger.fingers == fingers
    assert finger.finger_length <= 50


def test_a_count_past_the_limit_is_refused():
    assert finger_area(**{**PAPER, "width": 900.0}, fingers=18).finger_length == pytest.approx(50)
    with pytest.raises(AccountingError, match="50 um limit"):
        finger_area(**{**PAPER, "width": 900.1}, fingers=18)


@pytest.mark.parametrize("fingers", [17, 0, 2.0])
def test_finger_count_must_be_even(fingers):
    with pytest.raises(AccountingError, match="even count"):
        finger_area(**PAPER, fingers=fingers)


# Missing and bad parameters

@pytest.mark.parametrize("name", sorted(PAPER))
def test_missing_parameter_raises(name):
    with pytest.raises(TypeError, match=name):
        finger_area(**{key: value for key, value in PAPER.items() if key != name})
    if name in HEXAGON:
        with pytest.raises(TypeError, match=name):
            hexagon_area(**{key: value for key, value in HEXAGON.items() if key != name})


@pytest.mark.parametrize("value", [-0.1, None, float("nan"), "5"])
@pytest.mark.parametrize("name", sorted(PAPER))
def test_bad_parameter_raises(name, value):
    with pytest.raises(AccountingError):
        finger_area(**{**PAPER, name: value})
    if name in HEXAGON:
        with pytest.raises(AccountingError):
            hexagon_area(**{**HEXAGON, name: value})


# Our output stage

def test_stage_by_hand():
    finger = stage_bands("finger", 8, 0.74, 1.12)
    inner = stage_bands("drain-inner", 8, 0.74, 1.12)
    assert finger.width == inner.width == pytest.approx(2 * 0.34 + 7 * 0.38 + 8 * 0.13)
    assert finger.area == pytest.approx(finger.width * 1.86)
    assert finger.drain_width == pytest.approx(2 * 0.34 + 3 * 0.38)
    assert inner.drain_width == pytest.approx(4 * 0.38)


def test_stage_reads_the_rule_values():
    wider = stage_bands("finger", 8, 0.74, 1.12, {**RULES, "Cnt.f": 0.12})
    assert wider.width == pytest.approx(stage_bands("finger", 8, 0.74, 1.12).width + 16 * 0.01)
    with pytest.raises(AccountingError, match="Cnt.c"):
        stage_bands("finger", 8, 0.74, 1.12, {name: value for name, value in RULES.items() if name != "Cnt.c"})
    with pytest.raises(AccountingError, match="Gat.a"):
        stage_bands("finger", 8, 0.74, 1.12, {**RULES, "Gat.a": -0.13})


@pytest.mark.parametrize("args, message", [
    (("tap-split", 8, 0.74, 1.12), "not predicted"),
    (("finger", 7, 0.74, 1.12), "even count"),
    (("finger", 8, 0, 1.12), "NMOS finger height"),
    (("finger", 8, 0.74, None), "PMOS finger height"),
])
def test_bad_stage_raises(args, message):
    with pytest.raises(AccountingError, match=message):
        stage_bands(*args)


def test_stage_matches_the_built_layout():
    # in finger the stage ends on drains, so its Activ stands apart from the inverters'
    template = Template.load("sg13g2_dh")
    cell = ckmux2(template, drive=8, style="finger")
    left = cell.canvas.stage.strips[0][0]
    number, datatype = LAYERS["Activ"]
    bands = [polygon.bounding_box() for polygon in cell.canvas.cell.polygons
             if (polygon.layer, polygon.datatype) == (number, datatype)
             and abs(polygon.bounding_box()[0][0] - left) < GRID / 2
             and polygon.bounding_box()[1][1] < template.site.row_height]
    assert len(bands) == 2

    device_n, device_p = cell.circuit.device("MNOUT"), cell.circuit.device("MPOUT")
    predicted = stage_bands("finger", device_n.fingers, device_n.finger_width, device_p.finger_width)
    for (x0, _), (x1, _) in bands:
        assert x1 - x0 == pytest.approx(predicted.width, abs=GRID / 2)
    drawn = sum((x1 - x0) * (y1 - y0) for (x0, y0), (x1, y1) in bands)
    assert drawn == pytest.approx(predicted.area, abs=GRID * sum(y1 - y0 for (_, y0), (_, y1) in bands))
