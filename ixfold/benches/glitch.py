"""Glitch bench: a clock gate's output while GATE toggles in the CLK-high phases."""

import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spice
from . import edges, release_family

ENABLES = (0,) * 8 + (1,) * 8
TOGGLE_WINDOW = 3e-9
TOGGLES = 4
MAX_STEP = 20e-12
LOW = 0.1
HIGH = 0.9
WAVEFORM = "glitch.txt"


@dataclass(frozen=True)
class Family:
    clock: str
    enable: str
    output: str


FAMILIES = {"icg": Family("CLK", "GATE", "GCLK")}


def family_of(cell):
    return release_family(cell, FAMILIES, "glitch")


# waveform reading

def check_arrays(time, *signals):
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or len(time) < 2:
        raise spice.SpiceError("a waveform needs at least two time points")
    if any(signal.shape != time.shape for signal in signals):
        raise spice.SpiceError("a signal and its time differ in length")
    if not all(np.all(np.isfinite(array)) for array in (time, *signals)):
        raise spice.SpiceError("a waveform holds a value that is not a finite number")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise spice.SpiceError("a waveform's time falls or stands still")
    return time, signals


def read_waveform(path, signals, stop):
    """Time and one array per signal from a wrdata file, which writes a time column before each signal."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"waveform {path} is missing")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(path, ndmin=2)
    except (ValueError, UserWarning) as error:
        raise spice.SpiceError(f"waveform {path} cannot be read: {error}")
    if data.shape[1] != 2 * signals:
        raise spice.SpiceError(f"waveform {path} has {data.shape[1]} columns, not {2 * signals}")
    try:
        time, values = check_arrays(data[:, 0], *(data[:, column] for column in range(1, 2 * signals, 2)))
    except spice.SpiceError as error:
        raise spice.SpiceError(f"waveform {path}: {error}")
    if any(not np.array_equal(data[:, column], time) for column in range(2, 2 * signals, 2)):
        raise spice.SpiceError(f"waveform {path} has time columns that differ")

    # the deck gives the stop time to 10 digits
    if time[-1] < stop * (1 - 1e-9):
        raise spice.SpiceError(f"waveform {path} ends at {time[-1]:.4g} s, before the run's stop at {stop:.4g} s")
    return (time, *values)


def crossings(time, values, level):
    """Interpolated times where values pass level, each with True for a rise and False for a fall."""
    above = values > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0] + 1:
        before, now = values[index - 1], values[index]
        share = (level - before) / (now - before)
        found.append((time[index - 1] + share * (time[index] - time[index - 1]), bool(above[index])))
    return found


def high_windows(time, values, level):
    """(start, end) of every stretch above level that starts and ends inside the waveform."""
    windows = []
    start = None
    for moment, rising in crossings(time, values, level):
        if rising:
            start = moment
        elif start is not None:
            windows.append((start, moment))
            start = None
    return windows


def span(time, values, start, end):
    """Values from start to end, with both ends interpolated."""
    inside = (time > start) & (time < end)
    return np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))


# counting

def count(time, clock, output, vdd, enables):
    """Returns (pulses, passed) for the CLK-high windows in order, each with its latched enable."""
    time, (clock, output) = check_arrays(time, clock, output)
    windows = high_windows(time, clock, vdd / 2)
    if len(windows) != len(enables):
        raise spice.SpiceError(f"the clock has {len(windows)} high windows, not the {len(enables)} driven")
    low, high = LOW * vdd, HIGH * vdd
    allowed = LOW * vdd

    pulses = passed = 0
    for index, ((start, end), enabled) in enumerate(zip(windows, enables)):
        during = span(time, output, start, end)
        if not enabled:
            pulses += bool(np.abs(during).max() > allowed)
            continue

        risen = np.nonzero(during > high)[0]
        if risen.size and np.abs(during[risen[0]:] - vdd).max() > allowed:
            pulses += 1

        # the pulse ends after CLK falls, so it is followed up to the next window
        following = windows[index + 1][0] if index + 1 < len(windows) else time[-1]
        cycle = span(time, output, start, following)
        risen = np.nonzero(cycle > high)[0]
        if risen.size and cycle[risen[0]:].min() < low:
            passed += 1
    return pulses, passed


# deck

def rise_middle(cycle):
    return edges.edge_start(cycle) + edges.RAMP / 2


def gate_points(enables):
    """PWL (time, level) corners of GATE, each level 0 or 1."""
    points = [(0.0, enables[0])]

    def step(middle, level):
        points.append((middle - edges.RAMP / 2, points[-1][1]))
        points.append((middle + edges.RAMP / 2, level))

    slot = TOGGLE_WINDOW / TOGGLES
    for cycle, enabled in enumerate(enables):
        if cycle and enabled != enables[cycle - 1]:
            step(edges.edge_start(cycle) - edges.PERIOD / 4, enabled)
        window_start = rise_middle(cycle) + (edges.PERIOD / 2 - TOGGLE_WINDOW) / 2
        for toggle in range(TOGGLES):
            step(window_start + (toggle + 0.5) * slot, 1 - points[-1][1])
    return points


def stop_time(enables):
    return edges.edge_start(len(enables))


def deck(cell, ports, vdd, header, netlist, corner_name):
    family, drive = family_of(cell)
    nets = dict(edges.SUPPLIES)
    nets.update({family.clock: "clk", family.enable: "gate", family.output: "gclk"})
    corners = " ".join(f"{moment:.6g} {'{vdd}' if level else 0}" for moment, level in gate_points(ENABLES))
    stop = stop_time(ENABLES)
    lines = [
        f"glitch of {cell} at {corner_name}",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        edges.clock_source("Vclk", "clk"),
        f"Vgate gate 0 pwl({corners})",
        edges.instance("Xdut", ports, cell, nets),
        f"Cload gclk 0 {drive * edges.LOAD_PER_DRIVE:.6g}",
        ".control",
        f"tran {MAX_STEP:.6g} {stop:.10g} 0 {MAX_STEP:.6g}",
        f"wrdata {WAVEFORM} v(clk) v(gclk)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(cell, vdd, header, netlist, folder, corner_name):
    family_of(cell)
    ports = spice.subckt_ports(netlist, cell)
    folder = Path(folder)
    waveform = folder / WAVEFORM
    waveform.unlink(missing_ok=True)
    text = deck(cell, ports, vdd, Path(header).resolve(), Path(netlist).resolve(), corner_name)
    result = spice.run(text, folder, name="glitch")
    if result.transients != 1:
        raise spice.SpiceError(f"{result.log}: {result.transients} transient analyses, not 1")
    time, clock, output = read_waveform(waveform, 2, stop_time(ENABLES))
    pulses, passed = count(time, clock, output, vdd, ENABLES)
    return {"pulses": pulses, "passed": passed}
