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


FAMILIES = {
    "icg": Family("GCLK", (ClockPath("clk", "CLK", {"GATE": 1}),)),
    "ckmux2": Family("X", (
        ClockPath("a0", "A0", {"S": 0, "A1": 0}, prefix="a0_"),
        ClockPath("a1", "A1", {"S": 1, "A0": 0}, prefix="a1_"),
    )),
}

SUPPLIES = {"VDD": "vdd", "VSS": "0"}


def family_of(cell):
    return release_family(cell, FAMILIES, "edge")


def skew(rise, fall):
    return abs(rise - fall)


def figures(delays):
    """Printed figures from (prefix, rise_ps, fall_ps) per path; skew_ps is the worst path's."""
    if not delays:
        raise spice.SpiceError("no clock path was measured")
    values = {}
    skews = []
    for prefix, rise, fall in delays:
        values[f"{prefix}rise_ps"] = rise
        values[f"{prefix}fall_ps"] = fall
        if prefix:
            values[f"{prefix}skew_ps"] = skew(rise, fall)
        skews.append(skew(rise, fall))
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


def delay_meas(name, source, target, vdd, edge, after):
    level = f"{vdd * spice.DELAY_THRESHOLD:.6g}"
    return (f"meas tran {name} trig v({source}) val={level} td={after:.6g} {edge}=1"
            f" targ v({target}) val={level} td={after:.6g} {edge}=1")


def instance(name, ports, cell, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise spice.SpiceError(f"{cell} port {', '.join(missing)} has no net in the bench")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def deck(cell, ports, vdd, header, netlist, corner_name):
    family, drive = family_of(cell)
    start, stop = window()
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
        lines.append(clock_source(f"Vin_{path.key}", f"in_{path.key}"))
        lines.append(instance(f"Xdut_{path.key}", ports, cell, nets))
        lines.append(f"Cload_{path.key} out_{path.key} 0 {drive * LOAD_PER_DRIVE:.6g}")

    # measured cycle
    lines += [".control", f"tran {MAX_STEP:.6g} {stop:.6g} 0 {MAX_STEP:.6g}"]
    fall_after = start + PERIOD / 2
    for path in family.paths:
        source, target = f"in_{path.key}", f"out_{path.key}"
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
    return figures(delays)
