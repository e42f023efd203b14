import gdstk
import pytest

from ixfold import Cell, Template, icg, polysquares, tap
from ixfold.polysquares import PolySquaresError, check, count

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2)}
WIDTH = 0.13


def _write(folder, shapes, name="nokit_poly", extra=()):
    cell = gdstk.Cell(name)
    for layer, x0, y0, x1, y1 in shapes:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for shape in extra:
        cell.add(shape)
    lib = gdstk.Library("nokit", unit=1e-6, precision=1e-9)
    lib.add(cell)
    path = folder / f"{name}.gds"
    lib.write_gds(str(path))
    return path


def _label(x, y):
    return gdstk.Label("CLK", (x, y), layer=8, texttype=25)


def _pad(x0, y0, x1, y1):
    """Poly contact under a Metal1 island of its own, which drives nothing."""
    return [("Cont", x0, y0, x1, y1), ("Metal1", x0 - 0.05, y0 - 0.05, x1 + 0.05, y1 + 0.05)]


def _pinned_contact(x0, y0, x1, y1):
    """Poly contact driven through a Metal1 pin over its island."""
    return _pad(x0, y0, x1, y1) + [("Metal1.pin", x0 - 0.05, y0 - 0.05, x1 + 0.05, y1 + 0.05)]


def _diffusion_contact(x, y):
    return [("Activ", x - 0.07, y - 0.07, x + 0.23, y + 0.23), ("Cont", x, y, x + 0.16, y + 0.16)]


def _gate(x, y):
    """Activ across the strip whose left edge is x, from y for 0.5 um."""
    return ("Activ", x - 0.25, y, x + 0.38, y + 0.5)


def _strip(length):
    """Vertical strip, pinned contact at the bottom, gate edge length um above the contact edge."""
    gate = 0.16 + length
    return [("GatPoly", 0, 0, WIDTH, gate + 0.8), ("Activ", -0.5, gate, 0.63, gate + 0.5),
            *_pinned_contact(-0.015, 0, 0.145, 0.16)]


def _jumper(first, second, fed=True, strap_drives=False):
    """Strips A and B joined by a Metal1 strap over a pad on each.

    Strip A runs first squares from a contact at its foot, whose Metal1 reaches a diffusion contact,
    to its pad, and gate A starts at the pad's top edge. Strip B hangs from its pad, and gate B starts
    second squares below it.
    """
    pad = 0.16 + first * WIDTH
    gate = pad - second * WIDTH - 0.5
    shapes = [("GatPoly", 0, 0, WIDTH, pad + 0.84), _gate(0, pad + 0.16),
              *_pad(-0.015, 0, 0.145, 0.16),
              ("GatPoly", 1.0, gate - 0.18, 1.0 + WIDTH, pad + 0.16), _gate(1.0, gate),
              *_pad(-0.015, pad, 0.145, pad + 0.16), *_pad(0.985, pad, 1.145, pad + 0.16),
              ("Metal1", 0.195, pad - 0.05, 0.935, pad + 0.21)]
    if fed:
        shapes += [("Metal1", -0.85, -0.05, -0.065, 0.21), *_diffusion_contact(-0.8, 0)]
    if strap_drives:
        shapes += _diffusion_contact(0.49, pad)
    return shapes


# Bound

def test_strip_at_bound_passes(tmp_path):
    nets = check(_write(tmp_path, _strip(3.25)))
    assert len(nets) == 1
    assert nets[0].worst.squares == pytest.approx(25, abs=1e-6)
    assert nets[0].worst.box == pytest.approx((0, 3.41, 0.13, 3.91))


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
              *_pinned_contact(0, -0.015, 0.16, 0.145), *_pinned_contact(5.84, -0.015, 6.0, 0.145)]
    (net,) = count(_write(tmp_path, shapes))
    assert net.contacts == 2
    assert net.worst.squares == pytest.approx(10, abs=1e-6)


@pytest.mark.parametrize("contact_low", [True, False])
def test_worst_gate_is_the_far_one(tmp_path, contact_low):
    height = 4.0
    contact = (0, 0.16) if contact_low else (height - 0.16, height)
    near = (1.46, 1.96) if contact_low else (height - 1.96, height - 1.46)
    far = (3.26, 3.76) if contact_low else (height - 3.76, height - 3.26)
    shapes = [("GatPoly", 0, 0, WIDTH, height),
              ("Activ", -0.5, near[0], 0.63, near[1]), ("Activ", -0.5, far[0], 0.63, far[1]),
              *_pinned_contact(-0.015, contact[0], 0.145, contact[1])]
    (net,) = count(_write(tmp_path, shapes))
    assert net.gates == 2
    assert net.worst.box == pytest.approx((0, far[0], WIDTH, far[1]))

    # The path to the far gate runs through the near one
    assert net.worst.squares == pytest.approx(3.1 / WIDTH, abs=1e-6)


# Shapes

def test_bend(tmp_path):
    shapes = [("GatPoly", 0, 0, WIDTH, 1.59), ("GatPoly", 0, 1.46, 1.6, 1.59),
              ("Activ", 0.78, 1.2, 1.28, 1.85), *_pinned_contact(-0.015, 0, 0.145, 0.16)]
    (net,) = count(_write(tmp_path, shapes))

    # 10 squares up to the bar and 5 along it. The path turns at the inner corner, so the bend
    # adds one 5 nm step and not the 0.56 squares of the usual corner rule.
    assert net.worst.squares == pytest.approx(15 + 0.005 / WIDTH, abs=1e-6)


def test_crossed_fingers_count(tmp_path):
    shapes = [("GatPoly", 0, 0, 3.0, WIDTH), ("Activ", 2.5, -0.3, 3.0, 0.43),
              *_pinned_contact(0, -0.015, 0.16, 0.145)]
    shapes += [("GatPoly", x, -1.0, x + WIDTH, 1.0) for x in (0.5, 1.0, 1.5)]
    (net,) = count(_write(tmp_path, shapes))

    # Each crossed finger costs a full square of the bar
    assert net.worst.squares == pytest.approx(2.34 / WIDTH, abs=1e-6)


@pytest.mark.parametrize("pad_low", [True, False])
def test_wide_pad_counts_at_its_width(tmp_path, pad_low):
    shapes = [("GatPoly", 0, 0, 0.52, 0.52), ("GatPoly", 0.195, 0.52, 0.325, 2.0),
              ("Activ", -0.5, 1.5, 1.0, 2.0), *_pinned_contact(0.18, 0, 0.34, 0.16)]
    if not pad_low:
        shapes = [(layer, x0, 2.0 - y1, x1, 2.0 - y0) for layer, x0, y0, x1, y1 in shapes]
    (net,) = count(_write(tmp_path, shapes))
    assert net.worst.squares == pytest.approx(0.36 / 0.52 + 0.98 / WIDTH, abs=1e-6)


def _two_strips(far_left):
    near, far = _strip(1.3), _strip(2.6)
    if far_left:
        return far + [(layer, x0 + 1.0, y0, x1 + 1.0, y1) for layer, x0, y0, x1, y1 in near]
    return near + [(layer, x0 + 1.0, y0, x1 + 1.0, y1) for layer, x0, y0, x1, y1 in far]


@pytest.mark.parametrize("far_left", [True, False])
def test_pieces_are_counted_apart(tmp_path, far_left):
    nets = count(_write(tmp_path, _two_strips(far_left)))
    assert sorted(round(net.worst.squares, 6) for net in nets) == [10, 20]


@pytest.mark.parametrize("far_left", [True, False])
def test_only_the_piece_past_bound_is_named(tmp_path, far_left):
    with pytest.raises(PolySquaresError) as failure:
        check(_write(tmp_path, _two_strips(far_left)), bound=15)
    lines = str(failure.value).splitlines()[1:]
    assert len(lines) == 1
    assert "20.00 squares" in lines[0]


def test_no_gates_nothing_to_count(tmp_path):
    assert count(_write(tmp_path, [("GatPoly", 0, 0, WIDTH, 1.0), ("Activ", 1.0, 0, 2.0, 1.0)])) == []


# Drivers and jumpers

@pytest.mark.parametrize("second, passes", [(6, False), (5, True)])
def test_jumper_carries_the_path(tmp_path, second, passes):
    path = _write(tmp_path, _jumper(20, second))
    (net,) = count(path)
    assert (net.pieces, net.contacts, net.jumpers, net.gates) == (2, 1, 1, 2)
    assert net.worst.squares == pytest.approx(20 + second, abs=1e-6)
    gate = 2.76 - second * WIDTH
    assert net.worst.box == pytest.approx((1.0, gate - 0.5, 1.0 + WIDTH, gate))
    if passes:
        check(path)
    else:
        with pytest.raises(PolySquaresError, match=f"{20 + second}.00 squares"):
            check(path)


def test_driving_strap_is_no_jumper(tmp_path):
    nets = check(_write(tmp_path, _jumper(20, 6, strap_drives=True)))
    assert sorted((net.pieces, net.contacts, net.jumpers) for net in nets) == [(1, 1, 0), (1, 2, 0)]

    # Gate A starts at the edge of the strap's pad
    assert sorted(round(net.worst.squares, 6) for net in nets) == [0, 6]


@pytest.mark.parametrize("first, direct, squares, on_b",
                         [(4, 6, 6, True), (4, 10, 8, True), (6, 2, 6, False)])
def test_net_takes_the_nearer_contact_and_the_worst_gate(tmp_path, first, direct, squares, on_b):
    """Strips A and B of _jumper, gate B 4 squares below its pad, a pin direct squares below gate B."""
    pad = 0.16 + first * WIDTH
    gate = pad - 4 * WIDTH - 0.5
    contact = gate - direct * WIDTH - 0.16
    shapes = _jumper(first, 4) + [("GatPoly", 1.0, contact, 1.0 + WIDTH, gate),
                                  *_pinned_contact(0.985, contact, 1.145, contact + 0.16)]
    (net,) = count(_write(tmp_path, shapes))
    assert (net.pieces, net.contacts, net.jumpers) == (2, 2, 1)
    assert net.worst.squares == pytest.approx(squares, abs=1e-6)
    box = (1.0, gate, 1.0 + WIDTH, gate + 0.5) if on_b else (0, pad + 0.16, WIDTH, pad + 0.66)
    assert net.worst.box == pytest.approx(box)


@pytest.mark.parametrize("near_left", [True, False])
def test_nearer_pad_of_a_jumper_decides(tmp_path, near_left):
    """Strips A and C fed 4 and 8 squares below a shared strap, B hanging 3 squares to its gate."""
    strap = 1.5
    shapes = [("GatPoly", 1.0, strap - 1.07, 1.0 + WIDTH, strap + 0.16), _gate(1.0, strap - 0.89),
              *_pad(0.985, strap, 1.145, strap + 0.16),
              ("Metal1", -0.065, strap - 0.05, 2.195, strap + 0.21)]
    for x, squares in ((0, 4), (2.0, 8)) if near_left else ((0, 8), (2.0, 4)):
        foot = strap - 0.16 - squares * WIDTH
        shapes += [("GatPoly", x, foot, x + WIDTH, strap + 0.16),
                   *_pad(x - 0.015, strap, x + 0.145, strap + 0.16),
                   *_pinned_contact(x - 0.015, foot, x + 0.145, foot + 0.16)]
    (net,) = count(_write(tmp_path, shapes))
    assert (net.pieces, net.contacts, net.jumpers, net.gates) == (3, 2, 1, 1)
    assert net.worst.squares == pytest.approx(4 + 3, abs=1e-6)


# The pad's island ends at x = 0.195
@pytest.mark.parametrize("mark, where, drives", [
    ("pin", (0.1, 0.0, 0.3, 0.1), True), ("pin", (0.195, -0.05, 0.4, 0.21), False),
    ("label", (0.065, 0.08), True), ("label", (0.195, 0.08), True), ("label", (0.2, 0.08), False),
])
def test_pin_or_label_drives_only_on_the_island(tmp_path, mark, where, drives):
    shapes = [shape for shape in _strip(1.3) if shape[0] != "Metal1.pin"]
    extra = []
    if mark == "pin":
        shapes.append(("Metal1.pin", *where))
    else:
        extra.append(_label(*where))
    path = _write(tmp_path, shapes, extra=extra)
    if drives:
        assert count(path)[0].worst.squares == pytest.approx(10, abs=1e-6)
    else:
        with pytest.raises(PolySquaresError, match="no driven contact"):
            count(path)


@pytest.mark.parametrize("contact", ["over field", "beside the metal", "on a gate"])
def test_contact_that_is_no_diffusion_contact_drives_nothing(tmp_path, contact):
    shapes = [shape for shape in _strip(1.3) if shape[0] != "Metal1.pin"]
    shapes.append(("Metal1", 0.195, -0.05, 0.8, 0.21))
    if contact == "over field":
        shapes.append(("Cont", 0.5, 0, 0.66, 0.16))
    elif contact == "beside the metal":
        shapes += _diffusion_contact(0.8, 0)
    else:
        shapes += [("GatPoly", 0.5, -0.5, 0.75, 0.8), ("Activ", 0.3, -0.1, 0.95, 0.3),
                   ("Cont", 0.53, 0, 0.69, 0.16), *_pinned_contact(0.545, 0.6, 0.705, 0.76)]

    # Only the strip of 10 squares raises
    with pytest.raises(PolySquaresError, match=r"\(0.0, 0.0, 0.13, 2.26\) has 1 gates"):
        count(_write(tmp_path, shapes))


def test_jumper_without_gates_is_no_fault(tmp_path):
    shapes = _strip(1.3) + [("GatPoly", 2.0, 0, 2.0 + WIDTH, 1.0), ("GatPoly", 3.0, 0, 3.0 + WIDTH, 1.0),
                            *_pad(1.985, 0, 2.145, 0.16), *_pad(2.985, 0, 3.145, 0.16),
                            ("Metal1", 2.195, -0.05, 2.935, 0.21)]
    (net,) = count(_write(tmp_path, shapes))
    assert net.worst.squares == pytest.approx(10, abs=1e-6)


# Faults

def test_gates_without_contact_raise(tmp_path):
    shapes = _strip(1.3) + [("GatPoly", 2.0, 0, 2.0 + WIDTH, 2.0), ("Activ", 1.5, 1.0, 2.6, 1.5)]
    with pytest.raises(PolySquaresError, match="no driven contact"):
        count(_write(tmp_path, shapes))


def test_net_with_only_jumper_pads_raises(tmp_path):
    with pytest.raises(PolySquaresError, match="net at .* has 2 gates and no driven contact"):
        count(_write(tmp_path, _jumper(20, 5, fed=False)))


def test_contact_on_a_gate_is_no_contact(tmp_path):
    shapes = [shape for shape in _strip(1.3) if shape[0] not in ("Cont", "Metal1", "Metal1.pin")]
    shapes += _pinned_contact(-0.015, 1.6, 0.145, 1.76)
    with pytest.raises(PolySquaresError, match="no driven contact"):
        count(_write(tmp_path, shapes))


def test_contact_without_metal_is_no_contact(tmp_path):
    shapes = [shape for shape in _strip(1.3) if shape[0] not in ("Metal1", "Metal1.pin")]
    shapes += [("Metal1", 3, 3, 4, 4)]
    with pytest.raises(PolySquaresError, match="no driven contact"):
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


def test_passes_are_limited(tmp_path, monkeypatch):
    """Strip A fed at its foot, jumped at the top to B, B jumped at the foot to C, gate on C."""
    shapes = [("GatPoly", 0, 0, WIDTH, 1.0), ("GatPoly", 1.0, 0, 1.0 + WIDTH, 1.0),
              ("GatPoly", 2.0, 0, 2.0 + WIDTH, 1.3), ("Activ", 1.7, 0.55, 2.43, 1.05),
              *_pinned_contact(-0.015, 0, 0.145, 0.16), *_pad(-0.015, 0.84, 0.145, 1.0),
              *_pad(0.985, 0.84, 1.145, 1.0), *_pad(0.985, 0, 1.145, 0.16), *_pad(1.985, 0, 2.145, 0.16),
              ("Metal1", 0.195, 0.79, 0.935, 1.05), ("Metal1", 1.195, -0.05, 1.935, 0.21)]
    path = _write(tmp_path, shapes)
    monkeypatch.setattr(polysquares, "MAX_PASSES", 3)
    assert count(path)[0].worst.squares == pytest.approx((0.68 + 0.68 + 0.39) / WIDTH, abs=1e-6)
    monkeypatch.setattr(polysquares, "MAX_PASSES", 2)
    with pytest.raises(PolySquaresError, match="did not settle in 2 passes"):
        count(path)


# Built cells

CELLS = [("icg", drive, style) for drive in (4, 8, 16) for style in ("drain-inner", "finger")]
CELLS += [("ckmux2", drive, style) for drive in (4, 8) for style in ("drain-inner", "finger")]
CELLS += [("dlh", 4, "drain-inner"), ("tap", None, None)]


@pytest.fixture(scope="module")
def template():
    return Template.load("sg13g2_dh")


@pytest.mark.parametrize("family, drive, style", CELLS)
def test_built_cell_within_bound(tmp_path, template, family, drive, style):
    cell = tap(template) if family == "tap" else Cell(template, family, drive, style)
    nets = check(cell.write_gds(tmp_path / f"{cell.name}.gds"))
    if family != "tap":
        assert nets, cell.name
