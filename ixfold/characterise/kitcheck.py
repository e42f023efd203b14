"""Our characteriser on kit cells at one point of each table kind, beside the kit's Liberty.

python3 -m ixfold.characterise.kitcheck [--out reports/kit_check.md] [-j N]
"""

import argparse
import multiprocessing
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spice
from ..library import CONFIGS, RELEASE, RevisionError, commit
from . import engine, recipes
from .recipes import CONSTRAINT_SLEWS, ENERGY_PIN_SLEW, ENERGY_SLEWS, LOAD_SHARES, PIN_SLEW, RATED_SHARE, SLEWS
from .trials import CharacteriseError

KIT_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
KIT_LIBS = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib"}
BUILD = Path("build/char")
# a difference beyond this share of the kit's figure is listed as a miss
MISS = 0.10

# delays at the third slew of our grid (0.2 ns) and the rated load, constraints and the pulse at the fastest slew
DELAY_SLEW = SLEWS[2]
CONSTRAINT_SLEW = CONSTRAINT_SLEWS[0]

# the extraction configuration as the report names it, from the project's root
ONE_CELL = spice.ONE_CELL.relative_to(spice.ONE_CELL.parents[2]).as_posix()


@dataclass(frozen=True)
class Check:
    cell: str
    family: str
    drive: int
    corner: str
    experiments: tuple


CHECKS = (
    Check("sg13g2_lgcp_1", "icg", 1, "typ", ("gate_rise",)),
    Check("sg13g2_dlhq_1", "dlh", 1, "typ", ("d_rise", "d_fall")),
    Check("sg13g2_dlhq_1", "dlh", 1, "slow", ("d_rise", "d_fall")),
)

# every timing figure that a check may compare, in report order, headed by the recipe's pins
ROWS = (
    ("clock_rise", "{clock} to {output} rise"),
    ("clock_fall", "{clock} to {output} fall"),
    ("data_rise", "{data} to {output} rise"),
    ("data_fall", "{data} to {output} fall"),
    ("setup_rise", "{data} rising setup"),
    ("hold_rise", "{data} rising hold"),
    ("setup_fall", "{data} falling setup"),
    ("hold_fall", "{data} falling hold"),
    ("pulse", "least {clock} pulse"),
)

# kit header entries that must match our units and thresholds
KIT_HEADER = {
    "time_unit": "1ns",
    "input_threshold_pct_rise": "50",
    "input_threshold_pct_fall": "50",
    "output_threshold_pct_rise": "50",
    "output_threshold_pct_fall": "50",
    "slew_lower_threshold_pct_rise": "20",
    "slew_lower_threshold_pct_fall": "20",
    "slew_upper_threshold_pct_rise": "80",
    "slew_upper_threshold_pct_fall": "80",
    "slew_derate_from_library": "1",
}


# Liberty reading

def group(text, head):
    """Body of the first Liberty group whose head matches the regular expression head."""
    match = re.search(head + r"\s*\{", text)
    if not match:
        raise CharacteriseError(f"no Liberty group matching {head!r}")
    depth, start = 1, match.end()
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index]
    raise CharacteriseError(f"Liberty group {head!r} is not closed")


def groups(text, head):
    """Bodies of every Liberty group at this level whose head matches."""
    found, rest = [], text
    while re.search(head + r"\s*\{", rest):
        body = group(rest, head)
        found.append(body)
        rest = rest[rest.index(body) + len(body):]
    return found


def _outer(body):
    """A group's body without its nested groups, which leaves its own attributes."""
    while True:
        stripped = re.sub(r"\{[^{}]*\}", "", body)
        if stripped == body:
            return body
        body = stripped


def _numbers(text, name):
    match = re.search(name + r"\s*\(\s*\"([^\"]*)\"\s*\)", text)
    if not match:
        raise CharacteriseError(f"Liberty table has no {name}")
    try:
        return [float(word) for word in match.group(1).split(",")]
    except ValueError:
        raise CharacteriseError(f"Liberty {name} is not a list of numbers: {match.group(1)!r}")


def _pin(text, cell, pin):
    cell_body = group(text, rf"cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)")
    return group(cell_body, rf"pin\s*\(\s*\"?{re.escape(pin)}\"?\s*\)")


def _table(text, cell, pin, related_pin, timing_type, table):
    """Body of one timing table and its values as rows of numbers. A timing group without a
    timing_type is a combinational one, which timing_type None also names."""
    wanted = timing_type or "combinational"
    for timing in groups(_pin(text, cell, pin), r"timing\s*\(\s*\)"):
        outer = _outer(timing)
        related = re.search(r"related_pin\s*:\s*\"?(\w+)\"?\s*;", outer)
        kind = re.search(r"timing_type\s*:\s*\"?(\w+)\"?\s*;", outer)
        if not related or related.group(1) != related_pin:
            continue
        if (kind.group(1) if kind else "combinational") != wanted:
            continue
        body = group(timing, rf"{table}\s*\([^)]*\)")
        values_text = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
        if not values_text:
            raise CharacteriseError(f"{cell} {pin} {table} has no values")
        rows = re.findall(r"\"([^\"]*)\"", values_text.group(1))
        try:
            values = [[float(word) for word in row.split(",")] for row in rows]
        except ValueError:
            raise CharacteriseError(f"{cell} {pin} {table} has a value that is not a number")
        return body, values
    raise CharacteriseError(f"{cell} pin {pin} has no {timing_type or 'delay'} timing on {related_pin}")


def read_table(text, cell, pin, related_pin, timing_type, table):
    """index_1, index_2 and values of one timing table of a cell in a Liberty library's text."""
    body, values = _table(text, cell, pin, related_pin, timing_type, table)
    index_1, index_2 = _numbers(body, "index_1"), _numbers(body, "index_2")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise CharacteriseError(f"{cell} {pin} {table} has {len(values)} rows for {len(index_1)} "
                                f"by {len(index_2)} indices")
    return index_1, index_2, values


def read_curve(text, cell, pin, related_pin, timing_type, table):
    """index_1 and values of a one-dimensional timing table, such as min_pulse_width."""
    body, values = _table(text, cell, pin, related_pin, timing_type, table)
    index_1 = _numbers(body, "index_1")
    if re.search(r"index_2\s*\(", body) or len(values) != 1 or len(values[0]) != len(index_1):
        raise CharacteriseError(f"{cell} {pin} {table} is not one row of {len(index_1)} values")
    return index_1, values[0]


def read_capacitance(text, cell, pin):
    """rise_capacitance and fall_capacitance of an input pin."""
    outer = _outer(_pin(text, cell, pin))
    found = []
    for name in ("rise_capacitance", "fall_capacitance"):
        match = re.search(name + r"\s*:\s*([^;]*);", outer)
        if not match:
            raise CharacteriseError(f"{cell} pin {pin} has no {name}")
        try:
            found.append(float(match.group(1)))
        except ValueError:
            raise CharacteriseError(f"{cell} pin {pin} {name} is not a number: {match.group(1).strip()!r}")
    return tuple(found)


def check_header(text, corner):
    """The library's units and thresholds must be ours, and its nominal voltage and temperature the corner's."""
    outer = _outer(group(text, r"library\s*\([^)]*\)"))

    def entry(name):
        match = re.search(rf"\b{name}\s*:\s*\"?([^\";]*)\"?\s*;", outer)
        if not match:
            raise CharacteriseError(f"the kit's Liberty has no {name}")
        return match.group(1).strip()

    for name, expected in KIT_HEADER.items():
        if entry(name) != expected:
            raise CharacteriseError(f"the kit's Liberty has {name} {entry(name)}, not {expected}")
    load_unit = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)\s*;", outer, re.I)
    if not load_unit:
        raise CharacteriseError("the kit's Liberty does not give loads in pF")
    for name, expected in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        try:
            value = float(entry(name))
        except ValueError:
            raise CharacteriseError(f"the kit's Liberty {name} is not a number")
        if abs(value - expected) > 1e-6:
            raise CharacteriseError(f"the kit's Liberty has {name} {value:g}, not {expected:g} as at {corner.name}")


def interpolate(index_1, index_2, values, x, y):
    """Bilinear value of a table at (x, y), which must lie inside its indices."""
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise CharacteriseError(f"point ({x}, {y}) lies outside the table")
    column = [float(np.interp(y, index_2, row)) for row in values]
    return float(np.interp(x, index_1, column))


def interpolate_curve(index_1, values, x):
    if not index_1[0] <= x <= index_1[-1]:
        raise CharacteriseError(f"point {x} lies outside the table")
    return float(np.interp(x, index_1, values))


# figures

def _role(recipe, arc):
    return "clock" if arc.related_pin == recipe.clock else "data"


def _experiments(check):
    recipe = recipes.recipe(check.family)
    known = {experiment.key: experiment for experiment in recipe.experiments}
    missing = [key for key in check.experiments if key not in known]
    if missing:
        raise CharacteriseError(f"{check.family} has no experiment {', '.join(missing)}")
    return [known[key] for key in check.experiments]


def _constraints(experiment):
    """Key, (timing_type, side) and edge of the two constraints an experiment decides."""
    found = []
    for (timing_type, side), edge in ((experiment.punctual, "punctual"), (experiment.quiet, "quiet")):
        kind = "setup" if timing_type.startswith("setup") else "hold"
        found.append((f"{kind}_{experiment.edge}", (timing_type, side), edge))
    return found


def _ordered(figures):
    keys = [key for key, _ in ROWS]
    unknown = [key for key in figures if key not in keys]
    if unknown:
        raise CharacteriseError(f"no row for figure {', '.join(unknown)}")
    return {key: figures[key] for key in keys if key in figures}


def kit_library(corner_name):
    if corner_name not in KIT_LIBS:
        raise CharacteriseError(f"no kit Liberty for corner {corner_name}")
    corner = spice.corner(corner_name)
    text = (spice.kit_root() / KIT_LIBRARY / KIT_LIBS[corner_name]).read_text()
    check_header(text, corner)
    return text


def kit_figures(text, check):
    """The kit's timing figures at our points in ns, and its pin capacitances in pF."""
    recipe = recipes.recipe(check.family)
    load = recipes.rated_load(check.drive) * 1e12
    slew = CONSTRAINT_SLEW * 1e9
    figures = {}
    for arc in recipe.arcs:
        kind = None if arc.timing_type == "combinational" else arc.timing_type
        for edge in ("rise", "fall"):
            table = read_table(text, check.cell, arc.pin, arc.related_pin, kind, f"cell_{edge}")
            figures[f"{_role(recipe, arc)}_{edge}"] = interpolate(*table, DELAY_SLEW * 1e9, load)
    for experiment in _experiments(check):
        for key, (timing_type, side), _ in _constraints(experiment):
            table = read_table(text, check.cell, recipe.data, recipe.clock, timing_type, side)
            figures[key] = interpolate(*table, slew, slew)
    if recipe.pulse_width:
        curve = read_curve(text, check.cell, recipe.pulse_width, recipe.pulse_width, "min_pulse_width",
                           "rise_constraint")
        figures["pulse"] = interpolate_curve(*curve, slew)
    capacitance = {}
    for pin in recipe.inputs:
        capacitance[f"{pin}_rise"], capacitance[f"{pin}_fall"] = read_capacitance(text, check.cell, pin)
    return _ordered(figures), capacitance


def our_figures(check, netlist, folder):
    """The same figures from our characteriser, the transient analyses and the CPU seconds it took."""
    start = engine.cpu_seconds()
    corner = spice.corner(check.corner)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.model_header(corner))
    setting = engine.Setting(check.cell, check.family, check.drive, corner, str(Path(netlist).resolve()),
                             str(header), str(folder))
    counter = multiprocessing.Value("i", 0)
    engine.start_budget(counter, engine.BUDGET)
    recipe = setting.recipe

    # whole arcs, as for our Liberty: the latch's searches take their nominal delays from their tables
    results = {arc.key: engine.arc_job(setting, arc) for arc in recipe.arcs}
    measured = engine.capacitance_jobs(setting)
    for name, job, args in measured.values():
        if name not in results:
            results[name] = job(*args)
    nominals = engine.latch_nominals(setting, results) if recipe.kind == "latch" else None

    figures = {}
    slew_index, load_index = SLEWS.index(DELAY_SLEW), LOAD_SHARES.index(RATED_SHARE)
    for arc in recipe.arcs:
        found = results[arc.key]["arc"]
        figures[f"{_role(recipe, arc)}_rise"] = found.cell_rise.values[slew_index][load_index]
        figures[f"{_role(recipe, arc)}_fall"] = found.cell_fall.values[slew_index][load_index]
    for experiment in _experiments(check):
        edges, _, _ = engine.constraint_point(setting, experiment, CONSTRAINT_SLEW, CONSTRAINT_SLEW, experiment.key,
                                              nominals)
        for key, _, edge in _constraints(experiment):
            figures[key] = (edges.punctual if edge == "punctual" else -edges.quiet) * 1e9
    if recipe.pulse_width:
        width, _ = engine.pulse_point(setting, CONSTRAINT_SLEW, nominals[("gate", CONSTRAINT_SLEW)])
        figures["pulse"] = width * 1e9

    capacitance = {}
    for pin in recipe.inputs:
        rise, fall = results[measured[pin][0]]["capacitance"][pin]
        capacitance[f"{pin}_rise"], capacitance[f"{pin}_fall"] = float(rise) * 1e12, float(fall) * 1e12
    return _ordered(figures), capacitance, counter.value, engine.cpu_seconds() - start


def misses(ours, kit):
    """Keys, in the kit's order, whose figures differ by more than MISS of the kit's. Both must hold the same keys."""
    if set(ours) != set(kit):
        raise CharacteriseError(f"figures {', '.join(sorted(set(ours) ^ set(kit)))} are not on both sides")
    return [key for key in kit if abs(ours[key] - kit[key]) > MISS * abs(kit[key])]


def run_checks(checks, extracted, jobs):
    tasks = [(check, extracted / f"{check.cell}.spice", BUILD / check.corner / check.cell / "kitcheck")
             for check in checks]
    if jobs == 1:
        return [our_figures(*task) for task in tasks]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(our_figures, *zip(*tasks)))


# report

def _levels(levels):
    return ", ".join(f"{pin} {'high' if level else 'low'}" for pin, level in levels.items())


def capacitance_runs(family):
    """Rows that say which run gives each input pin's Liberty capacitance: pin, run, slew, other inputs, output."""
    recipe = recipes.recipe(family)
    measured = engine.capacitance_jobs(engine.Setting("", family, 1, spice.corner("typ"), "", "", ""))
    rows = []
    for pin in recipe.inputs:
        if pin not in measured:
            raise CharacteriseError(f"no run measures the capacitance of {family} pin {pin}")
        _, job, args = measured[pin]
        if job is engine.arc_job:
            arc, slew = args[1], SLEWS[PIN_SLEW]
            run = f"{arc.related_pin} to {arc.pin} arc"
            if arc.timing_type == "rising_edge":
                others = f"{recipe.data} changed while {pin} was low"
                output = f"switching as {pin} rises, held as it falls"
            else:
                others, output = _levels(arc.held), "switching"
        else:
            entry, slew = args[1], ENERGY_SLEWS[ENERGY_PIN_SLEW]
            run, others, output = f"{pin} input energy", _levels(entry.held), "held"
        rows.append((pin, run, slew, others, output))
    return rows


def _series(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def _difference(ours, kit):
    return f"{(ours - kit) / abs(kit):+.1%}" if kit else "n/a"


def _point(key, check):
    if key.startswith(("clock_", "data_")):
        return f"{DELAY_SLEW * 1e9:g} ns, {recipes.rated_load(check.drive) * 1e15:g} fF"
    if key == "pulse":
        return f"{CONSTRAINT_SLEW * 1e9:g} ns"
    return f"{CONSTRAINT_SLEW * 1e9:g} ns on both pins"


def _section(check, ours, kit, our_capacitance, kit_capacitance):
    recipe = recipes.recipe(check.family)
    corner = spice.corner(check.corner)
    pins = {"clock": recipe.clock, "data": recipe.data, "output": recipe.output}
    headings = dict(ROWS)
    lines = [
        f"## {check.cell} at {check.corner}",
        "",
        f"{corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C, against {KIT_LIBS[check.corner]}.",
        "",
        "| figure | at | ours (ps) | kit (ps) | difference |",
        "|---|---|---|---|---|",
    ]
    for key in kit:
        lines.append(f"| {headings[key].format(**pins)} | {_point(key, check)} | {ours[key] * 1e3:.1f} "
                     f"| {kit[key] * 1e3:.1f} | {_difference(ours[key], kit[key])} |")
    lines += ["", "| pin | edge | ours (fF) | kit (fF) | difference |", "|---|---|---|---|---|"]
    for key in kit_capacitance:
        pin, edge = key.rsplit("_", 1)
        lines.append(f"| {pin} | {edge} | {our_capacitance[key] * 1e3:.2f} | {kit_capacitance[key] * 1e3:.2f} "
                     f"| {_difference(our_capacitance[key], kit_capacitance[key])} |")
    return lines


def _misses(check, ours, kit, our_capacitance, kit_capacitance):
    recipe = recipes.recipe(check.family)
    pins = {"clock": recipe.clock, "data": recipe.data, "output": recipe.output}
    headings = dict(ROWS)
    lines = []
    for key in misses(ours, kit):
        lines.append(f"- {check.cell} at {check.corner}, {headings[key].format(**pins)}: {ours[key] * 1e3:.1f} ps "
                     f"against the kit's {kit[key] * 1e3:.1f} ps")
    for key in misses(our_capacitance, kit_capacitance):
        pin, edge = key.rsplit("_", 1)
        lines.append(f"- {check.cell} at {check.corner}, {pin} {edge} capacitance: {our_capacitance[key] * 1e3:.2f} fF "
                     f"against the kit's {kit_capacitance[key] * 1e3:.2f} fF")
    return lines


def report(command, revision, checks, kit, ours, cpu):
    """kit holds each check's figures and capacitances, and ours the same with its analyses and CPU seconds."""
    skipped = []
    for cell in dict.fromkeys(check.cell for check in checks):
        run = [check for check in checks if check.cell == cell]
        ran = {key for check in run for key in check.experiments}
        skipped += [f"{cell}'s {experiment.key} experiment" for experiment in recipes.recipe(run[0].family).experiments
                    if experiment.key not in ran]
        skipped += [f"{cell} at {corner}" for corner in spice.CORNERS if corner not in {check.corner for check in run}]
    lines = [
        "# Our characteriser on kit cells against the kit's Liberty",
        "",
        f"Made by `{command}` at commit {revision}.",
        "",
        f"Each kit cell was extracted by `signoff extract {ONE_CELL}` and characterised by the jobs that "
        "make our Liberty, at the rated load of N x 20 fF, with a straight input ramp, delays from 50% to 50% and "
        "the constraint trial rules of doc/characterisation.rst. The delay arcs ran whole, 5 slews by 5 loads, "
        "because the latch's searches take their nominal delays from those tables. The input energy run of a pin "
        "that no arc measures ran whole too. One constraint search ran for each experiment listed below, at the "
        "fastest slew on both pins, as a grid point with no neighbour. The latch's least GATE pulse was searched "
        "at the fastest slew. The kit's figures are its own Liberty tables interpolated at the same points, and "
        f"its pins' rise_capacitance and fall_capacitance. A difference over {MISS:.0%} of the kit's figure is a "
        "miss.",
        "",
        "Leakage, the input energy runs of pins that an arc already measures, the other eight points of each "
        "constraint grid and the pulse width at the other slews were not run"
        + (f", and neither were {_series(skipped)}. " if skipped else ". ")
        + "Output slews and internal power are not compared.",
        "",
        "| cell | corner | experiments | analyses | CPU (s) |",
        "|---|---|---|---|---|",
    ]
    for check, (_, _, analyses, seconds) in zip(checks, ours):
        lines.append(f"| {check.cell} | {check.corner} | {', '.join(check.experiments)} | {analyses} of "
                     f"{engine.BUDGET} | {seconds:.1f} |")
    lines += [
        "",
        f"The check took {cpu:.1f} s of CPU in all.",
        "",
        "## Which run gives each pin's capacitance",
        "",
        "Our Liberty takes each input pin's capacitance, charge over swing on each edge, from the first job "
        "that measures the pin. A delay arc's run at the rated load measures its related pin while the output "
        "switches. An input energy run measures its own pin while the output is held. The check takes the same "
        "runs for the kit cells.",
        "",
        "| family | cells | pin | run | slew (ns) | other inputs | output |",
        "|---|---|---|---|---|---|---|",
    ]
    central = CONFIGS["central"]
    for family in recipes.RECIPES:
        cells = [cell for cell in central if RELEASE[cell][0] == family]
        cells += sorted({check.cell for check in checks if check.family == family})
        for pin, run, slew, others, output in capacitance_runs(family):
            lines.append(f"| {family} | {', '.join(cells)} | {pin} | {run} | {slew * 1e9:g} | {others} | {output} |")
    found = []
    for check, (kit_timing, kit_capacitance), (our_timing, our_capacitance, _, _) in zip(checks, kit, ours):
        lines += [""] + _section(check, our_timing, kit_timing, our_capacitance, kit_capacitance)
        found += _misses(check, our_timing, kit_timing, our_capacitance, kit_capacitance)
    lines += ["", "## Misses", ""]
    lines += found or ["None."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ixfold.characterise.kitcheck")
    parser.add_argument("--out", default="reports/kit_check.md")
    parser.add_argument("-j", "--jobs", type=int, default=min(len(CHECKS), os.cpu_count() or 1),
                        help="worker processes, one cell and corner each (default: one per check)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j must be at least 1")
    given = sys.argv[1:] if argv is None else argv
    command = " ".join(["python3 -m ixfold.characterise.kitcheck", *given])
    try:
        revision = commit()
        extracted = BUILD / "extracted"
        spice.extract(spice.ONE_CELL, sorted({check.cell for check in CHECKS}), BUILD / "signoff_kit", extracted)
        start = engine.cpu_seconds()
        libraries = {corner: kit_library(corner) for corner in sorted({check.corner for check in CHECKS})}
        kit = [kit_figures(libraries[check.corner], check) for check in CHECKS]
        ours = run_checks(CHECKS, extracted, args.jobs)
        text = report(command, revision, CHECKS, kit, ours, engine.cpu_seconds() - start)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except (CharacteriseError, RevisionError, spice.SpiceError, OSError) as error:
        print(f"kitcheck: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
