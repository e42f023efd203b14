"""Fmax bench: the highest clock frequency that a cell passes with full swing and balanced duty."""

import math
from pathlib import Path

from .. import spice
from ..library import RELEASE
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

# The run goes on two periods past the judged cycles, so that an output lagging its clock by up to
# two periods still shows all of them.
TAIL_CYCLES = 2

LATCHES = ("dlh", "dll", "dlhr")


def family_of(cell):
    if cell in RELEASE and RELEASE[cell][0] in LATCHES:
        raise spice.SpiceError(f"{cell} is a latch, and the latch fmax bench (its gate pin at f and D at f/2,"
                               " with Q judged over its own period) is not built yet")
    return release_family(cell, edges.FAMILIES, "fmax")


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


def clock_source(name, node, period):
    edge = ramp(period)
    high = period / 2 - edge
    return f"{name} {node} 0 pulse(0 {{vdd}} {period / 2:.10g} {edge:.10g} {edge:.10g} {high:.10g} {period:.10g})"


def judged_start(period):
    return period / 2 + SETTLE_CYCLES * period


def stop_time(period):
    return judged_start(period) + (CYCLES + TAIL_CYCLES) * period


def deck(cell, ports, frequency, header, netlist, corner_name):
    family, drive = family_of(cell)
    period = 1 / frequency
    step = period / STEPS_PER_PERIOD
    lines = [
        f"fmax of {cell} at {corner_name}, {frequency / 1e6:.6g} MHz",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
    ]

    # one instance per clock path
    for path in family.paths:
        nets = dict(edges.SUPPLIES)
        nets.update({pin: "vdd" if level else "0" for pin, level in path.held.items()})
        nets[path.pin] = f"in_{path.key}"
        nets[family.output] = f"out_{path.key}"
        lines.append(clock_source(f"Vin_{path.key}", f"in_{path.key}", period))
        lines.append(edges.instance(f"Xdut_{path.key}", ports, cell, nets))
        lines.append(f"Cload_{path.key} out_{path.key} 0 {drive * edges.LOAD_PER_DRIVE:.6g}")

    outputs = " ".join(f"v(out_{path.key})" for path in family.paths)
    lines += [
        ".control",
        f"tran {step:.10g} {stop_time(period):.10g} 0 {step:.10g}",
        f"wrdata {WAVEFORM} {outputs}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def trial(cell, ports, vdd, header, netlist, folder, corner_name, frequency, budget=None):
    """One run at frequency in its own folder; True if every clock path passes."""
    family, _ = family_of(cell)
    folder = Path(folder)
    waveform = folder / WAVEFORM
    waveform.unlink(missing_ok=True)
    text = deck(cell, ports, frequency, Path(header).resolve(), Path(netlist).resolve(), corner_name)
    result = spice.run(text, folder, name="fmax", budget=budget)
    if result.transients != 1:
        raise spice.SpiceError(f"{result.log}: {result.transients} transient analyses, not 1")
    period = 1 / frequency
    time, *outputs = glitch.read_waveform(waveform, len(family.paths), stop_time(period))
    return all(judge(time, output, vdd, judged_start(period)) for output in outputs)


def measure(cell, vdd, header, netlist, folder, corner_name):
    family_of(cell)
    ports = spice.subckt_ports(netlist, cell)
    budget = spice.Budget(TRIALS)

    def run(frequency):
        trial_folder = Path(folder) / f"trial_{budget.used + 1:02d}"
        return trial(cell, ports, vdd, header, netlist, trial_folder, corner_name, frequency, budget)

    return {"fmax_mhz": search(run) / 1e6, "trials": budget.used}
