"""Fmax bench: the highest clock frequency that a cell passes with full swing and balanced duty."""

import math
from pathlib import Path

from .. import spice
from . import edges, glitch, release_family

LOWEST = 10e6
WALK_START = 100e6
HIGHEST = 10e9
POINTS_PER_DECADE = 8
FINE_STEP = 0.04
# the coarse walk's points up to HIGHEST, and the fine walk's from half its first failure up to it
COARSE_POINTS = round(POINTS_PER_DECADE * math.log10(HIGHEST / WALK_START)) + 1
FINE_POINTS = math.ceil(math.log(2) / math.log(1 + FINE_STEP)) + 1
TRIALS = 1 + COARSE_POINTS + FINE_POINTS
DURATION_TOLERANCE = 0.02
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


# latches share the edge bench's description
Latch = edges.Latch
LATCHES = edges.LATCHES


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

def search(trial, limit=TRIALS):
    """Highest frequency of a fine walk below the first failure of a coarse one.

    A cell may fail in a band and pass again above it, so nothing is inferred from a pass: fmax
    is the last pass of the fine walk, and every frequency tried below it passed.
    """
    tried = []

    def run(frequency):
        if len(tried) >= limit:
            raise spice.SpiceError(f"the search needs more than {limit} trials")
        tried.append(frequency)
        return trial(frequency)

    if not run(LOWEST):
        raise spice.SpiceError(f"the trial fails at {LOWEST / 1e6:g} MHz, the lowest frequency searched")

    # coarse walk
    failed = None
    for index in range(COARSE_POINTS):
        frequency = WALK_START * 10 ** (index / POINTS_PER_DECADE)
        if not run(frequency):
            failed = frequency
            break
    if failed is None:
        raise spice.SpiceError(f"the trial passes at every point up to {HIGHEST / 1e6:g} MHz, "
                               "the highest frequency searched")

    # fine walk from half the first failure
    passed = None
    for index in range(FINE_POINTS):
        frequency = failed / 2 * (1 + FINE_STEP) ** index
        if not run(frequency):
            break
        passed = frequency
    else:
        raise spice.SpiceError(f"the fine walk passes up to {frequency / 1e6:g} MHz, above the coarse walk's "
                               f"failure at {failed / 1e6:g} MHz")
    if passed is None:
        raise spice.SpiceError(f"the fine walk fails at its first point, {failed / 2e6:g} MHz, half the coarse "
                               f"walk's first failure")
    return passed


# cycle judge

def judge(time, output, vdd, start, cycles=CYCLES, period=None):
    """True if each of the first cycles output cycles after start crosses both swing levels with its duty in range,
    and, where period is given, lasts that period within DURATION_TOLERANCE.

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
        if period is not None and abs(next_rise - rise - period) > DURATION_TOLERANCE * period:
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


def closed_time(period):
    """The gate's fully closed time in each period, between its ramps."""
    return period / 2 - ramp(period)


def data_ramp(period):
    # D's ramp shrinks to fit the gate's fully closed time, with one time step as its floor. With the
    # clock's ramp, D would still be moving above 1.5 GHz as the gate opened, and Q would follow D's
    # late edge instead of the gate.
    return max(min(edges.RAMP, closed_time(period)), period / STEPS_PER_PERIOD)


def data_fits(period):
    """True if D's edge ends before the gate's opening ramp begins."""
    return data_ramp(period) <= closed_time(period) * (1 + 1e-9)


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
    expected = output_period(family, period)
    return all(judge(time, output, vdd, start, period=expected) for output in outputs)


def trial(cell, ports, vdd, header, netlist, folder, corner_name, frequency, budget=None, device=None):
    """One run at frequency in its own folder; True if every output passes.

    A latch fails without a run where D's edge cannot end before the gate opens, since Q would
    then be timed by D and not by the gate.
    """
    family, _ = family_of(cell)
    if isinstance(family, Latch) and not data_fits(1 / frequency):
        return False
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
