"""Cell objects: one circuit, its layout and every view written from them."""

from pathlib import Path

from . import lef as lef_writer
from .characterise.engine import characterise
from .characterise.liberty import write_liberty
from .circuits import ckmux2 as ckmux2_circuit, dlh as dlh_circuit, icg as icg_circuit, tap as tap_circuit
from .layout import ckmux2 as ckmux2_layout, dlh as dlh_layout, icg as icg_layout, tap as tap_layout
from .layout.stage import STYLES
from .library import study_name
from .schematic import write_cdl
from .verilog import write_verilog

FAMILIES = {
    "icg": (icg_circuit, icg_layout),
    "dlh": (dlh_circuit, dlh_layout),
    "ckmux2": (ckmux2_circuit, ckmux2_layout),
    "tap": (tap_circuit, tap_layout),
}
PLANNED = ("dll", "dlhr", "icgte")

# the latch shares its output stage's end source with the input stack, so it has drain-inner only
DRAWN_STYLES = {
    "icg": ("finger", "drain-inner"),
    "dlh": ("drain-inner",),
    "ckmux2": ("finger", "drain-inner"),
}


class CellError(ValueError):
    pass


def offered():
    """Each family with its drives and drawn styles, as (family, drives, styles); the tap has neither."""
    found = []
    for family, (circuit_module, _) in FAMILIES.items():
        if family == "tap":
            found.append((family, (), ()))
        else:
            found.append((family, tuple(circuit_module.DRIVES), DRAWN_STYLES[family]))
    return found


def default_drive(family):
    """8 where the family offers it, else its first drive; an unknown family is left to Cell."""
    if family not in FAMILIES:
        return 8
    drives = FAMILIES[family][0].DRIVES
    return 8 if 8 in drives else drives[0]


class Cell:
    def __init__(self, template, family, drive, style, name=None):
        if family not in FAMILIES:
            if family in PLANNED:
                raise CellError(f"family {family} is not built yet")
            raise CellError(f"unknown family {family}; known families: {', '.join(sorted(FAMILIES))}")
        circuit_module, layout_module = FAMILIES[family]
        if family != "tap":
            if style not in STYLES:
                raise CellError(f"unknown style {style}; known styles: {', '.join(STYLES)}")
            if not any(style in styles for styles in DRAWN_STYLES.values()):
                raise CellError(f"style {style} is not built yet")
            if style not in DRAWN_STYLES[family]:
                raise CellError(f"{family} draws {', '.join(DRAWN_STYLES[family])} only, not {style}")
        if drive not in circuit_module.DRIVES:
            drives = ", ".join(str(value) for value in circuit_module.DRIVES)
            raise CellError(f"{family} offers drives {drives}, not {drive}")
        if name is None and family != "tap":
            name = study_name(family, drive, style)
        self.template = template
        self.circuit = circuit_module.circuit(drive, style, name=name)
        self.canvas = layout_module.draw(self.circuit, template)

    @property
    def name(self):
        return self.circuit.name

    def pins(self):
        uses = {"VDD": "POWER", "VSS": "GROUND"}
        return [(port, self.circuit.directions[port], uses.get(port, "SIGNAL")) for port in self.circuit.ports]

    def write_gds(self, path):
        self.canvas.write_gds(path)
        return Path(path)

    def write_cdl(self, path):
        write_cdl(self.circuit, path)
        return Path(path)

    def write_lef(self, path):
        return lef_writer.write_lef(self.canvas.cell, path, pins=self.pins(), site=self.template.site.name)

    def write_verilog(self, path, liberty=None):
        """Delays and limits come from the typical Liberty file liberty, by default the committed one."""
        write_verilog(self.circuit, path, liberty)
        return Path(path)

    @property
    def area(self):
        boundary = [shape for shape in self.canvas.cell.polygons
                    if (shape.layer, shape.datatype) == lef_writer.BOUNDARY]
        if len(boundary) != 1:
            raise CellError(f"{self.name} has {len(boundary)} PR boundary shapes, expected one")
        (left, bottom), (right, top) = boundary[0].bounding_box()
        return round((right - left) * (top - bottom), 6)

    def characterise(self, corner, netlist, folder, jobs=1, progress=None):
        """Figures at corner from netlist, the one that signoff extract wrote for this cell."""
        circuit = self.circuit
        return characterise(circuit.name, circuit.family, circuit.drive, corner, netlist, folder, jobs,
                            area=self.area, progress=progress)

    def write_liberty(self, path, corner, netlist, folder, jobs=1):
        return write_liberty(self.characterise(corner, netlist, folder, jobs), path)

    def write_views(self, folder, verilog=True):
        """GDS, CDL and LEF under folder/gds, cdl and lef, and the Verilog from the committed Liberty."""
        folder = Path(folder)
        views = [("gds", "gds", self.write_gds), ("cdl", "cdl", self.write_cdl), ("lef", "lef", self.write_lef)]
        if verilog:
            views.append(("verilog", "v", self.write_verilog))
        written = []
        for kind, suffix, writer in views:
            (folder / kind).mkdir(parents=True, exist_ok=True)
            written.append(writer(folder / kind / f"{self.name}.{suffix}"))
        return written


def icg(template, drive=8, style="drain-inner", name=None):
    return Cell(template, "icg", drive, style, name=name)


def dlh(template, drive=4, style="drain-inner", name=None):
    return Cell(template, "dlh", drive, style, name=name)


def ckmux2(template, drive=8, style="drain-inner", name=None):
    return Cell(template, "ckmux2", drive, style, name=name)


def tap(template, name=None):
    return Cell(template, "tap", 1, "none", name=name)
