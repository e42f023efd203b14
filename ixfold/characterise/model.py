"""Characterised figures of one cell at one corner, as the Liberty writer reads them.

Units are Liberty's: ns, pF, pJ for internal energy per transition, pW for leakage.
"""

from dataclasses import dataclass, field


@dataclass
class Table:
    """Values over index_1 (input slew, ns) and, for two-dimensional tables, index_2."""

    index_1: list
    values: list
    index_2: list = None


@dataclass
class Arc:
    """Output delay arc: pin against related_pin, with its energy per output transition."""

    pin: str
    related_pin: str
    timing_sense: str
    cell_rise: Table
    rise_transition: Table
    cell_fall: Table
    fall_transition: Table
    rise_power: Table
    fall_power: Table
    when: str = ""
    timing_type: str = "combinational"


@dataclass
class Constraint:
    """Setup or hold of pin against related_pin; index_1 is pin's slew, index_2 related_pin's."""

    pin: str
    related_pin: str
    timing_type: str
    rise_constraint: Table
    fall_constraint: Table


@dataclass
class PulseWidth:
    """Least high pulse on pin that still writes the latch; index_1 is the pin's slew."""

    pin: str
    rise_constraint: Table


@dataclass
class InputPower:
    """Energy drawn when an input toggles with the outputs held (index_1 is the input slew)."""

    pin: str
    rise_power: Table
    fall_power: Table
    when: str = ""


@dataclass
class Leakage:
    when: str
    value: float


@dataclass
class Pin:
    name: str
    direction: str
    rise_capacitance: float = None
    fall_capacitance: float = None
    max_capacitance: float = None

    @property
    def capacitance(self):
        if self.rise_capacitance is None:
            return None
        return (self.rise_capacitance + self.fall_capacitance) / 2


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float


@dataclass
class Characterised:
    cell: str
    family: str
    corner: Corner
    area: float
    pins: list
    arcs: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    input_power: list = field(default_factory=list)
    leakage: list = field(default_factory=list)
    pulse_widths: list = field(default_factory=list)
    analyses: int = 0
