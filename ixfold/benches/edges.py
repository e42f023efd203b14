"""Edge bench: rising and falling delay of each clock path, and their skew."""

from dataclasses import dataclass, field
from pathlib import Path

from .. import spice
from . import release_family

PERIOD = 10e-9
SLEW = 100e-12
LOAD_PER_DRIVE = 20e-15
SETTLE_CYCLES = 2
MAX_STEP = 5e-12

# A straight ramp covers 20-80% of the swing in 60% of its full time.
RAMP = SLEW / (spice.SLEW_HIGH - spice.SLEW_LOW)


@dataclass(frozen=True)
class ClockPath:
    key: str
    pin: str
    held: dict = field(default_factory=dict)
    prefix: str = ""


@dataclass(frozen=True)
class Family:
    output: str
    paths: tuple


@dataclass(frozen=True)
class Latch:
    gate: str
    data: str
    output: str
    opens_low: bool = False
    held: dict = field(default_factory=dict)

    @property
    def paths(self):
        """The gate path, which skew_ps bounds, then D to Q with the gate held open."""
        return (ClockPath("gate", self.gate, dict(self.held), prefix="gate_"),
                ClockPath("d", self.data, {**self.held, self.gate: 0 if self.opens_low else 1}, prefix="d_"))


FAMILIES = {
    "icg": Family("GCLK", (ClockPath("clk", "CLK", {"GATE": 1}),)),
    "ckmux2": Family("X", (
        ClockPath("a0", "A0", {"S": 0, "A1": 0}, prefix="a0_"),
        ClockPath("a1", "A1", {"S": 1, "A0": 0}, prefix="a1_"),
    )),
}

LATCHES = {
    "dlh": Latch("GATE", "D", "Q"),
    "dll": Latch("GATE_N", "D", "Q", opens_low=True),
    "dlhr": Latch("GATE", "D", "Q", held={"RESET_B": 1}),
}

SUPPLIES = {"VDD": "vdd", "VSS": "0"}


def family_of(cell):
    return release_family(cell, {**FAMILIES, **LATCHES}, "edge")


def skew(rise, fall):
    return abs(rise - fall)


def figures(delays, bound=None):
    """Printed figures from (prefix, rise_ps, fall_ps) per path.

    skew_ps is the worst skew of the paths whose prefix is in bound (default: every path).
    """
    if not delays:
        raise spice.SpiceError("no clock path was measured")
    values = {}
    skews = []
    for prefix, rise, fall in delays:
        values[f"{prefix}rise_ps"] = rise
        values[f"{prefix}fall_ps"] = fall
        if prefix:
            values[f"{prefix}skew_ps"] = skew(rise, fall)
        if bound is None or prefix in bound:
            skews.append(skew(rise, fall))
    if not skews:
        raise spice.SpiceError("no bound clock path was measured")
    values["skew_ps"] = max(skews)
    return values


def edge_start(cycle):
    """Start of the rising input ramp in cycle (0-based); each falls half a period later."""
    return PERIOD / 2 + cycle * PERIOD


def clock_source(name, node):
    high = PERIOD / 2 - RAMP
    return f"{name} {node} 0 pulse(0 {{vdd}} {edge_start(0):.6g} {RAMP:.6g} {RAMP:.6g} {high:.6g} {PERIOD:.6g})"


def window():
    """Quiet instants a quarter period before the measured rising edge and one period later."""
    start = edge_start(SETTLE_CYCLES) - PERIOD / 4
    return start, start + PERIOD


def data_source(name, node):
    """D for a latch's gate path: it changes a quarter period before every opening edge, high
    before the even ones, so Q rises at one opening edge and falls at the next."""
    high = PERIOD - RAMP
    start = edge_start(0) - PERIOD / 4
    return f"{name} {node} 0 pulse(0 {{vdd}} {start:.6g} {RAMP:.6g} {RAMP:.6g} {high:.6g} {2 * PERIOD:.6g})"


def inverted_source(name, node):
    """The clock source upside down, so that its falling edges come where the rising ones were."""
    high = PERIOD / 2 - RAMP
    return (f"{name} {node} 0 pulse({{vdd}} 0 {edge_start(0):.6g} {RAMP:.6g} {RAMP:.6g} {high:.6g} "
            f"{PERIOD:.6g})")


def delay_meas(name, source, target, vdd, edge, after):
    level = f"{vdd * spice.DELAY_THRESHOLD:.6g}"
    return (f"meas tran {name} trig v({source}) val={level} td={after:.6g} {edge}=1"
            f" targ v({target}) val={level} td={after:.6g} {edge}=1")


def opening_meas(name, source, target, vdd, opening, edge, after):
    level = f"{vdd * spice.DELAY_THRESHOLD:.6g}"
    return (f"meas tran {name} trig v({source}) val={level} td={after:.6g} {opening}=1"
            f" targ v({target}) val={level} td={after:.6g} {edge}=1")


def instance(name, ports, cell, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise spice.SpiceError(f"{cell} port {', '.join(missing)} has no net in the bench")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def deck(cell, ports, vdd, header, netlist, corner_name):
    family, drive = family_of(cell)
    latch = isinstance(family, Latch)
    start, stop = window()
    if latch:
        stop = edge_start(SETTLE_CYCLES + 1) + PERIOD / 2
    lines = [
        f"edges of {cell} at {corner_name}",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
    ]

    # one instance per clock path
    for path in family.paths:
        nets = dict(SUPPLIES)
        nets.update({pin: "vdd" if level else "0" for pin, level in path.held.items()})
        nets[path.pin] = f"in_{path.key}"
        nets[family.output] = f"out_{path.key}"
        if latch and path.key == "gate":
            nets[family.data] = "data_gate"
            lines.append(data_source("Vdata_gate", "data_gate"))
        if latch and path.key == "gate" and family.opens_low:
            lines.append(inverted_source(f"Vin_{path.key}", f"in_{path.key}"))
        else:
            lines.append(clock_source(f"Vin_{path.key}", f"in_{path.key}"))
        lines.append(instance(f"Xdut_{path.key}", ports, cell, nets))
        lines.append(f"Cload_{path.key} out_{path.key} 0 {drive * LOAD_PER_DRIVE:.6g}")

    # measured cycle; a latch's gate path is timed from two opening edges, Q rising at the first
    lines += [".control", f"tran {MAX_STEP:.6g} {stop:.6g} 0 {MAX_STEP:.6g}"]
    fall_after = start + PERIOD / 2
    for path in family.paths:
        source, target = f"in_{path.key}", f"out_{path.key}"
        if latch and path.key == "gate":
            opening = "fall" if family.opens_low else "rise"
            lines.append(opening_meas(f"rise_{path.key}", source, target, vdd, opening, "rise", start))
            lines.append(opening_meas(f"fall_{path.key}", source, target, vdd, opening, "fall", start + PERIOD))
            continue
        lines.append(delay_meas(f"rise_{path.key}", source, target, vdd, "rise", start))
        lines.append(delay_meas(f"fall_{path.key}", source, target, vdd, "fall", fall_after))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(cell, vdd, header, netlist, folder, corner_name):
    """Run the bench once; returns the printed figures."""
    family, _ = family_of(cell)
    ports = spice.subckt_ports(netlist, cell)
    text = deck(cell, ports, vdd, Path(header).resolve(), Path(netlist).resolve(), corner_name)
    expect = [f"{edge}_{path.key}" for path in family.paths for edge in ("rise", "fall")]
    result = spice.run(text, folder, expect=expect, name="edges")
    delays = [(path.prefix, result[f"rise_{path.key}"] * 1e12, result[f"fall_{path.key}"] * 1e12)
              for path in family.paths]
    return figures(delays, bound={"gate_"} if isinstance(family, Latch) else None)
