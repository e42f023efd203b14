"""Characterisation of one cell at one corner from its extracted netlist."""

import multiprocessing
import os
import resource
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from dataclasses import dataclass, replace
from pathlib import Path

from .. import spice
from . import model, recipes, search, trials
from .recipes import CONSTRAINT_SLEWS, PIN_SLEW, SLEWS
from .trials import CharacteriseError

BUDGET = 300

# run timing, seconds
MAX_STEP = 10e-12
START = 0.1e-9
SETTLE = 1e-9
QUIET_WINDOW = 0.2e-9
CLOCK_HIGH = 1e-9
TAIL = 1e-9
LEAKAGE_OPEN = 1e-9
LEAKAGE_STOP = 1e-6

# output within this share of VDD of its rail at the end of each half of a delay run
SETTLED = 0.01

# first constraint search: this many nominal delays either side of the clock edge
FIRST_SPAN = 1.5
# extra half-width of a search range around its neighbours' prediction
RANGE_MARGIN = 20e-12
# farthest a switching level is taken to sit from 50% of the swing
THRESHOLD_SPREAD = 0.25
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

def _arc_point(run, setting, slew, load):
    recipe, vdd = setting.recipe, setting.vdd
    arc = recipe.arc
    ramp = full_ramp(slew)
    half = ramp + SETTLE + ramp
    rise_start, fall_start, stop = START, START + half, START + 2 * half
    waves = {pin: held(level, vdd) for pin, level in arc.held.items()}
    waves[arc.related_pin] = pulse(rise_start, ramp, half, vdd)
    related, output = arc.related_pin.lower(), arc.pin.lower()
    middle, low, high = (vdd * share for share in (spice.DELAY_THRESHOLD, spice.SLEW_LOW, spice.SLEW_HIGH))
    commands = [
        alter_inputs(waves),
        f"alter cload = {load:.6g}",
        f"tran {MAX_STEP:.6g} {stop:.9g}",
        f"meas tran cell_rise trig v({related}) val={middle:.6g} rise=1 targ v({output}) val={middle:.6g} rise=1",
        f"meas tran rise_transition trig v({output}) val={low:.6g} rise=1 targ v({output}) val={high:.6g} rise=1",
        f"meas tran cell_fall trig v({related}) val={middle:.6g} fall=1 targ v({output}) val={middle:.6g} fall=1",
        f"meas tran fall_transition trig v({output}) val={high:.6g} fall=1 targ v({output}) val={low:.6g} fall=1",
        f"meas tran v_high find v({output}) at={fall_start:.9g}",
        f"meas tran v_low find v({output}) at={stop - QUIET_WINDOW / 2:.9g}",
    ]
    commands += _charge_measures(related, (rise_start, fall_start, stop))
    names = ["cell_rise", "rise_transition", "cell_fall", "fall_transition", "v_high", "v_low",
             "q_rise", "q_fall", "i_high", "i_low", "pin_rise", "pin_fall"]
    result = run("\n".join(commands), expect=names)
    values = {name: result[name] for name in names}
    if values["v_high"] < (1 - SETTLED) * vdd or values["v_low"] > SETTLED * vdd:
        raise CharacteriseError(f"{arc.pin} has not settled within a half period at slew {slew:.3g} s "
                                f"and load {load:.3g} F: {values['v_high']:.4g} V high, {values['v_low']:.4g} V low")
    rise_energy, fall_energy = _energies(values, (rise_start, fall_start, stop), vdd)
    return values, rise_energy - load * vdd ** 2, fall_energy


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


def arc_job(setting):
    recipe, vdd = setting.recipe, setting.vdd
    loads = recipes.loads(setting.drive)
    rated = recipes.rated_load(setting.drive)
    names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    tables = {name: [] for name in (*names, "rise_power", "fall_power")}
    with session(setting, "arc_" + recipe.arc.related_pin.lower(), loads[0]) as run:
        for index, slew in enumerate(SLEWS):
            rows = {name: [] for name in tables}
            for load in loads:
                values, rise_energy, fall_energy = _arc_point(run.send, setting, slew, load)
                for name in names:
                    rows[name].append(float(values[name]) * 1e9)
                rows["rise_power"].append(float(rise_energy) * 1e12)
                rows["fall_power"].append(float(fall_energy) * 1e12)
                if index == PIN_SLEW and load == rated:
                    capacitance = _pin_capacitance(values, recipe.arc.related_pin, vdd)
            for name in tables:
                tables[name].append(rows[name])
        analyses = run.transients
    index_1, index_2 = [slew * 1e9 for slew in SLEWS], [load * 1e12 for load in loads]
    arc = model.Arc(
        pin=recipe.arc.pin,
        related_pin=recipe.arc.related_pin,
        timing_sense=recipe.arc.timing_sense,
        **{name: model.Table(index_1, values, index_2) for name, values in tables.items()},
    )
    return {"arc": arc, "capacitance": {recipe.arc.related_pin: capacitance}, "analyses": analyses}


# input energy with the outputs held

def input_energy_job(setting, entry):
    recipe, vdd = setting.recipe, setting.vdd
    rises, falls = [], []
    with session(setting, f"energy_{entry.pin.lower()}", recipes.rated_load(setting.drive)) as run:
        for index, slew in enumerate(SLEWS):
            ramp = full_ramp(slew)
            half = ramp + SETTLE + ramp
            times = (START, START + half, START + 2 * half)
            waves = {pin: held(level, vdd) for pin, level in entry.held.items()}
            waves[entry.pin] = pulse(START, ramp, half, vdd)
            output = recipe.output.lower()
            commands = [alter_inputs(waves), f"tran {MAX_STEP:.6g} {times[2]:.9g}",
                        f"meas tran out_peak max v({output}) from=0 to={times[2]:.9g}",
                        f"meas tran out_dip min v({output}) from=0 to={times[2]:.9g}",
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
            if index == PIN_SLEW:
                capacitance = _pin_capacitance(values, entry.pin, vdd)
        analyses = run.transients
    index_1 = [slew * 1e9 for slew in SLEWS]
    power = model.InputPower(entry.pin, model.Table(index_1, rises), model.Table(index_1, falls), entry.when)
    return {"input_power": power, "capacitance": {entry.pin: capacitance}, "analyses": analyses}


# leakage in every input state, the latch set by the data inputs while the clock is low

def when(levels):
    return "&".join(("" if level else "!") + pin for pin, level in levels)


def leakage_job(setting):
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


# setup and hold: both edges of each experiment over the constraint grid

class ExperimentRuns:
    """Trials of one experiment at the slews last set, judged by the trial rules."""

    def __init__(self, setting, experiment, run):
        self.setting = setting
        self.experiment = experiment
        self.run = run
        self.clock_ramp = self.data_ramp = None
        self.nominal = None

    def slews(self, data_slew, clock_slew):
        self.clock_ramp, self.data_ramp = full_ramp(clock_slew), full_ramp(data_slew)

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
        waves, stop = self.waves(u)
        commands = [alter_inputs(waves), f"tran {MAX_STEP:.6g} {stop:.9g}",
                    f"wrdata {TRIAL_FILE} v({recipe.clock.lower()}) v({recipe.output.lower()})"]
        path = Path(self.run.folder) / TRIAL_FILE
        path.unlink(missing_ok=True)
        self.run.send("\n".join(commands))
        wave = trials.Waveform.read(path, [recipe.clock.lower(), recipe.output.lower()])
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


def _prediction(found, i, j, ramps):
    """Centre and half-width of a search range from the neighbouring grid points' results.

    Along one axis an edge moves by the change of that input's full ramp times the distance
    of the latch's switching level from 50%, which we bound at a quarter of the swing.
    """
    data_ramps, clock_ramps = ramps
    if i and j:
        left, below, corner = found[i - 1][j], found[i][j - 1], found[i - 1][j - 1]
        return left + below - corner, RANGE_MARGIN + (abs(left - corner) + abs(below - corner)) / 4
    if i:
        return found[i - 1][j], RANGE_MARGIN + (data_ramps[i] - data_ramps[i - 1]) * THRESHOLD_SPREAD
    return found[i][j - 1], RANGE_MARGIN + (clock_ramps[j] - clock_ramps[j - 1]) * THRESHOLD_SPREAD


def _limited(runs, experiment, low, high):
    if experiment.lead > 0:
        return max(low, runs.limit()), high
    return low, min(high, -runs.limit())


def _first_search(runs, experiment, nominal):
    """Edges at a grid point with no neighbour: a range of FIRST_SPAN nominal delays either side."""
    low, high = _limited(runs, experiment, -FIRST_SPAN * nominal.delay, FIRST_SPAN * nominal.delay)
    tau = TAU_SHARE * nominal.delay
    return search.search(runs.trial, low, high, search.Hints(DECAY_SHARE * nominal.delay, tau, tau))


def experiment_job(setting, experiment):
    size = len(CONSTRAINT_SLEWS)
    quiet = [[None] * size for _ in range(size)]
    punctual = [[None] * size for _ in range(size)]
    gaps = [[None] * size for _ in range(size)]
    ramps = ([full_ramp(slew) for slew in CONSTRAINT_SLEWS],) * 2
    most = 0
    with session(setting, experiment.key, recipes.rated_load(setting.drive)) as run:
        runs = ExperimentRuns(setting, experiment, run)
        for j, clock_slew in enumerate(CONSTRAINT_SLEWS):
            runs.slews(CONSTRAINT_SLEWS[0], clock_slew)
            nominal = runs.reference()
            for i, data_slew in enumerate(CONSTRAINT_SLEWS):
                runs.slews(data_slew, clock_slew)
                if i == 0 and j == 0:
                    edges = _first_search(runs, experiment, nominal)
                else:
                    quiet_centre, quiet_width = _prediction(quiet, i, j, ramps)
                    punctual_centre, punctual_width = _prediction(punctual, i, j, ramps)
                    low, high = _limited(runs, experiment, quiet_centre - quiet_width, punctual_centre + punctual_width)

                    # the first point of a column takes the gap between the edges from the column before
                    if i == 0:
                        hints = replace(hints, gap=gaps[0][j - 1])
                    edges = search.search(runs.trial, low, high, hints,
                                          {"quiet": quiet_centre, "punctual": punctual_centre})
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


# single points, for checks against other tables

def delay_point(setting, slew, load, table):
    """Delays and slews in seconds of the delay arc at one input slew and load."""
    with session(setting, table, load) as run:
        values, _, _ = _arc_point(run.send, setting, slew, load)
        return {name: float(values[name]) for name in ("cell_rise", "rise_transition", "cell_fall",
                                                       "fall_transition")}, run.transients


def constraint_point(setting, experiment, data_slew, clock_slew, table):
    """Both edges of an experiment at one pair of slews, searched as a grid point with no neighbour."""
    with session(setting, table, recipes.rated_load(setting.drive)) as run:
        runs = ExperimentRuns(setting, experiment, run)
        runs.slews(CONSTRAINT_SLEWS[0], clock_slew)
        nominal = runs.reference()
        runs.slews(data_slew, clock_slew)
        return _first_search(runs, experiment, nominal), nominal, run.transients


# the whole cell

def _jobs(setting):
    recipe = setting.recipe
    listed = [("arc", arc_job, (setting,)), ("leakage", leakage_job, (setting,))]
    listed += [(f"energy {entry.pin}", input_energy_job, (setting, entry)) for entry in recipe.input_energy]
    listed += [(experiment.key, experiment_job, (setting, experiment)) for experiment in recipe.experiments]
    return listed


def _done(name, result):
    note = f", {result['note']}" if "note" in result else ""
    return f"{name}: {result['analyses']} analyses{note}"


def _run_all(listed, jobs, limit, progress):
    counter = multiprocessing.Value("i", 0)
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
    charges = {}
    for result in results.values():
        charges.update(result.get("capacitance", {}))
    pins = []
    for pin in recipe.inputs:
        if pin not in charges:
            raise CharacteriseError(f"no run measured the capacitance of {pin}")
        rise, fall = charges[pin]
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
        arcs=[results["arc"]["arc"]],
        constraints=constraint_list,
        input_power=[results[f"energy {entry.pin}"]["input_power"] for entry in recipe.input_energy],
        leakage=results["leakage"]["leakage"],
        analyses=analyses,
    )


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
    results, analyses = _run_all(_jobs(setting), jobs, budget, progress or (lambda text: None))
    return _assemble(setting, area, results, analyses)
