"""Our characteriser on the kit's sg13g2_lgcp_1 at one point of each kind, beside the kit's typical Liberty.

python3 -m ixfold.characterise.kitcheck [--out reports/kit_lgcp_check.md]
"""

import argparse
import multiprocessing
import re
import sys
from pathlib import Path

import numpy as np

from .. import compare, spice
from . import engine, recipes
from .recipes import CONSTRAINT_SLEWS, SLEWS
from .trials import CharacteriseError

CELL = "sg13g2_lgcp_1"
DRIVE = 1
CORNER = "typ"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
BUILD = Path("build/char")
# a difference beyond this share of the kit's figure is listed as a miss
MISS = 0.10

# delay point: the third slew of our grid (0.2 ns) at the rated load; constraints at the fastest slews
DELAY_SLEW = SLEWS[2]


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


def _numbers(text, name):
    match = re.search(name + r"\s*\(\s*\"([^\"]*)\"\s*\)", text)
    if not match:
        raise CharacteriseError(f"Liberty table has no {name}")
    try:
        return [float(word) for word in match.group(1).split(",")]
    except ValueError:
        raise CharacteriseError(f"Liberty {name} is not a list of numbers: {match.group(1)!r}")


def read_table(text, cell, pin, related_pin, timing_type, table):
    """index_1, index_2 and values of one timing table of a cell in a Liberty library's text."""
    cell_body = group(text, rf"cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)")
    pin_body = group(cell_body, rf"pin\s*\(\s*\"?{re.escape(pin)}\"?\s*\)")
    for timing in groups(pin_body, r"timing\s*\(\s*\)"):
        outer = re.sub(r"\{[^{}]*\}", "", timing)
        related = re.search(r"related_pin\s*:\s*\"?(\w+)\"?\s*;", outer)
        kind = re.search(r"timing_type\s*:\s*\"?(\w+)\"?\s*;", outer)
        if not related or related.group(1) != related_pin:
            continue
        if (kind.group(1) if kind else None) != timing_type:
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
        index_1, index_2 = _numbers(body, "index_1"), _numbers(body, "index_2")
        if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
            raise CharacteriseError(f"{cell} {pin} {table} has {len(values)} rows for {len(index_1)} "
                                    f"by {len(index_2)} indices")
        return index_1, index_2, values
    raise CharacteriseError(f"{cell} pin {pin} has no {timing_type or 'delay'} timing on {related_pin}")


def interpolate(index_1, index_2, values, x, y):
    """Bilinear value of a table at (x, y), which must lie inside its indices."""
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise CharacteriseError(f"point ({x}, {y}) lies outside the table")
    column = [float(np.interp(y, index_2, row)) for row in values]
    return float(np.interp(x, index_1, column))


def kit_figures(text):
    """The kit's figures at our points: delays in ns at DELAY_SLEW and the rated load, constraints in ns."""
    load = recipes.rated_load(DRIVE) * 1e12
    slew = DELAY_SLEW * 1e9
    fast = CONSTRAINT_SLEWS[0] * 1e9
    figures = {}
    for name in ("cell_rise", "cell_fall"):
        figures[name] = interpolate(*read_table(text, CELL, "GCLK", "CLK", None, name), slew, load)
    figures["setup_rise"] = interpolate(*read_table(text, CELL, "GATE", "CLK", "setup_rising", "rise_constraint"),
                                        fast, fast)
    figures["hold_rise"] = interpolate(*read_table(text, CELL, "GATE", "CLK", "hold_rising", "rise_constraint"),
                                       fast, fast)
    return figures


def our_figures(netlist, folder, budget):
    """The same figures from our characteriser, in ns, and the transient analyses it took."""
    corner = spice.corner(CORNER)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.model_header(corner))
    setting = engine.Setting(CELL, "icg", DRIVE, corner, str(Path(netlist).resolve()), str(header.resolve()),
                             str(folder.resolve()))
    engine.start_budget(multiprocessing.Value("i", 0), budget)
    delays, delay_runs = engine.delay_point(setting, DELAY_SLEW, recipes.rated_load(DRIVE), "delay")
    experiment = recipes.recipe("icg").experiments[0]
    edges, _, search_runs = engine.constraint_point(setting, experiment, CONSTRAINT_SLEWS[0], CONSTRAINT_SLEWS[0],
                                                    experiment.key)
    figures = {"cell_rise": delays["cell_rise"] * 1e9, "cell_fall": delays["cell_fall"] * 1e9,
               "setup_rise": edges.punctual * 1e9, "hold_rise": -edges.quiet * 1e9}
    return figures, delay_runs + search_runs


ROWS = (
    ("cell_rise", f"CLK to GCLK rise, {DELAY_SLEW * 1e9:g} ns slew, {recipes.rated_load(DRIVE) * 1e15:g} fF"),
    ("cell_fall", f"CLK to GCLK fall, {DELAY_SLEW * 1e9:g} ns slew, {recipes.rated_load(DRIVE) * 1e15:g} fF"),
    ("setup_rise", f"GATE rising setup, {CONSTRAINT_SLEWS[0] * 1e9:g} ns on both pins"),
    ("hold_rise", f"GATE rising hold, {CONSTRAINT_SLEWS[0] * 1e9:g} ns on both pins"),
)


def misses(ours, kit):
    return [key for key, _ in ROWS if abs(ours[key] - kit[key]) > MISS * abs(kit[key])]


def report(command, revision, ours, kit, analyses, cpu):
    lines = [
        f"# Our characteriser on {CELL} against the kit's typical Liberty",
        "",
        f"Made by `{command}` at commit {revision}.",
        "",
        f"{CELL} was extracted by `signoff extract` and characterised at {CORNER} (tt, 1.20 V, 25 C) by the same "
        f"code that makes our Liberty: a straight input ramp, delays from 50% to 50%, and constraint trials "
        f"judged by the rule of Characterisation trials (doc/characterisation.rst) at the rated load of "
        f"{recipes.rated_load(DRIVE) * 1e15:g} fF. The setup is the least margin that still gives a punctual "
        f"GCLK pulse, the hold the least that keeps GCLK quiet. The kit's figures are its table "
        f"{Path(KIT_LIB).name} interpolated at the same point; the kit made them with another tool and its own "
        f"criteria. A difference over {MISS:.0%} of the kit's figure is a miss. "
        f"The runs took {analyses} transient analyses and {cpu:.1f} s of CPU.",
        "",
        "| figure | ours (ps) | kit (ps) | difference |",
        "|---|---|---|---|",
    ]
    for key, heading in ROWS:
        difference = (ours[key] - kit[key]) / abs(kit[key])
        lines.append(f"| {heading} | {ours[key] * 1e3:.1f} | {kit[key] * 1e3:.1f} | {difference:+.1%} |")
    found = misses(ours, kit)
    lines += ["", "## Misses", ""]
    if found:
        for key, heading in ROWS:
            if key in found:
                lines.append(f"- {heading}: {ours[key] * 1e3:.1f} ps against the kit's {kit[key] * 1e3:.1f} ps")
    else:
        lines.append("None.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ixfold.characterise.kitcheck")
    parser.add_argument("--out", default="reports/kit_lgcp_check.md")
    args = parser.parse_args(argv)
    given = sys.argv[1:] if argv is None else argv
    command = " ".join(["python3 -m ixfold.characterise.kitcheck", *given])
    try:
        revision = compare.commit()
        extracted = BUILD / "extracted"
        compare.extract([CELL], extracted, BUILD / "signoff_kit")
        start = engine.cpu_seconds()
        kit = kit_figures((spice.kit_root() / KIT_LIB).read_text())
        ours, analyses = our_figures(extracted / f"{CELL}.spice", BUILD / CORNER / CELL / "kitcheck", engine.BUDGET)
    except (CharacteriseError, compare.CompareError, spice.SpiceError, OSError) as error:
        print(f"kitcheck: {error}", file=sys.stderr)
        return 1
    text = report(command, revision, ours, kit, analyses, engine.cpu_seconds() - start)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
