"""Flat gdstk canvas in um with the kit's layer numbers."""

import datetime

import gdstk

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "prBoundary": (189, 4),
}

GRID = 0.005
EPOCH = datetime.datetime(2000, 1, 1)


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Canvas:
    def __init__(self, name):
        self.name = name
        self.cell = gdstk.Cell(name)
        self.stage = None

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise ValueError(f"{self.name}: empty {layer} rectangle at ({x0}, {y0})")
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def label(self, text, x, y):
        number, texttype = LAYERS["Metal1.text"]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def pin(self, name, x0, y0, x1, y1):
        self.rect("Metal1.pin", x0, y0, x1, y1)
        self.label(name, (x0 + x1) / 2, (y0 + y1) / 2)

    def library(self):
        lib = gdstk.Library("ixfold", unit=1e-6, precision=1e-9)
        lib.add(self.cell)
        return lib

    def write_gds(self, path):
        # fixed timestamp keeps rebuilt GDS byte-equal
        self.library().write_gds(str(path), timestamp=EPOCH)


class Half:
    """One row of the double-height cell, drawn in the lower row's coordinates."""

    def __init__(self, canvas, height, upper):
        self.canvas = canvas
        self.height = height
        self.upper = upper

    def y(self, value):
        return self.height - value if self.upper else value

    def rect(self, layer, x0, y0, x1, y1):
        self.canvas.rect(layer, x0, self.y(y0), x1, self.y(y1))

    def label(self, text, x, y):
        self.canvas.label(text, x, self.y(y))

    def pin(self, name, x0, y0, x1, y1):
        self.canvas.pin(name, x0, self.y(y0), x1, self.y(y1))


# Metal2 and above, with their vias
UPPER_LAYERS = {10, 19, 29, 30, 49, 50, 66, 67, 125, 126, 133, 134}


def upper_metal(cell):
    """Shapes of a gdstk cell on Metal2 or any layer above it."""
    shapes = [polygon for polygon in cell.polygons if polygon.layer in UPPER_LAYERS]
    shapes += [label for label in cell.labels if label.layer in UPPER_LAYERS]
    return shapes
