"""Fmax bench: the highest clock frequency that a cell passes with full swing and balanced duty."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from .. import spice
from . import edges, glitch, release_family

LOWEST = 10e6
HIGHEST = 10e9
STEPS = 14
TRIALS = STEPS + 2
SETTLE_CYCLES = 4
CYCLES = 8
LOW = 0.1
HIGH = 0.9
DUTY_MIN = 0.45
DUTY_MAX = 0.55
STEPS_PER_PERIOD = 100
WAVEFORM = "fmax.txt"

# The run goes on two output periods past the judged cycles, so that an output lagging its clock by up
# to two periods still shows all of them.
TAIL_CYCLES = 2


@dataclass(frozen=True)
class Latch:
    gate: str
    data: str
    output: str
    opens_low: bool = False
    held: dict = field(default_factory=dict)


LATCHES = {
    "dlh": Latch("GATE", "D", "Q"),
    "dll": Latch("GATE_N", "D", "Q", opens_low=True),
    "dlhr": Latch("GATE", "D", "Q", held={"RESET_B": 1}),
}


def family_of(cell):
    return release_family(cell, {**edges.FAMILIES, **LATCHES}, "fmax")


def output_period(family, period):
    """A latch's Q follows D, which toggles once per gate cycle, so Q runs at half the gate frequency."""
    return 2 * period if isinstance(family, Latch) else period


def output_nodes(family):
    if isinstance(family, Latch):
        return ["out_q"]
    return [f"out_{path.key}" for path in family.paths]


# search

def search(trial, lowest=LOWEST, highest=HIGHEST, steps=STEPS):
    """Bisects on a log scale for the highest passing frequency."""
    if not trial(lowest):
        raise spice.SpiceError(f"the trial fails at {lowest / 1e6:g} MHz, the lowest frequency searched")
    if trial(highest):
        raise spice.SpiceError(f"the trial passes at {highest / 1e6:g} MHz, the highest frequency searched")
    low, high = lowest, highest
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if trial(middle):
            low = middle
        else:
            high = middle
    return low


# cycle judge

def judge(time, output, vdd, start, cycles=CYCLES):
    """True if each of the first cycles output cycles after start crosses both swing levels with its duty in range.

    A cycle runs from one rising 50% crossing to the next.
    """
    time, (output,) = glitch.check_arrays(time, output)
    found = [(moment, rising) for moment, rising in glitch.crossings(time, output, vdd / 2) if moment > start]
    while found and not found[0][1]:
        found.pop(0)
    if len(found) < 2 * cycles + 1:
        return False

    for index in range(cycles):
        (rise, _), (fall, _), (next_rise, _) = found[2 * index:2 * index + 3]
        during = glitch.span(time, output, rise, next_rise)
        if during.max() <= HIGH * vdd or during.min() >= LOW * vdd:
            return False
        if not DUTY_MIN <= (fall - rise) / (next_rise - rise) <= DUTY_MAX:
            return False
    return True


# deck

def ramp(period):
    # above 3 GHz the 100 ps ramp no longer fits in half a period, so the clock becomes a triangle
    return min(edges.RAMP, period / 2)


def square_source(name, node, delay, edge, cycle, falling=False):
    """Square wave of the given cycle with ramps of edge, its first ramp starting at delay."""
    high = cycle / 2 - edge
    first, second = ("{vdd}", "0") if falling else ("0", "{vdd}")
    return (f"{name} {node} 0 pulse({first} {second} {delay:.10g} {edge:.10g} {edge:.10g} {high:.10g}"
            f" {cycle:.10g})")


def clock_source(name, node, period, falling=False):
    return square_source(name, node, period / 2, ramp(period), period, falling)


def data_ramp(period):
    # D's ramp shrinks to fit the gate's fully closed time, which is gone at 3 GHz, so one time step is
    # the floor. With the clock's ramp, D would still be moving above 1.5 GHz as the gate opened, and Q
    # would follow D's late edge instead of the gate.
    return max(min(edges.RAMP, period / 2 - ramp(period)), period / STEPS_PER_PERIOD)


def data_source(name, node, period):
    # each D edge crosses 50% a quarter period before the gate opens, midway through its closed time
    edge = data_ramp(period)
    middle = period / 4 + ramp(period) / 2
    return square_source(name, node, middle - edge / 2, edge, 2 * period)


def judged_start(family, period):
    """The opening gate edge, or clock edge, that begins the first judged output cycle."""
    return period / 2 + SETTLE_CYCLES * output_period(family, period)


def stop_time(family, period):
    return judged_start(family, period) + (CYCLES + TAIL_CYCLES) * output_period(family, period)


def _clock_paths(cell, ports, family, drive, period):
    lines = []
    for path in family.paths:
        nets = dict(edges.SUPPLIES)
        nets.update({pin: "vdd" if level else "0" for pin, level in path.held.items()})
        nets[path.pin] = f"in_{path.key}"
        nets[family.output] = f"out_{path.key}"
        lines.append(clock_source(f"Vin_{path.key}", f"in_{path.key}", period))
        lines.append(edges.instance(f"Xdut_{path.key}", ports, cell, nets))
        lines.append(f"Cload_{path.key} out_{path.key} 0 {drive * edges.LOAD_PER_DRIVE:.6g}")
    return lines


def _latch(cell, ports, family, drive, period):
    nets = dict(edges.SUPPLIES)
    nets.update({pin: "vdd" if level else "0" for pin, level in family.held.items()})
    nets.update({family.gate: "gate", family.data: "data", family.output: "out_q"})
    return [
        clock_source("Vgate", "gate", period, falling=family.opens_low),
        data_source("Vdata", "data", period),
        edges.instance("Xdut", ports, cell, nets),
        f"Cload out_q 0 {drive * edges.LOAD_PER_DRIVE:.6g}",
    ]


def deck(cell, ports, frequency, header, netlist, corner_name, device=None):
    """The bench for cell's family and drive, run on the subcircuit device (by default the cell itself)."""
    family, drive = family_of(cell)
    device = device or cell
    period = 1 / frequency
    step = period / STEPS_PER_PERIOD
    lines = [
        f"fmax of {device} at {corner_name}, {frequency / 1e6:.6g} MHz",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
    ]

    # a latch has one instance, a clock gate or mux one per clock path
    instances = _latch if isinstance(family, Latch) else _clock_paths
    lines += instances(device, ports, family, drive, period)

    outputs = " ".join(f"v({node})" for node in output_nodes(family))
    lines += [
        ".control",
        f"tran {step:.10g} {stop_time(family, period):.10g} 0 {step:.10g}",
        f"wrdata {WAVEFORM} {outputs}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def passes(family, time, outputs, vdd, period):
    """True if every output judges clean over its own period."""
    start = judged_start(family, period)
    return all(judge(time, output, vdd, start) for output in outputs)


def trial(cell, ports, vdd, header, netlist, folder, corner_name, frequency, budget=None, device=None):
    """One run at frequency in its own folder; True if every output passes."""
    family, _ = family_of(cell)
    folder = Path(folder)
    waveform = folder / WAVEFORM
    waveform.unlink(missing_ok=True)
    text = deck(cell, ports, frequency, Path(header).resolve(), Path(netlist).resolve(), corner_name, device)
    result = spice.run(text, folder, name="fmax", budget=budget)
    if result.transients != 1:
        raise spice.SpiceError(f"{result.log}: {result.transients} transient analyses, not 1")
    period = 1 / frequency
    time, *outputs = glitch.read_waveform(waveform, len(output_nodes(family)), stop_time(family, period))
    return passes(family, time, outputs, vdd, period)


def measure(cell, vdd, header, netlist, folder, corner_name, device=None):
    """fmax of cell, or of the subcircuit device in netlist run as cell's family and drive."""
    family_of(cell)
    ports = spice.subckt_ports(netlist, device or cell)
    budget = spice.Budget(TRIALS)

    def run(frequency):
        trial_folder = Path(folder) / f"trial_{budget.used + 1:02d}"
        return trial(cell, ports, vdd, header, netlist, trial_folder, corner_name, frequency, budget, device)

    return {"fmax_mhz": search(run) / 1e6, "trials": budget.used}
