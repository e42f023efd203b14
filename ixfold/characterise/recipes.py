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
# input slews of the energy tables of an input toggling alone, and the one that gives its pin capacitance
ENERGY_SLEWS = CONSTRAINT_SLEWS
ENERGY_PIN_SLEW = 1


@dataclass(frozen=True)
class DelayArc:
    """Output pin against an input that toggles, with the other inputs held at a level.

    Each point is also run in the further side states, and the slower one is kept for each
    output edge. A rising_edge arc is a latch's: the gate opens onto a data input that changed
    while it was closed.
    """

    pin: str
    related_pin: str
    timing_sense: str
    held: dict
    sides: tuple = ()
    when: str = ""
    timing_type: str = "combinational"
    name: str = ""

    @property
    def key(self):
        return self.name or "arc_" + self.related_pin.lower()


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
    """An input toggling with the outputs held; preset levels come first, to set a latch."""

    pin: str
    held: dict
    when: str
    preset: dict = None


@dataclass(frozen=True)
class LeakageState:
    levels: dict
    when: str
    output: int


@dataclass(frozen=True)
class LeakageRun:
    """One run for leakage through a sequence of held states, each setting up the next."""

    states: tuple


@dataclass(frozen=True)
class Recipe:
    """kind is clock_gate, latch or logic; leakage None takes the clock gate's own runs."""

    family: str
    kind: str
    inputs: tuple
    output: str
    arcs: tuple
    input_energy: tuple
    clock: str = None
    data: str = None
    experiments: tuple = ()
    leakage: tuple = None
    pulse_width: str = None
    # level of the data input that makes the output pulse with the clock
    enabling: int = 1
    # time that a delay run leaves for the output to settle after each input ramp
    settle: float = 1e-9

    @property
    def arc(self):
        return self.arcs[0]


ICG = Recipe(
    family="icg",
    kind="clock_gate",
    inputs=("CLK", "GATE"),
    output="GCLK",
    clock="CLK",
    data="GATE",
    arcs=(DelayArc("GCLK", "CLK", "positive_unate", {"GATE": 1}),),
    experiments=(
        Experiment("gate_rise", "rise", 1, ("setup_rising", "rise_constraint"), ("hold_rising", "rise_constraint")),
        Experiment("gate_fall", "fall", -1, ("hold_rising", "fall_constraint"), ("setup_rising", "fall_constraint")),
    ),
    input_energy=(InputEnergy("GATE", {"CLK": 0}, "!CLK"),),
)

# The latch closes on GATE falling, and either D edge is written the same way.
DLH = Recipe(
    family="dlh",
    kind="latch",
    inputs=("D", "GATE"),
    output="Q",
    clock="GATE",
    data="D",
    arcs=(
        DelayArc("Q", "D", "positive_unate", {"GATE": 1}),
        DelayArc("Q", "GATE", "non_unate", {}, timing_type="rising_edge"),
    ),
    experiments=(
        Experiment("d_rise", "rise", 1, ("setup_falling", "rise_constraint"), ("hold_falling", "rise_constraint")),
        Experiment("d_fall", "fall", 1, ("setup_falling", "fall_constraint"), ("hold_falling", "fall_constraint")),
    ),
    # GATE's energy is in its arc; a GATE pulse that leaves Q alone is not run, to keep the budget
    input_energy=(InputEnergy("D", {"GATE": 0}, "!GATE", preset={"GATE": 1, "D": 0}),),
    leakage=(
        LeakageRun((LeakageState({"GATE": 1, "D": 0}, "!D&GATE&!Q", 0),
                    LeakageState({"GATE": 0, "D": 0}, "!D&!GATE&!Q", 0),
                    LeakageState({"GATE": 0, "D": 1}, "D&!GATE&!Q", 0),
                    LeakageState({"GATE": 1, "D": 1}, "D&GATE&Q", 1),
                    LeakageState({"GATE": 0, "D": 1}, "D&!GATE&Q", 1),
                    LeakageState({"GATE": 0, "D": 0}, "!D&!GATE&Q", 1))),
    ),
    pulse_width="GATE",
)

def _levels(*pins):
    return "&".join(("" if level else "!") + pin for pin, level in pins)


# The select arcs run with the data inputs apart, as the kit's sg13g2_mux2_2 gives them.
CKMUX2 = Recipe(
    family="ckmux2",
    kind="logic",
    inputs=("A0", "A1", "S"),
    output="X",
    # at slow and the largest load X is still 2% short of its rail 1 ns after the input ramp
    settle=2e-9,
    arcs=(
        DelayArc("X", "A0", "positive_unate", {"S": 0, "A1": 0}, sides=({"S": 0, "A1": 1},)),
        DelayArc("X", "A1", "positive_unate", {"S": 1, "A0": 0}, sides=({"S": 1, "A0": 1},)),
        DelayArc("X", "S", "negative_unate", {"A0": 1, "A1": 0}, when="A0&!A1", name="arc_s_a0"),
        DelayArc("X", "S", "positive_unate", {"A0": 0, "A1": 1}, when="!A0&A1", name="arc_s_a1"),
    ),
    input_energy=(
        InputEnergy("S", {"A0": 0, "A1": 0}, "!A0&!A1"),
        InputEnergy("S", {"A0": 1, "A1": 1}, "A0&A1"),
        InputEnergy("A0", {"S": 1, "A1": 0}, "S"),
        InputEnergy("A1", {"S": 0, "A0": 0}, "!S"),
    ),
    leakage=(
        LeakageRun(tuple(LeakageState({"S": select, "A0": a0, "A1": a1}, _levels(("A0", a0), ("A1", a1), ("S", select)),
                                      a1 if select else a0)
                         for select, a0, a1 in ((0, 0, 0), (0, 0, 1), (0, 1, 1), (0, 1, 0),
                                                (1, 1, 0), (1, 1, 1), (1, 0, 1), (1, 0, 0)))),
    ),
)


RECIPES = {"icg": ICG, "dlh": DLH, "ckmux2": CKMUX2}


def recipe(family):
    if family not in RECIPES:
        raise CharacteriseError(f"no characterisation recipe for family {family}; known: {', '.join(RECIPES)}")
    return RECIPES[family]


def loads(drive):
    return [share * drive * MAX_LOAD_PER_DRIVE for share in LOAD_SHARES]


def rated_load(drive):
    return RATED_SHARE * drive * MAX_LOAD_PER_DRIVE
