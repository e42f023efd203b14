"""Characterisation of one cell at one corner from its extracted netlist."""

import math
import multiprocessing
import os
import resource
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from dataclasses import dataclass, replace
from pathlib import Path

from .. import spice
from . import model, recipes, search, trials
from .recipes import CONSTRAINT_SLEWS, ENERGY_PIN_SLEW, ENERGY_SLEWS, PIN_SLEW, SLEWS
from .trials import CharacteriseError

BUDGET = 300

# Each run steps at most a tenth of the fastest output edge it sees. The delay tables go down
# to 2% of the largest load, and every other run sits at the rated load.
ARC_STEP = 1e-12
RATED_STEP = 5e-12
EDGE_STEPS = 10

# run timing, seconds
START = 0.1e-9
SETTLE = 1e-9
QUIET_WINDOW = 0.2e-9
CLOCK_HIGH = 1e-9
TAIL = 1e-9
LEAKAGE_OPEN = 1e-9
# time that an input energy run holds its preset levels before the measured part
PRESET = 1e-9
LEAKAGE_STOP = 1e-6

# output within this share of VDD of its rail at the end of each half of a delay run
SETTLED = 0.01

# first constraint search: this many nominal delays either side of the clock edge
FIRST_SPAN = 1.5
# extra half-width of a search range around its neighbours' prediction
RANGE_MARGIN = 20e-12
# farthest a switching level is taken to sit from 50% of the swing
THRESHOLD_SPREAD = 0.25
# times a latch's search range may be widened, and its first range's quiet side in nominal delays
LATCH_WIDEN = 2
LATCH_FIRST_BELOW = 0.5
# first guesses of the decision law and push-out decay (search.Hints), as shares of the nominal delay
DECAY_SHARE = 0.15
TAU_SHARE = 0.25

TRIAL_FILE = "trial"


def full_ramp(slew):
    """A straight ramp covers 20-80% of the swing in 60% of its full time."""
    return slew / (spice.SLEW_HIGH - spice.SLEW_LOW)


def pwl(points):
    return "[ " + " ".join(f"{value:.9g}" for point in points for value in point) + " ]"


def held(level, vdd):
    return [(0, level * vdd), (1, level * vdd)]


def pulse(start, ramp, width, vdd):
    """A rising ramp at start and a falling one width later."""
    return [(0, 0), (start, 0), (start + ramp, vdd), (start + width, vdd), (start + width + ramp, 0)]


@dataclass(frozen=True)
class Setting:
    """Everything a job needs, picklable for the worker processes."""

    cell: str
    family: str
    drive: int
    corner: spice.Corner
    netlist: str
    header: str
    folder: str

    @property
    def recipe(self):
        return recipes.recipe(self.family)

    @property
    def vdd(self):
        return self.corner.vdd


def bench(setting, title, load):
    """Deck with the cell, a source on every input (set by alter before each run) and a load on the output."""
    recipe = setting.recipe
    ports = spice.subckt_ports(setting.netlist, setting.cell)
    nets = {"VDD": "vdd", "VSS": "0", recipe.output: recipe.output.lower()}
    lines = [
        f"{setting.cell} {title} at {setting.corner.name}",
        f".include {setting.header}",
        f".include {setting.netlist}",
        "Vdd vdd 0 {vdd}",
    ]
    for pin in recipe.inputs:
        nets[pin] = pin.lower()
        lines.append(f"V{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    missing = [port for port in ports if port not in nets]
    if missing:
        raise CharacteriseError(f"{setting.cell} port {', '.join(missing)} has no net in the bench")
    lines.append(f"Xdut {' '.join(nets[port] for port in ports)} {setting.cell}")
    lines.append(f"Cload {recipe.output.lower()} 0 {load:.6g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def alter_inputs(waves):
    return "\n".join(f"alter @v{pin.lower()}[pwl] = {pwl(points)}" for pin, points in waves.items())


def session(setting, table, load):
    folder = Path(setting.folder) / table
    deck = bench(setting, table, load)
    opened = spice.Session(deck, folder, name=table, budget=_budget())
    try:
        opened.send("set wr_singlescale\nset wr_vecnames")
    except spice.SpiceError:
        opened.close()
        raise
    return opened


# shared analysis count, set in each worker process

_shared = {}


def start_budget(counter, limit):
    """Share one analysis count, a multiprocessing Value, among the sessions of this process."""
    _shared["budget"] = spice.Budget(limit, counter)


def _budget():
    if "budget" not in _shared:
        raise CharacteriseError("no analysis budget is set for this process")
    return _shared["budget"]


# delay arc: delays, slews and energy per output transition

def _arc_point(run, setting, slew, load, arc=None, held_levels=None):
    """One point of a combinational arc: the related pin rises, then falls, the rest held."""
    vdd = setting.vdd
    arc = arc or setting.recipe.arc
    held_levels = arc.held if held_levels is None else held_levels
    positive = arc.timing_sense == "positive_unate"
    first, second = ("rise", "fall") if positive else ("fall", "rise")
    ramp = full_ramp(slew)
    half = ramp + setting.recipe.settle + ramp
    rise_start, fall_start, stop = START, START + half, START + 2 * half
    waves = {pin: held(level, vdd) for pin, level in held_levels.items()}
    waves[arc.related_pin] = pulse(rise_start, ramp, half, vdd)
    related, output = arc.related_pin.lower(), arc.pin.lower()
    middle, low, high = (vdd * share for share in (spice.DELAY_THRESHOLD, spice.SLEW_LOW, spice.SLEW_HIGH))
    commands = [
        alter_inputs(waves),
        f"alter cload = {load:.6g}",
        f"tran {ARC_STEP:.6g} {stop:.9g}",
        f"meas tran cell_{first} trig v({related}) val={middle:.6g} rise=1 targ v({output}) val={middle:.6g} {first}=1",
        _transition(output, first, low, high),
        f"meas tran cell_{second} trig v({related}) val={middle:.6g} fall=1 "
        f"targ v({output}) val={middle:.6g} {second}=1",
        _transition(output, second, low, high),
        f"meas tran v_middle find v({output}) at={fall_start:.9g}",
        f"meas tran v_end find v({output}) at={stop - QUIET_WINDOW / 2:.9g}",
    ]
    commands += _charge_measures(related, (rise_start, fall_start, stop))
    names = ["cell_rise", "rise_transition", "cell_fall", "fall_transition", "v_middle", "v_end",
             "q_rise", "q_fall", "i_high", "i_low", "pin_rise", "pin_fall"]
    result = run("\n".join(commands), expect=names)
    values = {name: result[name] for name in names}
    settled = (values["v_middle"], values["v_end"]) if positive else (values["v_end"], values["v_middle"])
    if settled[0] < (1 - SETTLED) * vdd or settled[1] > SETTLED * vdd:
        raise CharacteriseError(f"{arc.pin} has not settled within a half period at slew {slew:.3g} s "
                                f"and load {load:.3g} F: {settled[0]:.4g} V high, {settled[1]:.4g} V low")
    first_energy, second_energy = _energies(values, (rise_start, fall_start, stop), vdd)
    rise_energy, fall_energy = (first_energy, second_energy) if positive else (second_energy, first_energy)
    return values, rise_energy - load * vdd ** 2, fall_energy


def _transition(output, edge, low, high):
    start, end = (low, high) if edge == "rise" else (high, low)
    return (f"meas tran {edge}_transition trig v({output}) val={start:.6g} {edge}=1 "
            f"targ v({output}) val={end:.6g} {edge}=1")


def _clocked_point(run, setting, slew, load, arc):
    """One point of a latch's gate arc: the gate opens onto data that changed while it was closed.

    GATE starts high with D low, closes, D rises, GATE opens (Q rises), closes, D falls and
    GATE opens again (Q falls). GATE's edges take the table's slew and D's the fastest one.
    """
    recipe, vdd = setting.recipe, setting.vdd
    ramp, data_ramp = full_ramp(slew), full_ramp(SLEWS[0])
    gap = SETTLE / 2
    close_1 = START
    data_1 = close_1 + ramp + gap
    open_1 = data_1 + data_ramp + gap
    close_2 = open_1 + ramp + SETTLE
    data_2 = close_2 + ramp + gap
    open_2 = data_2 + data_ramp + gap
    stop = open_2 + ramp + SETTLE
    waves = {
        arc.related_pin: [(0, vdd), (close_1, vdd), (close_1 + ramp, 0), (open_1, 0), (open_1 + ramp, vdd),
                          (close_2, vdd), (close_2 + ramp, 0), (open_2, 0), (open_2 + ramp, vdd)],
        recipe.data: [(0, 0), (data_1, 0), (data_1 + data_ramp, vdd), (data_2, vdd), (data_2 + data_ramp, 0)],
    }
    gate, output = arc.related_pin.lower(), arc.pin.lower()
    middle, low, high = (vdd * share for share in (spice.DELAY_THRESHOLD, spice.SLEW_LOW, spice.SLEW_HIGH))
    window = QUIET_WINDOW
    commands = [
        alter_inputs(waves),
        f"alter cload = {load:.6g}",
        f"tran {ARC_STEP:.6g} {stop:.9g}",
        f"meas tran cell_rise trig v({gate}) val={middle:.6g} rise=1 targ v({output}) val={middle:.6g} rise=1",
        _transition(output, "rise", low, high),
        f"meas tran cell_fall trig v({gate}) val={middle:.6g} rise=2 targ v({output}) val={middle:.6g} fall=1",
        _transition(output, "fall", low, high),
        f"meas tran v_held find v({output}) at={open_1:.9g}",
        f"meas tran v_high find v({output}) at={close_2:.9g}",
        f"meas tran v_low find v({output}) at={stop - window / 2:.9g}",
        f"meas tran q_rise integ i(vdd) from={open_1:.9g} to={close_2:.9g}",
        f"meas tran q_fall integ i(vdd) from={open_2:.9g} to={stop:.9g}",
        f"meas tran i_high avg i(vdd) from={close_2 - window:.9g} to={close_2:.9g}",
        f"meas tran i_low avg i(vdd) from={stop - window:.9g} to={stop:.9g}",
        f"meas tran pin_rise integ i(v{gate}) from={open_1:.9g} to={close_2:.9g}",
        f"meas tran pin_fall integ i(v{gate}) from={close_2:.9g} to={data_2:.9g}",
    ]
    names = ["cell_rise", "rise_transition", "cell_fall", "fall_transition", "v_held", "v_high", "v_low",
             "q_rise", "q_fall", "i_high", "i_low", "pin_rise", "pin_fall"]
    result = run("\n".join(commands), expect=names)
    values = {name: result[name] for name in names}
    if values["v_held"] > SETTLED * vdd:
        raise CharacteriseError(f"{arc.pin} is at {values['v_held']:.4g} V after {recipe.data} rose with "
                                f"{arc.related_pin} low; the latch does not hold")
    if values["v_high"] < (1 - SETTLED) * vdd or values["v_low"] > SETTLED * vdd:
        raise CharacteriseError(f"{arc.pin} has not settled after {arc.related_pin} opened at slew {slew:.3g} s "
                                f"and load {load:.3g} F: {values['v_high']:.4g} V high, {values['v_low']:.4g} V low")
    rise = -vdd * (values["q_rise"] - values["i_high"] * (close_2 - open_1))
    fall = -vdd * (values["q_fall"] - values["i_low"] * (stop - open_2))
    return values, rise - load * vdd ** 2, fall


def _charge_measures(pin, times):
    start, middle, stop = times
    return [
        f"meas tran q_rise integ i(vdd) from={start:.9g} to={middle:.9g}",
        f"meas tran q_fall integ i(vdd) from={middle:.9g} to={stop:.9g}",
        f"meas tran i_high avg i(vdd) from={middle - QUIET_WINDOW:.9g} to={middle:.9g}",
        f"meas tran i_low avg i(vdd) from={stop - QUIET_WINDOW:.9g} to={stop:.9g}",
        f"meas tran pin_rise integ i(v{pin}) from={start:.9g} to={middle:.9g}",
        f"meas tran pin_fall integ i(v{pin}) from={middle:.9g} to={stop:.9g}",
    ]


def _energies(values, times, vdd):
    """Energy drawn from VDD in each half, less the leakage of the state it ends in.

    The supply source's current is negative while it delivers charge.
    """
    start, middle, stop = times
    rise = -vdd * (values["q_rise"] - values["i_high"] * (middle - start))
    fall = -vdd * (values["q_fall"] - values["i_low"] * (stop - middle))
    return rise, fall


def _pin_capacitance(values, pin, vdd):
    rise, fall = -values["pin_rise"] / vdd, values["pin_fall"] / vdd
    if not (rise > 0 and fall > 0):
        raise CharacteriseError(f"{pin} draws no charge on one of its edges: {rise:.4g} F rising, {fall:.4g} F falling")
    return rise, fall


def check_edges(values, load, rated):
    """Both output edges of a point span EDGE_STEPS steps of every run that sees them.

    The runs at the rated load see the same edges as this table's column there.
    """
    step = RATED_STEP if load == rated else ARC_STEP
    for edge in ("rise_transition", "fall_transition"):
        if not values[edge] >= EDGE_STEPS * step:
            raise CharacteriseError(f"{edge} of {values[edge] * 1e12:.4g} ps at {load * 1e15:.4g} fF is shorter "
                                    f"than {EDGE_STEPS} steps of {step * 1e12:g} ps")


def _slower(points):
    """Per output edge, the side state whose delay is larger: its delay, slew and energy."""
    values, rise_energy, fall_energy = points[0]
    values = dict(values)
    for other, other_rise, other_fall in points[1:]:
        if other["cell_rise"] > values["cell_rise"]:
            values["cell_rise"], values["rise_transition"], rise_energy = (
                other["cell_rise"], other["rise_transition"], other_rise)
        if other["cell_fall"] > values["cell_fall"]:
            values["cell_fall"], values["fall_transition"], fall_energy = (
                other["cell_fall"], other["fall_transition"], other_fall)
    return values, rise_energy, fall_energy


def arc_job(setting, arc=None):
    recipe, vdd = setting.recipe, setting.vdd
    arc = arc or recipe.arc
    loads = recipes.loads(setting.drive)
    rated = recipes.rated_load(setting.drive)
    names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    tables = {name: [] for name in (*names, "rise_power", "fall_power")}
    with session(setting, arc.key, loads[0]) as run:
        for index, slew in enumerate(SLEWS):
            rows = {name: [] for name in tables}
            for load in loads:
                if arc.timing_type == "rising_edge":
                    points = [_clocked_point(run.send, setting, slew, load, arc)]
                else:
                    points = [_arc_point(run.send, setting, slew, load, arc, levels)
                              for levels in (arc.held, *arc.sides)]
                for point in points:
                    check_edges(point[0], load, rated)
                if index == PIN_SLEW and load == rated:
                    capacitance = _pin_capacitance(points[0][0], arc.related_pin, vdd)
                values, rise_energy, fall_energy = _slower(points)
                for name in names:
                    rows[name].append(float(values[name]) * 1e9)
                rows["rise_power"].append(float(rise_energy) * 1e12)
                rows["fall_power"].append(float(fall_energy) * 1e12)
            for name in tables:
                tables[name].append(rows[name])
        analyses = run.transients
    index_1, index_2 = [slew * 1e9 for slew in SLEWS], [load * 1e12 for load in loads]
    found = model.Arc(
        pin=arc.pin,
        related_pin=arc.related_pin,
        timing_sense=arc.timing_sense,
        **{name: model.Table(index_1, values, index_2) for name, values in tables.items()},
        when=arc.when,
        timing_type=arc.timing_type,
    )
    return {"arc": found, "capacitance": {arc.related_pin: capacitance}, "analyses": analyses}


# input energy with the outputs held

def _preset(entry, vdd):
    """Waves of the preset levels up to the preset's end, and the time that the measured runs are shifted by."""
    if not entry.preset:
        return {}, 0.0
    ramp = full_ramp(SLEWS[0])
    waves = {pin: [(0, level * vdd), (PRESET, level * vdd)] for pin, level in entry.preset.items()}
    return waves, PRESET + ramp


def _shifted(points, offset):
    if not offset:
        return points
    return [(offset, points[0][1])] + [(time + offset, value) for time, value in points if time > 0]


def input_energy_job(setting, entry, table=None):
    recipe, vdd = setting.recipe, setting.vdd
    rises, falls = [], []
    preset, offset = _preset(entry, vdd)
    with session(setting, table or f"energy_{entry.pin.lower()}", recipes.rated_load(setting.drive)) as run:
        for index, slew in enumerate(ENERGY_SLEWS):
            ramp = full_ramp(slew)
            half = ramp + SETTLE + ramp
            times = tuple(time + offset for time in (START, START + half, START + 2 * half))
            waves = {pin: held(level, vdd) for pin, level in entry.held.items()}
            waves[entry.pin] = pulse(START, ramp, half, vdd)
            for pin, points in waves.items():
                if pin in preset:
                    waves[pin] = preset[pin] + _shifted(points, offset)
            output = recipe.output.lower()
            commands = [alter_inputs(waves), f"tran {RATED_STEP:.6g} {times[2]:.9g}",
                        f"meas tran out_peak max v({output}) from={offset:.9g} to={times[2]:.9g}",
                        f"meas tran out_dip min v({output}) from={offset:.9g} to={times[2]:.9g}",
                        *_charge_measures(entry.pin.lower(), times)]
            names = ["out_peak", "out_dip", "q_rise", "q_fall", "i_high", "i_low", "pin_rise", "pin_fall"]
            result = run.send("\n".join(commands), expect=names)
            values = {name: result[name] for name in names}
            if values["out_peak"] - values["out_dip"] > trials.QUIET * vdd:
                raise CharacteriseError(f"{recipe.output} moves by {values['out_peak'] - values['out_dip']:.4g} V "
                                        f"while {entry.pin} toggles with {entry.held} held")
            rise, fall = _energies(values, times, vdd)
            rises.append(float(rise) * 1e12)
            falls.append(float(fall) * 1e12)
            if index == ENERGY_PIN_SLEW:
                capacitance = _pin_capacitance(values, entry.pin, vdd)
        analyses = run.transients
    index_1 = [slew * 1e9 for slew in ENERGY_SLEWS]
    power = model.InputPower(entry.pin, model.Table(index_1, rises), model.Table(index_1, falls), entry.when)
    return {"input_power": power, "capacitance": {entry.pin: capacitance}, "analyses": analyses}


# leakage in every input state, the latch set by the data inputs while the clock is low

def when(levels):
    return "&".join(("" if level else "!") + pin for pin, level in levels)


def leakage_job(setting):
    if setting.recipe.leakage is not None:
        return state_leakage_job(setting)
    recipe, vdd = setting.recipe, setting.vdd
    found = []
    output = recipe.output.lower()
    with session(setting, "leakage", recipes.rated_load(setting.drive)) as run:
        for level in (0, 1):
            ramp = full_ramp(SLEWS[0])
            waves = {recipe.data: held(level, vdd),
                     recipe.clock: [(0, 0), (LEAKAGE_OPEN, 0), (LEAKAGE_OPEN + ramp, vdd)]}
            commands = [
                alter_inputs(waves),
                f"tran {LEAKAGE_OPEN:.6g} {LEAKAGE_STOP:.6g}",
                f"meas tran i_open avg i(vdd) from=0 to={LEAKAGE_OPEN:.9g}",
                f"meas tran i_closed avg i(vdd) from={LEAKAGE_STOP / 2:.9g} to={LEAKAGE_STOP:.9g}",
                f"meas tran v_closed find v({output}) at={LEAKAGE_STOP * 0.99:.9g}",
            ]
            values = run.send("\n".join(commands), expect=["i_open", "i_closed", "v_closed"])
            expected = vdd if level == recipe.enabling else 0
            if abs(values["v_closed"] - expected) > trials.QUIET * vdd:
                raise CharacteriseError(f"{recipe.output} is at {values['v_closed']:.4g} V with {recipe.clock} high "
                                        f"after {recipe.data} = {level}, not at {expected:.4g} V")
            for clock, current in ((0, values["i_open"]), (1, values["i_closed"])):
                power = -current * vdd * 1e12
                if not power > 0:
                    raise CharacteriseError(f"leakage with {recipe.clock} = {clock} and {recipe.data} = {level} "
                                            f"is {power:.4g} pW")
                found.append(model.Leakage(when([(recipe.clock, clock), (recipe.data, level)]), float(power)))
        analyses = run.transients
    return {"leakage": sorted(found, key=lambda entry: entry.when), "analyses": analyses}


def state_leakage_job(setting):
    """Leakage from the recipe's runs: the first state for LEAKAGE_OPEN from the operating point,
    each later one for LEAKAGE_STOP, averaged over the second half of that."""
    recipe, vdd = setting.recipe, setting.vdd
    output = recipe.output.lower()
    found = {}
    ramp = full_ramp(SLEWS[0])
    with session(setting, "leakage", recipes.rated_load(setting.drive)) as run:
        for entry in recipe.leakage:
            states = entry.states
            starts = [0.0] + [LEAKAGE_OPEN + index * LEAKAGE_STOP for index in range(len(states) - 1)]
            stop = starts[-1] + (LEAKAGE_STOP if len(states) > 1 else LEAKAGE_OPEN)
            waves = {}
            for pin in states[0].levels:
                points = [(0, states[0].levels[pin] * vdd)]
                for start, state in zip(starts[1:], states[1:]):
                    points += [(start, points[-1][1]), (start + ramp, state.levels[pin] * vdd)]
                waves[pin] = points
            commands = [alter_inputs(waves), f"tran {LEAKAGE_OPEN:.6g} {stop:.6g}"]
            names = []
            for index, start in enumerate(starts):
                end = starts[index + 1] if index + 1 < len(starts) else stop
                begin = start if index == 0 else (start + end) / 2
                commands += [f"meas tran i_{index} avg i(vdd) from={begin:.9g} to={end:.9g}",
                             f"meas tran v_{index} find v({output}) at={end - (end - begin) * 0.01:.9g}"]
                names += [f"i_{index}", f"v_{index}"]
            values = run.send("\n".join(commands), expect=names)
            for index, state in enumerate(states):
                voltage, current = values[f"v_{index}"], values[f"i_{index}"]
                if abs(voltage - state.output * vdd) > trials.QUIET * vdd:
                    raise CharacteriseError(f"{recipe.output} is at {voltage:.4g} V in state {state.when}, "
                                            f"not at {state.output * vdd:.4g} V")
                power = -current * vdd * 1e12
                if not power > 0:
                    raise CharacteriseError(f"leakage in state {state.when} is {power:.4g} pW")
                found.setdefault(state.when, model.Leakage(state.when, float(power)))
        analyses = run.transients
    return {"leakage": sorted(found.values(), key=lambda entry: entry.when), "analyses": analyses}


# setup and hold: both edges of each experiment over the constraint grid

def record(run, waves, stop, names):
    """One transient with waves on the inputs until stop, and the named nodes' waveforms."""
    commands = [alter_inputs(waves), f"tran {RATED_STEP:.6g} {stop:.9g}",
                "wrdata " + TRIAL_FILE + " " + " ".join(f"v({name})" for name in names)]
    path = Path(run.folder) / TRIAL_FILE
    path.unlink(missing_ok=True)
    run.send("\n".join(commands))
    return trials.Waveform.read(path, names)


class ExperimentRuns:
    """Trials of one experiment at the slews last set, judged by the trial rules."""

    reference_each_point = False
    spread = THRESHOLD_SPREAD
    widen = 0
    first_below = FIRST_SPAN
    glitchy = False

    def __init__(self, setting, experiment, run, nominals=None):
        self.setting = setting
        self.experiment = experiment
        self.run = run
        self.clock_ramp = self.data_ramp = self.data_slew = None
        self.nominal = None
        self.nominals = nominals

    def slews(self, data_slew, clock_slew):
        self.clock_ramp, self.data_ramp = full_ramp(clock_slew), full_ramp(data_slew)
        self.data_slew = data_slew

    @property
    def clock_high(self):
        return self.clock_ramp + CLOCK_HIGH

    def waves(self, u):
        recipe, vdd = self.setting.recipe, self.setting.vdd
        clock_ramp, data_ramp = self.clock_ramp, self.data_ramp
        lead = 0 if u is None else self.experiment.lead * u
        edge = START + max(clock_ramp / 2, lead + data_ramp / 2)
        waves = {recipe.clock: pulse(edge - clock_ramp / 2, clock_ramp, self.clock_high, vdd)}
        if u is None:
            waves[recipe.data] = held(recipe.enabling, vdd)
        else:
            data_edge = edge - lead
            before, after = (0, vdd) if self.experiment.edge == "rise" else (vdd, 0)
            waves[recipe.data] = [(0, before), (data_edge - data_ramp / 2, before), (data_edge + data_ramp / 2, after)]
        return waves, edge + self.clock_high + clock_ramp / 2 + TAIL

    def observe(self, u):
        recipe = self.setting.recipe
        wave = record(self.run, *self.waves(u), [recipe.clock.lower(), recipe.output.lower()])
        return trials.observe(wave, recipe.clock.lower(), recipe.output.lower(), self.setting.vdd)

    def reference(self):
        seen = self.observe(None)
        if seen.delay is None or seen.high is None:
            raise CharacteriseError(f"{self.setting.recipe.output} gives no whole pulse with ample margin")
        self.nominal = trials.Nominal(seen.delay, seen.high)
        return self.nominal

    def trial(self, u):
        seen = self.observe(u)
        push = None if seen.delay is None else seen.delay - self.nominal.delay
        share = None if push is None else push / self.nominal.delay
        cut = None if seen.high is None else abs(seen.high - self.nominal.high) / self.nominal.high
        return search.Trial(u, trials.quiet(seen, self.setting.vdd), trials.punctual(seen, self.nominal),
                            push, share, cut, seen.excursion / self.setting.vdd)

    def limit(self):
        """Least lead times u worth a trial: with less, the data ramp would start after the latch reopens."""
        return -(self.clock_high + self.data_ramp / 2)


class LatchRuns(ExperimentRuns):
    """Trials of a latch: GATE closes (falls) while D moves from its old level to the new one.

    Q's delay is taken from D's edge, since an early D passes while the latch is still open.
    The nominal delay, with D settled long before GATE starts to fall, depends on D's slew
    only, so it is taken once for each.
    """

    reference_each_point = True

    # A slow GATE weakens the write, and the feedback starts to fight it, well before 50%, so
    # the push-out edge can move by up to half a ramp; a range that misses it is widened.
    widen = LATCH_WIDEN
    first_below = LATCH_FIRST_BELOW

    # Q's excursion grows smoothly over a few ps below the decision point, since the output
    # stage amplifies the store's glitch, so the quiet edge is found by the glitch and not by
    # the push-out law from the first point on.
    glitchy = True

    def __init__(self, setting, experiment, run, nominals=None):
        super().__init__(setting, experiment, run, nominals)
        self.references = {}

    @property
    def margin(self):
        return self.data_ramp + self.clock_ramp / 2 + SETTLE

    def waves(self, u):
        vdd = self.setting.vdd
        recipe = self.setting.recipe
        clock_ramp, data_ramp = self.clock_ramp, self.data_ramp
        lead = self.experiment.lead * (self.margin if u is None else u)
        edge = START + max(clock_ramp / 2, lead + data_ramp / 2)
        data_edge = edge - lead
        before, after = (0, vdd) if self.experiment.edge == "rise" else (vdd, 0)
        waves = {
            recipe.clock: [(0, vdd), (edge - clock_ramp / 2, vdd), (edge + clock_ramp / 2, 0)],
            recipe.data: [(0, before), (data_edge - data_ramp / 2, before), (data_edge + data_ramp / 2, after)],
        }
        return waves, edge + self.clock_high + clock_ramp / 2 + TAIL

    def observe(self, u):
        recipe = self.setting.recipe
        names = [recipe.clock.lower(), recipe.data.lower(), recipe.output.lower()]
        wave = record(self.run, *self.waves(u), names)
        return trials.observe_latch(wave, *names, self.experiment.edge == "rise", self.setting.vdd)

    def reference(self):
        if self.nominals is not None:
            self.nominal = trials.Nominal(self.nominals[(self.experiment.edge, self.data_slew)])
            return self.nominal
        if self.data_ramp not in self.references:
            seen = self.observe(None)
            if seen.delay is None or not seen.held:
                raise CharacteriseError(f"{self.setting.recipe.output} does not follow "
                                        f"{self.setting.recipe.data} with ample margin")
            self.references[self.data_ramp] = trials.Nominal(seen.delay)
        self.nominal = self.references[self.data_ramp]
        return self.nominal

    def trial(self, u):
        seen = self.observe(u)
        push = None if seen.delay is None else seen.delay - self.nominal.delay
        share = None if push is None else push / self.nominal.delay
        return search.Trial(u, trials.quiet(seen, self.setting.vdd), trials.punctual_latch(seen, self.nominal),
                            push, share, None, seen.excursion / self.setting.vdd)


RUNS = {"clock_gate": ExperimentRuns, "latch": LatchRuns}


def _prediction(found, i, j, ramps, spread=THRESHOLD_SPREAD):
    """Centre and half-width of a search range from the neighbouring grid points' results.

    Along one axis an edge moves by the change of that input's full ramp times the distance
    of the latch's switching level from 50%, which we bound at spread, a share of the swing.
    """
    data_ramps, clock_ramps = ramps
    if i and j:
        left, below, corner = found[i - 1][j], found[i][j - 1], found[i - 1][j - 1]
        return left + below - corner, RANGE_MARGIN + (abs(left - corner) + abs(below - corner)) * spread
    if i:
        return found[i - 1][j], RANGE_MARGIN + (data_ramps[i] - data_ramps[i - 1]) * spread
    return found[i][j - 1], RANGE_MARGIN + (clock_ramps[j] - clock_ramps[j - 1]) * spread


def _limited(runs, experiment, low, high):
    if experiment.lead > 0:
        return max(low, runs.limit()), high
    return low, min(high, -runs.limit())


def _first_search(runs, experiment, nominal):
    """Edges at a grid point with no neighbour: a range of FIRST_SPAN nominal delays either side,
    less on the quiet side for a latch, whose hold is never much below minus its delay."""
    low, high = _limited(runs, experiment, -runs.first_below * nominal.delay, FIRST_SPAN * nominal.delay)
    tau = TAU_SHARE * nominal.delay
    hints = search.Hints(DECAY_SHARE * nominal.delay, tau, tau, glitchy=runs.glitchy)
    return search.search(runs.trial, low, high, hints)


def experiment_job(setting, experiment, nominals=None):
    size = len(CONSTRAINT_SLEWS)
    quiet = [[None] * size for _ in range(size)]
    punctual = [[None] * size for _ in range(size)]
    gaps = [[None] * size for _ in range(size)]
    ramps = ([full_ramp(slew) for slew in CONSTRAINT_SLEWS],) * 2
    most = 0
    with session(setting, experiment.key, recipes.rated_load(setting.drive)) as run:
        runs = RUNS[setting.recipe.kind](setting, experiment, run, nominals)
        for j, clock_slew in enumerate(CONSTRAINT_SLEWS):
            runs.slews(CONSTRAINT_SLEWS[0], clock_slew)
            nominal = runs.reference()
            for i, data_slew in enumerate(CONSTRAINT_SLEWS):
                runs.slews(data_slew, clock_slew)
                if i and runs.reference_each_point:
                    runs.reference()
                if i == 0 and j == 0:
                    edges = _first_search(runs, experiment, nominal)
                else:
                    quiet_centre, quiet_width = _prediction(quiet, i, j, ramps, runs.spread)
                    punctual_centre, punctual_width = _prediction(punctual, i, j, ramps, runs.spread)
                    low, high = _limited(runs, experiment, quiet_centre - quiet_width, punctual_centre + punctual_width)

                    # the first point of a column takes the gap between the edges from the column before
                    if i == 0:
                        hints = replace(hints, gap=gaps[0][j - 1])
                    edges = search.search(runs.trial, low, high, hints,
                                          {"quiet": quiet_centre, "punctual": punctual_centre},
                                          widen=runs.widen, floor=_limited(runs, experiment, -math.inf, math.inf)[0])
                quiet[i][j], punctual[i][j] = edges.quiet, edges.punctual
                gaps[i][j] = edges.punctual - edges.quiet
                hints = edges.hints
                most = max(most, edges.steps["quiet"], edges.steps["punctual"])
        analyses = run.transients

    index = [slew * 1e9 for slew in CONSTRAINT_SLEWS]
    found = []
    for (timing_type, side), values in ((experiment.punctual, punctual),
                                        (experiment.quiet, [[-u for u in row] for row in quiet])):
        found.append((timing_type, side, model.Table(index, [[float(u) * 1e9 for u in row] for row in values], index)))
    return {"constraints": found, "analyses": analyses, "note": f"at most {most} steps for an edge"}


# least high pulse on the latch's gate that writes it

PULSE_STEPS = 14
# the pulse width search closes to this share of the width, or to the constraint tolerance
PULSE_SHARE = 0.05
# least share of the bracket that a secant trial keeps from either end
SECANT_GUARD = 0.1


def pulse_wave(start, ramp, width, vdd):
    """A pulse whose 50% points lie width apart; narrower than one ramp it is a triangle below VDD."""
    if width >= ramp:
        return [(0, 0), (start, 0), (start + ramp, vdd), (start + width, vdd), (start + width + ramp, 0)]
    apex = (width + ramp) / 2
    return [(0, 0), (start, 0), (start + apex, vdd * apex / ramp), (start + 2 * apex, 0)]


class PulseRuns:
    """Trials of one GATE pulse onto a D that changed while the latch was closed."""

    def __init__(self, setting, run, slew, nominal=None):
        self.setting = setting
        self.run = run
        self.ramp = full_ramp(slew)
        self.longest = self.ramp + SETTLE
        self.known = nominal
        self.nominal = None

    def observe(self, width):
        recipe, vdd = self.setting.recipe, self.setting.vdd
        ramp, data_ramp = self.ramp, full_ramp(SLEWS[0])
        data_edge = START + ramp + SETTLE / 2
        opening = data_edge + data_ramp + SETTLE / 2
        stop = opening + self.longest + 2 * ramp + TAIL
        gate = pulse_wave(opening, ramp, width, vdd)
        waves = {
            recipe.clock: [(0, vdd), (START, vdd), (START + ramp, 0)] + [point for point in gate if point[0] > START + ramp],
            recipe.data: [(0, 0), (data_edge, 0), (data_edge + data_ramp, vdd)],
        }
        names = [recipe.clock.lower(), recipe.output.lower()]
        wave = record(self.run, waves, stop, names)
        middle = vdd * spice.DELAY_THRESHOLD
        output = wave.signals[names[1]]
        held = abs(float(output[-1]) - vdd) <= trials.QUIET * vdd
        opened = trials.crossing(wave.time, wave.signals[names[0]], middle, opening, True)
        passed = trials.crossing(wave.time, output, middle, opening, True)
        if opened is None or passed is None:
            return trials.LatchObservation(0.0, None, held)
        return trials.LatchObservation(0.0, passed - opened, held)

    def passes(self, width):
        return trials.punctual_latch(self.observe(width), self.nominal)

    def search(self):
        """Closes on the least width whose write is on time, from a triangle that peaks at a
        quarter of VDD up to the longest pulse.

        Where the failing end still wrote, only late, the next trial is the false-position point
        of the two ends' excess delay over the limit, with the Illinois halving of an end that
        stays, kept a tenth of the bracket inside it; else the middle.
        """
        if self.known is None:
            seen = self.observe(self.longest)
            if seen.delay is None or not seen.held:
                raise CharacteriseError(f"a {self.longest * 1e9:.3g} ns pulse does not write the latch")
            self.known = seen.delay
        self.nominal = trials.Nominal(self.known)
        limit = trials.LATE * self.nominal.delay
        low, high = [-self.ramp / 2, None], [self.longest, self.nominal.delay - limit]
        if self.passes(low[0]):
            raise CharacteriseError("a pulse that peaks at a quarter of VDD writes the latch")
        steps, moved = 0, None
        while high[0] - low[0] > max(search.TOLERANCE, PULSE_SHARE * high[0]):
            if steps == PULSE_STEPS:
                raise CharacteriseError(f"the pulse width search is {(high[0] - low[0]) * 1e12:.3g} ps open "
                                        f"after {PULSE_STEPS} steps")
            span = high[0] - low[0]
            if low[1] is not None:
                width = low[0] + low[1] / (low[1] - high[1]) * span
                width = min(max(width, low[0] + SECANT_GUARD * span), high[0] - SECANT_GUARD * span)
            else:
                width = low[0] + span / 2
            seen = self.observe(width)
            if trials.punctual_latch(seen, self.nominal):
                high = [width, seen.delay - limit]
                if moved == "high" and low[1] is not None:
                    low[1] /= 2
                moved = "high"
            else:
                low = [width, seen.delay - limit if seen.held and seen.delay is not None else None]
                if moved == "low":
                    high[1] /= 2
                moved = "low"
            steps += 1
        return high[0]


def pulse_width_job(setting, nominals=None):
    """nominals, where given, holds the gate arc's delay at each slew, which the longest pulse
    repeats, so that run is not made again."""
    pin = setting.recipe.pulse_width
    widths = []
    with session(setting, f"pulse_{pin.lower()}", recipes.rated_load(setting.drive)) as run:
        for slew in CONSTRAINT_SLEWS:
            nominal = None if nominals is None else nominals[("gate", slew)]
            widths.append(float(PulseRuns(setting, run, slew, nominal).search()) * 1e9)
        analyses = run.transients
    table = model.Table([slew * 1e9 for slew in CONSTRAINT_SLEWS], widths)
    return {"pulse_width": model.PulseWidth(pin, table), "analyses": analyses}


# single points, for checks against other tables

def delay_point(setting, slew, load, table):
    """Delays and slews in seconds of the delay arc at one input slew and load."""
    with session(setting, table, load) as run:
        values, _, _ = _arc_point(run.send, setting, slew, load)
        return {name: float(values[name]) for name in ("cell_rise", "rise_transition", "cell_fall",
                                                       "fall_transition")}, run.transients


def constraint_point(setting, experiment, data_slew, clock_slew, table, nominals=None):
    """Both edges of an experiment at one pair of slews, searched as a grid point with no neighbour.

    nominals, where given, are latch_nominals from the arcs' tables, as experiment_job takes them.
    """
    with session(setting, table, recipes.rated_load(setting.drive)) as run:
        runs = RUNS[setting.recipe.kind](setting, experiment, run, nominals)
        runs.slews(CONSTRAINT_SLEWS[0], clock_slew)
        nominal = runs.reference()
        runs.slews(data_slew, clock_slew)
        if runs.reference_each_point:
            nominal = runs.reference()
        return _first_search(runs, experiment, nominal), nominal, run.transients


def pulse_point(setting, slew, nominal=None):
    """Least GATE pulse in seconds at one slew, searched as pulse_width_job does, and the analyses it took."""
    pin = setting.recipe.pulse_width
    with session(setting, f"pulse_{pin.lower()}", recipes.rated_load(setting.drive)) as run:
        return float(PulseRuns(setting, run, slew, nominal).search()), run.transients


# the whole cell

def _jobs(setting):
    recipe = setting.recipe
    listed = [(arc.key, arc_job, (setting, arc)) for arc in recipe.arcs]
    listed.append(("leakage", leakage_job, (setting,)))
    for index, entry in enumerate(recipe.input_energy):
        table = f"energy_{entry.pin.lower()}"
        if any(other.pin == entry.pin for other in recipe.input_energy[:index]):
            table += f"_{index}"
        listed.append((table, input_energy_job, (setting, entry, table)))
    listed += [(experiment.key, experiment_job, (setting, experiment)) for experiment in recipe.experiments]
    if recipe.pulse_width:
        listed.append(("pulse", pulse_width_job, (setting,)))
    return listed


def capacitance_jobs(setting):
    """For each input pin, the job whose run gives its Liberty capacitance, as (name, job, args).

    It is the first job in order that measures the pin. A delay arc's run measures its related
    pin while the output switches, and an input energy run measures its own pin while the
    output is held.
    """
    found = {}
    for name, job, args in _jobs(setting):
        if job is arc_job:
            found.setdefault(args[1].related_pin, (name, job, args))
        elif job is input_energy_job:
            found.setdefault(args[1].pin, (name, job, args))
    return found


def _done(name, result):
    note = f", {result['note']}" if "note" in result else ""
    return f"{name}: {result['analyses']} analyses{note}"


def _run_all(listed, jobs, limit, progress, counter=None):
    counter = counter or multiprocessing.Value("i", 0)
    results = {}
    if jobs == 1:
        start_budget(counter, limit)
        for name, job, args in listed:
            results[name] = job(*args)
            progress(_done(name, results[name]))
        return results, counter.value

    with ProcessPoolExecutor(max_workers=jobs, initializer=start_budget, initargs=(counter, limit)) as pool:
        futures = {pool.submit(job, *args): name for name, job, args in listed}
        pending = set(futures)
        while pending:
            done, pending = wait(pending, return_when=FIRST_EXCEPTION)
            for future in done:
                if future.exception() is not None:
                    for other in pending:
                        other.cancel()
                    raise future.exception()
                name = futures[future]
                results[name] = future.result()
                progress(_done(name, results[name]))
    return results, counter.value


def _assemble(setting, area, results, analyses):
    recipe = setting.recipe
    listed = [name for name, _, _ in _jobs(setting)]

    # a pin measured by several runs takes the first in job order, whichever finished first
    measured = capacitance_jobs(setting)
    pins = []
    for pin in recipe.inputs:
        if pin not in measured:
            raise CharacteriseError(f"no run measured the capacitance of {pin}")
        rise, fall = results[measured[pin][0]]["capacitance"][pin]
        pins.append(model.Pin(pin, "input", rise_capacitance=float(rise) * 1e12, fall_capacitance=float(fall) * 1e12))
    max_load = setting.drive * recipes.MAX_LOAD_PER_DRIVE
    pins.append(model.Pin(recipe.output, "output", max_capacitance=max_load * 1e12))

    constraints = {}
    for experiment in recipe.experiments:
        for timing_type, side, table in results[experiment.key]["constraints"]:
            constraints.setdefault(timing_type, {})[side] = table
    constraint_list = []
    for timing_type, sides in sorted(constraints.items()):
        if set(sides) != {"rise_constraint", "fall_constraint"}:
            raise CharacteriseError(f"{timing_type} has only {', '.join(sides)}")
        constraint_list.append(model.Constraint(recipe.data, recipe.clock, timing_type,
                                                sides["rise_constraint"], sides["fall_constraint"]))

    corner = model.Corner(setting.corner.name, setting.corner.process, setting.corner.vdd, setting.corner.temp)
    return model.Characterised(
        cell=setting.cell,
        family=setting.family,
        corner=corner,
        area=area,
        pins=pins,
        arcs=[results[arc.key]["arc"] for arc in recipe.arcs],
        constraints=constraint_list,
        input_power=[results[name]["input_power"] for name in listed if name.startswith("energy_")],
        leakage=results["leakage"]["leakage"],
        pulse_widths=[results["pulse"]["pulse_width"]] if recipe.pulse_width else [],
        analyses=analyses,
    )


def latch_nominals(setting, results):
    """D to Q delays for each D edge and GATE to Q rise at the constraint slews and the rated load,
    in seconds, keyed (edge, slew), from the arcs' tables."""
    rated = recipes.LOAD_SHARES.index(recipes.RATED_SHARE)
    tables = {"rise": results["arc_d"]["arc"].cell_rise, "fall": results["arc_d"]["arc"].cell_fall,
              "gate": results["arc_gate"]["arc"].cell_rise}
    found = {}
    for edge, table in tables.items():
        for slew in CONSTRAINT_SLEWS:
            found[(edge, slew)] = table.values[SLEWS.index(slew)][rated] * 1e-9
    return found


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def characterise(cell, family, drive, corner_name, netlist, folder, jobs=None, budget=BUDGET, area=None,
                 progress=None):
    """Fill a Characterised for cell at a corner from its extracted netlist; every failed run raises."""
    corner = spice.corner(corner_name)
    recipe = recipes.recipe(family)
    netlist = Path(netlist).resolve()
    spice.subckt_ports(netlist, cell)
    if area is None:
        raise CharacteriseError(f"no area given for {cell}")
    jobs = jobs or os.cpu_count() or 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.model_header(corner))
    setting = Setting(cell, recipe.family, drive, corner, str(netlist), str(header), str(folder))
    progress = progress or (lambda text: None)
    listed = _jobs(setting)
    if recipe.kind != "latch":
        results, analyses = _run_all(listed, jobs, budget, progress)
        return _assemble(setting, area, results, analyses)

    # the latch's searches take their nominal delays from the arcs, which run first
    later = {experiment.key for experiment in recipe.experiments} | {"pulse"}
    counter = multiprocessing.Value("i", 0)
    results, _ = _run_all([job for job in listed if job[0] not in later], jobs, budget, progress, counter)
    nominals = latch_nominals(setting, results)
    second = [(name, job, (*args, nominals)) for name, job, args in listed if name in later]
    found, analyses = _run_all(second, jobs, budget, progress, counter)
    results.update(found)
    return _assemble(setting, area, results, analyses)
