import gdstk
import pytest

from ixfold import Template, icg, polysquares, tap
from ixfold.polysquares import PolySquaresError, check, count

LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8}
WIDTH = 0.13


def _write(folder, shapes, name="nokit_poly", extra=()):
    cell = gdstk.Cell(name)
    for layer, x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYERS[layer]))
    for polygon in extra:
        cell.add(polygon)
    lib = gdstk.Library("nokit", unit=1e-6, precision=1e-9)
    lib.add(cell)
    path = folder / f"{name}.gds"
    lib.write_gds(str(path))
    return path


def _contact(x0, y0, x1, y1):
    return [("Cont", x0, y0, x1, y1), ("Metal1", x0 - 0.05, y0 - 0.05, x1 + 0.05, y1 + 0.05)]


def _strip(length):
    """Vertical strip, contact at the bottom, gate edge length um above the contact edge."""
    gate = 0.16 + length
    return [("GatPoly", 0, 0, WIDTH, gate + 0.8), ("Activ", -0.5, gate, 0.63, gate + 0.5),
            *_contact(-0.015, 0, 0.145, 0.16)]


# Bound

def test_strip_at_bound_passes(tmp_path):
    pieces = check(_write(tmp_path, _strip(3.25)))
    assert len(pieces) == 1
    assert pieces[0].worst.squares == pytest.approx(25, abs=1e-6)
    assert pieces[0].worst.box == pytest.approx((0, 3.41, 0.13, 3.91))


def test_strip_one_square_past_bound_fails(tmp_path):
    path = _write(tmp_path, _strip(3.38))
    assert count(path)[0].worst.squares == pytest.approx(26, abs=1e-6)
    with pytest.raises(PolySquaresError, match="26.00 squares"):
        check(path)


def test_bound_is_an_argument(tmp_path):
    path = _write(tmp_path, _strip(1.3))
    check(path, bound=10)
    with pytest.raises(PolySquaresError):
        check(path, bound=9.9)


# Least and worst

@pytest.mark.parametrize("near_left", [True, False])
def test_nearer_contact_decides(tmp_path, near_left):
    gate = 1.46 if near_left else 6.0 - 1.96
    shapes = [("GatPoly", 0, 0, 6.0, WIDTH), ("Activ", gate, -0.3, gate + 0.5, 0.43),
              *_contact(0, -0.015, 0.16, 0.145), *_contact(5.84, -0.015, 6.0, 0.145)]
    (piece,) = count(_write(tmp_path, shapes))
    assert piece.contacts == 2
    assert piece.worst.squares == pytest.approx(10, abs=1e-6)


@pytest.mark.parametrize("contact_low", [True, False])
def test_worst_gate_is_the_far_one(tmp_path, contact_low):
    height = 4.0
    contact = (0, 0.16) if contact_low else (height - 0.16, height)
    near = (1.46, 1.96) if contact_low else (height - 1.96, height - 1.46)
    far = (3.26, 3.76) if contact_low else (height - 3.76, height - 3.26)
    shapes = [("GatPoly", 0, 0, WIDTH, height),
              ("Activ", -0.5, near[0], 0.63, near[1]), ("Activ", -0.5, far[0], 0.63, far[1]),
              *_contact(-0.015, contact[0], 0.145, contact[1])]
    (piece,) = count(_write(tmp_path, shapes))
    assert piece.gates == 2
    assert piece.worst.box == pytest.approx((0, far[0], WIDTH, far[1]))

    # The path to the far gate runs through the near one
    assert piece.worst.squares == pytest.approx(3.1 / WIDTH, abs=1e-6)


# Shapes

def test_bend(tmp_path):
    shapes = [("GatPoly", 0, 0, WIDTH, 1.59), ("GatPoly", 0, 1.46, 1.6, 1.59),
              ("Activ", 0.78, 1.2, 1.28, 1.85), *_contact(-0.015, 0, 0.145, 0.16)]
    (piece,) = count(_write(tmp_path, shapes))

    # 10 squares up to the bar and 5 along it. The path turns at the inner corner, so the bend
    # adds one 5 nm step and not the 0.56 squares of the usual corner rule.
    assert piece.worst.squares == pytest.approx(15 + 0.005 / WIDTH, abs=1e-6)


def test_crossed_fingers_count(tmp_path):
    shapes = [("GatPoly", 0, 0, 3.0, WIDTH), ("Activ", 2.5, -0.3, 3.0, 0.43),
              *_contact(0, -0.015, 0.16, 0.145)]
    shapes += [("GatPoly", x, -1.0, x + WIDTH, 1.0) for x in (0.5, 1.0, 1.5)]
    (piece,) = count(_write(tmp_path, shapes))

    # Each crossed finger costs a full square of the bar
    assert piece.worst.squares == pytest.approx(2.34 / WIDTH, abs=1e-6)


@pytest.mark.parametrize("pad_low", [True, False])
def test_wide_pad_counts_at_its_width(tmp_path, pad_low):
    shapes = [("GatPoly", 0, 0, 0.52, 0.52), ("GatPoly", 0.195, 0.52, 0.325, 2.0),
              ("Activ", -0.5, 1.5, 1.0, 2.0), *_contact(0.18, 0, 0.34, 0.16)]
    if not pad_low:
        shapes = [(layer, x0, 2.0 - y1, x1, 2.0 - y0) for layer, x0, y0, x1, y1 in shapes]
    (piece,) = count(_write(tmp_path, shapes))
    assert piece.worst.squares == pytest.approx(0.36 / 0.52 + 0.98 / WIDTH, abs=1e-6)


def _two_strips(far_left):
    near, far = _strip(1.3), _strip(2.6)
    if far_left:
        return far + [(layer, x0 + 1.0, y0, x1 + 1.0, y1) for layer, x0, y0, x1, y1 in near]
    return near + [(layer, x0 + 1.0, y0, x1 + 1.0, y1) for layer, x0, y0, x1, y1 in far]


@pytest.mark.parametrize("far_left", [True, False])
def test_pieces_are_counted_apart(tmp_path, far_left):
    pieces = count(_write(tmp_path, _two_strips(far_left)))
    assert sorted(round(piece.worst.squares, 6) for piece in pieces) == [10, 20]


@pytest.mark.parametrize("far_left", [True, False])
def test_only_the_piece_past_bound_is_named(tmp_path, far_left):
    with pytest.raises(PolySquaresError) as failure:
        check(_write(tmp_path, _two_strips(far_left)), bound=15)
    lines = str(failure.value).splitlines()[1:]
    assert len(lines) == 1
    assert "20.00 squares" in lines[0]


def test_no_gates_nothing_to_count(tmp_path):
    assert count(_write(tmp_path, [("GatPoly", 0, 0, WIDTH, 1.0), ("Activ", 1.0, 0, 2.0, 1.0)])) == []


# Faults

def test_gates_without_contact_raise(tmp_path):
    shapes = _strip(1.3) + [("GatPoly", 2.0, 0, 2.0 + WIDTH, 2.0), ("Activ", 1.5, 1.0, 2.6, 1.5)]
    with pytest.raises(PolySquaresError, match="no contact"):
        count(_write(tmp_path, shapes))


def test_contact_on_a_gate_is_no_contact(tmp_path):
    shapes = [shape for shape in _strip(1.3) if shape[0] not in ("Cont", "Metal1")]
    shapes += _contact(-0.015, 1.6, 0.145, 1.76)
    with pytest.raises(PolySquaresError, match="no contact"):
        count(_write(tmp_path, shapes))


def test_contact_without_metal_is_no_contact(tmp_path):
    shapes = [shape for shape in _strip(1.3) if shape[0] != "Metal1"] + [("Metal1", 3, 3, 4, 4)]
    with pytest.raises(PolySquaresError, match="no contact"):
        count(_write(tmp_path, shapes))


@pytest.mark.parametrize("layer", ["Cont", "Metal1"])
def test_missing_layer_raises(tmp_path, layer):
    shapes = [shape for shape in _strip(1.3) if shape[0] != layer]
    with pytest.raises(PolySquaresError, match=f"no {layer} layer"):
        count(_write(tmp_path, shapes))


def test_missing_file_raises(tmp_path):
    with pytest.raises(PolySquaresError, match="no such file"):
        count(tmp_path / "absent.gds")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(PolySquaresError, match="empty"):
        count(path)


def test_garbled_file_raises(tmp_path):
    path = _write(tmp_path, _strip(1.3))
    data = path.read_bytes()
    path.write_bytes(data[:40] + bytes(range(256)) * 4)
    with pytest.raises(PolySquaresError, match="unreadable"):
        count(path)


def test_file_without_cells_raises(tmp_path):
    path = tmp_path / "bare.gds"
    gdstk.Library("nokit", unit=1e-6, precision=1e-9).write_gds(str(path))
    with pytest.raises(PolySquaresError, match="no cells"):
        count(path)


def test_cell_without_layers_raises(tmp_path):
    path = _write(tmp_path, [], extra=[gdstk.rectangle((0, 0), (1, 1), layer=31)])
    with pytest.raises(PolySquaresError, match="no Activ, GatPoly, Cont or Metal1"):
        count(path)


def test_two_top_cells_raise(tmp_path):
    lib = gdstk.Library("nokit", unit=1e-6, precision=1e-9)
    for name in ("first", "second"):
        cell = lib.new_cell(name)
        cell.add(gdstk.rectangle((0, 0), (1, 1), layer=5))
    path = tmp_path / "two.gds"
    lib.write_gds(str(path))
    with pytest.raises(PolySquaresError, match="one top cell"):
        count(path)
    assert count(path, cell="first") == []
    with pytest.raises(PolySquaresError, match="no cell"):
        count(path, cell="third")


def test_off_grid_raises(tmp_path):
    shapes = _strip(1.3) + [("GatPoly", 2.0, 0, 2.1325, 1.0)]
    with pytest.raises(PolySquaresError, match="grid"):
        count(_write(tmp_path, shapes))


def test_slanted_poly_raises(tmp_path):
    slant = gdstk.Polygon([(2.0, 0), (2.13, 0), (2.5, 1.0), (2.37, 1.0)], layer=5)
    with pytest.raises(PolySquaresError, match="Manhattan"):
        count(_write(tmp_path, _strip(1.3), extra=[slant]))


def test_rounds_are_limited(tmp_path, monkeypatch):
    path = _write(tmp_path, _strip(1.3))
    monkeypatch.setattr(polysquares, "MAX_ROUNDS", 2)
    assert count(path)[0].worst.squares == pytest.approx(10, abs=1e-6)
    monkeypatch.setattr(polysquares, "MAX_ROUNDS", 1)
    with pytest.raises(PolySquaresError, match="did not settle"):
        count(path)


# Built cells

CELLS = [("icg", drive, style) for drive in (4, 8, 16) for style in ("drain-inner", "finger")]
CELLS.append(("tap", None, None))


@pytest.fixture(scope="module")
def template():
    return Template.load("sg13g2_dh")


@pytest.mark.parametrize("family, drive, style", CELLS)
def test_built_cell_within_bound(tmp_path, template, family, drive, style):
    cell = tap(template) if family == "tap" else icg(template, drive=drive, style=style)
    pieces = check(cell.write_gds(tmp_path / f"{cell.name}.gds"))
    if family != "tap":
        assert pieces, cell.name
