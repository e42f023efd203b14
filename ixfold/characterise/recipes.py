"""Index grids and what each family's cells are measured for."""

from dataclasses import dataclass

from .trials import CharacteriseError

# input slews (20-80%) of the delay, energy and input power tables, in seconds
SLEWS = (0.019e-9, 0.06e-9, 0.2e-9, 0.5e-9, 1.26e-9)
# loads as shares of max_capacitance; 0.5 is the rated load of N x 20 fF
LOAD_SHARES = (0.02, 0.1, 0.25, 0.5, 1.0)
MAX_LOAD_PER_DRIVE = 40e-15
RATED_SHARE = 0.5
# data slew as index_1 and clock slew as index_2 of the constraint tables
CONSTRAINT_SLEWS = (0.019e-9, 0.2e-9, 1.26e-9)
# table point whose input charge gives the pin capacitance: the second slew at the rated load
PIN_SLEW = 1


@dataclass(frozen=True)
class DelayArc:
    """Output pin against an input that toggles, with the other inputs held at a level."""

    pin: str
    related_pin: str
    timing_sense: str
    held: dict


@dataclass(frozen=True)
class Experiment:
    """A data edge moved against the closing clock edge; it decides two constraints.

    The search variable u grows with the margin that gives a punctual pulse. The data
    edge comes at the clock edge minus `lead` times u. The punctual constraint is u at
    its edge and the quiet constraint is minus u at its edge.
    """

    key: str
    edge: str
    lead: int
    punctual: tuple
    quiet: tuple


@dataclass(frozen=True)
class InputEnergy:
    pin: str
    held: dict
    when: str


@dataclass(frozen=True)
class Recipe:
    family: str
    inputs: tuple
    output: str
    clock: str
    data: str
    arc: DelayArc
    experiments: tuple
    input_energy: tuple
    # level of the data input that makes the output pulse with the clock
    enabling: int = 1


ICG = Recipe(
    family="icg",
    inputs=("CLK", "GATE"),
    output="GCLK",
    clock="CLK",
    data="GATE",
    arc=DelayArc("GCLK", "CLK", "positive_unate", {"GATE": 1}),
    experiments=(
        Experiment("gate_rise", "rise", 1, ("setup_rising", "rise_constraint"), ("hold_rising", "rise_constraint")),
        Experiment("gate_fall", "fall", -1, ("hold_rising", "fall_constraint"), ("setup_rising", "fall_constraint")),
    ),
    input_energy=(InputEnergy("GATE", {"CLK": 0}, "!CLK"),),
)

RECIPES = {"icg": ICG}


def recipe(family):
    if family not in RECIPES:
        raise CharacteriseError(f"no characterisation recipe for family {family}; known: {', '.join(RECIPES)}")
    return RECIPES[family]


def loads(drive):
    return [share * drive * MAX_LOAD_PER_DRIVE for share in LOAD_SHARES]


def rated_load(drive):
    return RATED_SHARE * drive * MAX_LOAD_PER_DRIVE
