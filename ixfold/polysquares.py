"""GatPoly squares from each poly net's nearest driven contact to each of its gates."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import numpy as np

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)

GRID_UM = 0.005
BOUND = 25
MAX_ROUNDS = 100
MAX_PASSES = 100
TOLERANCE = 1e-7


class PolySquaresError(Exception):
    pass


@dataclass(frozen=True)
class Gate:
    squares: float
    box: tuple


@dataclass(frozen=True)
class Net:
    box: tuple
    pieces: int
    contacts: int
    jumpers: int
    gates: int
    worst: Gate


# Reading

def _top_cell(layout, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise PolySquaresError(f"no cell {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PolySquaresError(f"expected one top cell, found {len(tops)}")
    return tops[0]


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return None
    # Copy the shapes. A region built on the iterator keeps reading the layout and comes out
    # empty once the layout is freed.
    region = kdb.Region()
    region.insert(cell.begin_shapes_rec(index))
    return region if not region.is_empty() else None


def _label_points(layout, cell):
    index = layout.find_layer(*METAL1_TEXT)
    if index is None:
        return []
    return [kdb.Point(text.x, text.y) for text in kdb.Texts(cell.begin_shapes_rec(index)).each()]


def _read(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise PolySquaresError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise PolySquaresError(f"{path}: empty file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PolySquaresError(f"{path}: unreadable ({error})") from error
    if layout.cells() == 0:
        raise PolySquaresError(f"{path}: no cells")
    cell = _top_cell(layout, cell_name)
    regions = {layer: _region(layout, cell, layer) for layer in (ACTIV, GATPOLY, CONT, METAL1)}
    if all(region is None for region in regions.values()):
        raise PolySquaresError(f"{path}: {cell.name} has no Activ, GatPoly, Cont or Metal1")
    regions[METAL1_PIN] = _region(layout, cell, METAL1_PIN)
    return layout.dbu, cell.name, regions, _label_points(layout, cell)


def _check_shapes(region, grid, what):
    if region.non_rectilinear().count():
        raise PolySquaresError(f"{what} is not Manhattan")
    if region.grid_check(grid, grid).count():
        raise PolySquaresError(f"{what} is off the {GRID_UM} um grid")


# Raster

def _mask(region, box, grid):
    height = box.height() // grid
    width = box.width() // grid
    mask = np.zeros((height, width), dtype=bool)
    for polygon in region.decompose_trapezoids_to_region().each():
        if not polygon.is_box():
            raise PolySquaresError(f"shape at {polygon.bbox()} does not split into rectangles")
        part = polygon.bbox()
        mask[(part.bottom - box.bottom) // grid:(part.top - box.bottom) // grid,
             (part.left - box.left) // grid:(part.right - box.left) // grid] = True
    return mask


def _corner_squares(mask):
    """Side of the largest poly square whose lower left pixel is each pixel."""
    rows, columns = mask.shape
    stride = columns + 1
    filled = np.zeros((rows + 1) * stride, dtype=bool)
    filled.reshape(rows + 1, stride)[:rows, :columns] = mask
    side = np.zeros(filled.size, dtype=np.int32)

    # Anti-diagonals from the far corner, each one a strided slice of the flat raster
    for diagonal in range(rows + columns - 2, -1, -1):
        first = max(0, diagonal - columns + 1)
        last = min(rows - 1, diagonal)
        cells = slice(diagonal + first * columns, diagonal + last * columns + 1, columns)
        above = slice(cells.start + stride, cells.stop + stride, columns)
        right = slice(cells.start + 1, cells.stop + 1, columns)
        beyond = slice(cells.start + stride + 1, cells.stop + stride + 1, columns)
        least = np.minimum(np.minimum(side[above], side[right]), side[beyond])
        side[cells] = np.where(filled[cells], least + 1, 0)
    return side.reshape(rows + 1, stride)[:rows, :columns]


def _widths(mask):
    """Side of the largest poly square that holds each pixel."""
    corner = _corner_squares(mask)
    padded = np.zeros((corner.shape[0] + 1, corner.shape[1] + 1), dtype=np.int32)
    padded[1:, 1:] = corner
    largest = ((corner > 0) & (corner >= padded[:-1, 1:]) & (corner >= padded[1:, :-1])
               & (corner >= padded[:-1, :-1]))

    # Spread each size that is not held inside a larger square over the pixels it covers
    width = np.zeros(mask.shape, dtype=np.int32)
    for size in np.unique(corner[largest]):
        total = np.zeros((mask.shape[0] + size, mask.shape[1] + size), dtype=np.int32)
        total[size:, size:] = np.cumsum(np.cumsum(largest & (corner == size), axis=0), axis=1)
        covered = (total[size:, size:] - total[:-size, size:] - total[size:, :-size]
                   + total[:-size, :-size]) > 0
        width[covered] = np.maximum(width[covered], size)
    return width


def _step_costs(mask, contact):
    """Squares per pixel step, zero inside contacts."""
    # Take the width at a pixel from the largest square that holds it, not from the run of poly
    # through it. The run through the crossing of a bar and a finger spans the whole finger, so
    # a bar crossing many fingers would count almost nothing for them.
    with np.errstate(divide="ignore"):
        cost = np.where(mask, 1.0 / _widths(mask), np.inf)
    cost[contact] = 0.0
    return cost


# Distance

class _Line:
    """Relaxation along poly pixels in one order, where pair[k] is the step from pixel k to k + 1."""

    def __init__(self, pair):
        broken = ~np.isfinite(pair)
        cumulative = np.concatenate(([0.0], np.cumsum(np.where(broken, 0.0, pair))))
        self.segment = np.concatenate(([0], np.cumsum(broken)))
        starts = np.concatenate(([0], np.flatnonzero(broken) + 1))
        self.cumulative = cumulative - cumulative[starts][self.segment]
        self.top = self.cumulative.max(initial=0.0)

    def relax(self, distance):
        # Lift each run of poly by more than any distance so that the running minimum restarts
        # at every break. The lift follows the values so that rounding stays far below TOLERANCE.
        reached = distance.max(initial=0.0, where=np.isfinite(distance))
        big = 4.0 * (reached + self.top + 1.0)
        offset = self.cumulative + self.segment * big
        best = np.minimum.accumulate(distance - offset) + offset
        best[best >= big / 2] = np.inf
        return np.minimum(distance, best)


def _lines(order, cost, step, columns):
    """Both directions through the poly pixels in order, where neighbours lie step apart."""
    pixel = cost.ravel()[order]
    joined = np.diff(order) == step
    if step == 1:
        joined &= order[1:] % columns != 0
    pair = np.where(joined, 0.5 * (pixel[:-1] + pixel[1:]), np.inf)
    return _Line(pair), _Line(pair[::-1])


def _distance(mask, start, cost):
    rows, columns = mask.shape
    by_row = np.flatnonzero(mask)
    by_column = np.flatnonzero(mask.T)
    by_column = (by_column % rows) * columns + by_column // rows
    position = np.zeros(mask.size, dtype=np.int64)
    position[by_row] = np.arange(by_row.size)
    turn = position[by_column]
    right, left = _lines(by_row, cost, 1, columns)
    up, down = _lines(by_column, cost, columns, columns)

    # Distances are kept in row order and gathered into column order for the steps along y
    across = start.ravel()[by_row]
    for _ in range(MAX_ROUNDS):
        before = across
        across = right.relax(across)
        across = left.relax(across[::-1])[::-1]
        along = up.relax(across[turn])
        along = down.relax(along[::-1])[::-1]
        across = np.empty_like(across)
        across[turn] = along
        if not np.any(across < before - TOLERANCE):
            distance = np.full(mask.size, np.inf)
            distance[by_row] = across
            return distance.reshape(mask.shape)
    raise PolySquaresError(f"distance did not settle in {MAX_ROUNDS} rounds")


def _gate_squares(distance, labels, cost, gates):
    """Least squares to the edge of each gate, indexed by label - 1."""
    squares = np.full(gates + 1, np.inf)
    entry = distance + 0.5 * cost
    for inside, outside in (
        ((slice(None), slice(1, None)), (slice(None), slice(None, -1))),
        ((slice(None), slice(None, -1)), (slice(None), slice(1, None))),
        ((slice(1, None), slice(None)), (slice(None, -1), slice(None))),
        ((slice(None, -1), slice(None)), (slice(1, None), slice(None))),
    ):
        target = labels[inside]
        edge = (target > 0) & (labels[outside] != target)
        np.minimum.at(squares, target[edge], entry[outside][edge])
    return squares[1:]


# Islands

def _is_driver(island, diffusion, pins, labels):
    metal = kdb.Region(island)
    if not (metal & diffusion).is_empty():
        return True
    if pins is not None and not (metal & pins).is_empty():
        return True
    return any(island.inside(point) for point in labels)


def _pads(pieces, islands, contacts, diffusion, pins, labels):
    """Poly contacts of each piece as (island, region) pairs, and whether each island drives."""
    pads = [[] for _ in pieces]
    drivers = []
    for island in islands:
        under = contacts & kdb.Region(island)
        if under.is_empty():
            continue
        number = len(drivers)
        drivers.append(_is_driver(island, diffusion, pins, labels))
        for index, piece in enumerate(pieces):
            if not piece.bbox().overlaps(island.bbox()):
                continue
            region = under & kdb.Region(piece)
            if not region.is_empty():
                pads[index].append((number, region))
    return pads, drivers


def _nets(pads, drivers):
    """Indices of the pieces that jumper islands join into one net."""
    owner = list(range(len(pads)))

    def root(index):
        while owner[index] != index:
            index = owner[index]
        return index

    first = {}
    for index, piece_pads in enumerate(pads):
        for island, _ in piece_pads:
            if not drivers[island]:
                owner[root(index)] = root(first.setdefault(island, index))
    nets = {}
    for index in range(len(pads)):
        nets.setdefault(root(index), []).append(index)
    return list(nets.values())


# Nets

def _um_box(box, dbu):
    return (round(box.left * dbu, 4), round(box.bottom * dbu, 4),
            round(box.right * dbu, 4), round(box.top * dbu, 4))


class _Part:
    """One GatPoly piece of a net on its own raster."""

    def __init__(self, polygon, gates, pads, drivers, grid):
        self.box = polygon.bbox()
        self.gates = gates
        self.mask = _mask(kdb.Region(polygon), self.box, grid)
        self.labels = np.zeros(self.mask.shape, dtype=np.int64)
        for number, gate in enumerate(gates, start=1):
            self.labels[_mask(kdb.Region(gate), self.box, grid)] = number

        # Driven contacts and jumper pads, by island
        self.driven = np.zeros(self.mask.shape, dtype=bool)
        self.jumpers = {}
        for island, region in pads:
            pad = _mask(region, self.box, grid) & self.mask
            if drivers[island]:
                self.driven |= pad
            else:
                self.jumpers[island] = pad

        contact = self.driven.copy()
        for pad in self.jumpers.values():
            contact |= pad
        self.cost = _step_costs(self.mask, contact)
        self.distance = np.full(self.mask.shape, np.inf)

    def relax(self, values):
        start = np.where(self.driven, 0.0, np.inf)
        for island, pad in self.jumpers.items():
            start[pad] = np.minimum(start[pad], values[island])
        self.distance = _distance(self.mask, start, self.cost)

    def squares(self):
        return _gate_squares(self.distance, self.labels, self.cost, len(self.gates))


def _settle(parts):
    """Distances over the net, with each jumper island at the least distance of its pads."""
    values = {island: np.inf for part in parts for island in part.jumpers}
    pending = parts
    for _ in range(MAX_PASSES):
        for part in pending:
            part.relax(values)

        # Give every pad of a jumper island the least distance among them. The Metal1 between
        # them costs nothing here, since the extraction gives Metal1 its own resistors.
        changed = set()
        for part in parts:
            for island, pad in part.jumpers.items():
                reached = part.distance[pad].min()
                if reached < values[island] - TOLERANCE:
                    values[island] = reached
                    changed.add(island)
        if not changed:
            return
        pending = [part for part in parts if changed & part.jumpers.keys()]
    raise PolySquaresError(f"jumpers did not settle in {MAX_PASSES} passes")


def _net(pieces, pads, drivers, gates, grid, dbu):
    gate_lists = [list((gates & kdb.Region(piece)).each()) for piece in pieces]
    total = sum(len(gate_list) for gate_list in gate_lists)
    if not total:
        return None
    box = kdb.Box()
    for piece in pieces:
        box += piece.bbox()
    where = _um_box(box, dbu)
    driven = [region for piece_pads in pads for island, region in piece_pads if drivers[island]]
    if not driven:
        raise PolySquaresError(f"GatPoly net at {where} has {total} gates and no driven contact")

    parts = [_Part(piece, gate_list, piece_pads, drivers, grid)
             for piece, gate_list, piece_pads in zip(pieces, gate_lists, pads)]
    _settle(parts)

    worst = None
    for part in parts:
        squares = part.squares()
        if not np.all(np.isfinite(squares)):
            lost = part.gates[int(np.argmax(~np.isfinite(squares)))]
            raise PolySquaresError(
                f"gate at {_um_box(lost.bbox(), dbu)} is not reached from any driven contact")
        for gate, value in zip(part.gates, squares):
            if worst is None or value > worst.squares:
                worst = Gate(squares=float(value), box=_um_box(gate.bbox(), dbu))
    return Net(
        box=where,
        pieces=len(pieces),
        contacts=sum(region.count() for region in driven),
        jumpers=len({island for part in parts for island in part.jumpers}),
        gates=total,
        worst=worst,
    )


def count(path, cell=None):
    """Worst gate of every GatPoly net that has gates, in squares from its nearest driven contact.

    A Metal1 island drives when it holds a diffusion contact, overlaps a pin shape or holds a pin
    label, and its poly contacts are the driven contacts. Any other island with poly contacts is a
    jumper, and a net is the GatPoly pieces that jumpers join.
    """
    dbu, name, regions, labels = _read(path, cell)
    poly, activ, cont = regions[GATPOLY], regions[ACTIV], regions[CONT]
    if poly is None or activ is None:
        return []
    gates = (poly & activ).merged()
    if gates.is_empty():
        return []
    for layer, label in ((CONT, "Cont"), (METAL1, "Metal1")):
        if regions[layer] is None:
            raise PolySquaresError(f"{name} has gates but no {label} layer")

    grid = round(GRID_UM / dbu)
    if abs(grid * dbu - GRID_UM) > 1e-9:
        raise PolySquaresError(f"{name}: database unit {dbu} does not divide the grid")
    for region, label in ((poly, "GatPoly"), (activ, "Activ"), (cont, "Cont")):
        _check_shapes(region, grid, f"{name} {label}")

    contacts = (cont & regions[METAL1] & poly) - activ
    diffusion = (cont & activ) - poly
    pieces = list(poly.merged(True, 0).each())
    islands = list(regions[METAL1].merged(True, 0).each())
    pads, drivers = _pads(pieces, islands, contacts, diffusion, regions[METAL1_PIN], labels)

    nets = []
    for members in _nets(pads, drivers):
        net = _net([pieces[index] for index in members], [pads[index] for index in members],
                   drivers, gates, grid, dbu)
        if net is not None:
            nets.append(net)
    return nets


def check(path, bound=BOUND, cell=None):
    """Nets of the cell, raising when any gate is more than bound squares from a driven contact."""
    nets = count(path, cell)
    over = [net for net in nets if net.worst.squares > bound + TOLERANCE]
    if over:
        lines = [f"gate at {net.worst.box} is {net.worst.squares:.2f} squares "
                 "from its nearest driven contact" for net in over]
        raise PolySquaresError(f"{path}: more than {bound} squares of GatPoly\n" + "\n".join(lines))
    return nets
