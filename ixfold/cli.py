"""Command line: ixfold cell, ixfold build, ixfold lib, ixfold compare, ixfold area."""

import os
import re
import shutil
import sys
import tempfile
from contextlib import contextmanager
from pathlib import Path

import click

from . import accounting
from . import compare as study
from . import lef as lef_writer
from .cell import PLANNED, Cell, CellError, default_drive, offered
from .characterise.engine import cpu_seconds
from .characterise.liberty import LibertyError, write_liberty, write_merged_liberty
from .library import CONFIGS, RELEASE, RevisionError
from .spice import CORNERS, SpiceError, check_kit, check_tools, extract_cell, kit_root
from .template import Template, TemplateError
from .verilog import VerilogError

SITE_LEF = "lef/ixfold_site.lef"

# Each corner's merged library sits beside the corner folders, apart from the per-cell files that
# signoff compares and make views copies.
MERGED = "lib/ixfold_{corner}.lib"

CORNERS_HELP = f"a comma list of {' and '.join(CORNERS)} (spaces allowed), or both"


# Checks before any run

def _kit(simulating):
    try:
        if simulating:
            check_kit()
            check_tools("signoff", "ngspice")
        else:
            kit_root()
    except SpiceError as error:
        raise click.ClickException(str(error))


def _corners(text):
    if text.strip() == "both":
        return list(CORNERS)
    corners = list(dict.fromkeys(name for name in re.split(r"[,\s]+", text) if name))
    unknown = [name for name in corners if name not in CORNERS]
    if unknown or not corners:
        raise click.ClickException(f"unknown corners {text!r}; give {CORNERS_HELP}")
    return corners


def _selected(config, only):
    if config not in CONFIGS:
        raise click.ClickException(f"unknown configuration {config}; known: {', '.join(sorted(CONFIGS))}")
    unknown = [name for name in only if name not in CONFIGS[config]]
    if unknown:
        raise click.ClickException(f"{', '.join(unknown)} not in configuration {config}; "
                                   f"its cells: {', '.join(CONFIGS[config])}")
    return [name for name in CONFIGS[config] if not only or name in only]


def _cells(specs, template_name, simulating=False):
    _kit(simulating)
    try:
        template = Template.load(template_name)
        return template, [Cell(template, family, drive, style, name=name) for family, drive, style, name in specs]
    except (TemplateError, CellError, ValueError) as error:
        raise click.ClickException(str(error))


def _view_files(cells, corners=(), verilog=True):
    """Paths below the output folder of every view that a command writes for cells."""
    files = [SITE_LEF]
    for cell in cells:
        files += [f"gds/{cell.name}.gds", f"cdl/{cell.name}.cdl", f"lef/{cell.name}.lef"]
        if verilog:
            files.append(f"verilog/{cell.name}.v")
        if corners and cell.circuit.family != "tap":
            files.append(f"extracted/{cell.name}.spice")
            files += [f"lib/{corner}/{cell.name}.lib" for corner in corners]
    return files


def _work_folders(cells, corners):
    """Folders below the output folder that keep the extraction logs and ngspice runs."""
    folders = []
    for cell in cells:
        if cell.circuit.family != "tap":
            folders += [f"char/signoff/{cell.name}", *(f"char/{corner}/{cell.name}" for corner in corners)]
    return folders


def _check_folder(folder):
    """A folder path whose existing parts are all folders, the deepest of them writable."""
    folder = Path(folder).absolute()
    for part in reversed([folder, *folder.parents]):
        if part.exists() and not part.is_dir():
            raise click.ClickException(f"{part} is a file, where a folder must go")
    existing = next(part for part in [folder, *folder.parents] if part.exists())
    if not os.access(existing, os.W_OK | os.X_OK):
        raise click.ClickException(f"{existing} is not writable")


def _check_paths(out, files=(), folders=()):
    """out and every file and folder to go below it, checked before anything is written or run."""
    out = Path(out)
    for folder in dict.fromkeys([out, *(out / name for name in folders), *((out / name).parent for name in files)]):
        _check_folder(folder)
    for name in files:
        if (out / name).is_dir():
            raise click.ClickException(f"{out / name} is a folder, where a file must go")


# Staging and publishing

def _remove_empty(folders):
    for folder in folders:
        try:
            folder.rmdir()
        except OSError:
            break


@contextmanager
def _staging(out):
    """A hidden folder inside out, on the same file system, where every view is written before any is moved.

    On the way out the folders that this made are removed again where they are empty, so a failed command
    leaves out as it was, apart from the logs of the tool that failed.
    """
    out = Path(out).absolute()
    made = [folder for folder in [out, *out.parents] if not folder.exists()]
    try:
        out.mkdir(parents=True, exist_ok=True)
        staging = Path(tempfile.mkdtemp(prefix=".ixfold-", dir=out))
    except OSError as error:
        _remove_empty(made)
        raise click.ClickException(f"cannot write in {out}: {error.strerror or error}")
    try:
        yield staging
    finally:
        shutil.rmtree(staging, ignore_errors=True)
        _remove_empty(made)


def _publish(staging, out):
    """Move every staged file into out, putting back the previous files if any move fails."""
    out = Path(out)
    moves = [(source, out / source.relative_to(staging)) for source in sorted(Path(staging).rglob("*"))
             if source.is_file()]
    try:
        previous = Path(tempfile.mkdtemp(prefix=".ixfold-previous-", dir=out))
    except OSError as error:
        raise click.ClickException(f"cannot write in {out}: {error.strerror or error}")
    made, saved, placed = [], [], []
    try:
        for source, target in moves:
            missing = [folder for folder in [target.parent, *target.parent.parents] if not folder.exists()]
            target.parent.mkdir(parents=True, exist_ok=True)
            made += missing
            if target.exists():
                kept = previous / target.relative_to(out)
                kept.parent.mkdir(parents=True, exist_ok=True)
                os.replace(target, kept)
                saved.append((kept, target))
            os.replace(source, target)
            placed.append(target)
    except OSError as error:
        for target in reversed(placed):
            target.unlink(missing_ok=True)
        for kept, target in reversed(saved):
            os.replace(kept, target)
        for folder in sorted(made, key=lambda folder: len(folder.parts), reverse=True):
            _remove_empty([folder])
        raise click.ClickException(f"cannot move the views into {out}, which keeps its previous ones: "
                                   f"{error.strerror or error}")
    finally:
        shutil.rmtree(previous, ignore_errors=True)
    return [target for _, target in moves]


# Steps

def _layout(cells, template, folder, verilog=True):
    try:
        for cell in cells:
            cell.write_views(folder, verilog=verilog)
        lef_writer.write_site_lef(Path(folder) / SITE_LEF, name=template.site.name, width=template.site.width,
                                  height=template.site.height)
    except (CellError, ValueError, lef_writer.LefError) as error:
        raise click.ClickException(str(error))


def _extract(cell, views, out, jobs):
    logs = Path(out) / "char" / "signoff" / cell.name
    try:
        netlists = extract_cell(cell.name, views, Path(views) / "extracted", logs, jobs)
    except SpiceError as error:
        raise click.ClickException(str(error))
    return netlists[cell.name]


def _characterise(cell, corners, netlist, folder, out, jobs):
    """Liberty of cell at each corner under folder/lib, its runs under out/char; returns the results by corner."""
    results = {}
    for corner in corners:
        def progress(text):
            click.echo(f"{cell.name} at {corner}: {text}")

        start = cpu_seconds()
        try:
            result = cell.characterise(corner, netlist, Path(out) / "char" / corner / cell.name, jobs, progress)
            write_liberty(result, Path(folder) / "lib" / corner / f"{cell.name}.lib")
        except (SpiceError, LibertyError) as error:
            raise click.ClickException(f"{cell.name} at {corner}: {error}")
        click.echo(f"{cell.name} at {corner}: {result.analyses} analyses, {cpu_seconds() - start:.1f} s CPU")
        results[corner] = result
    return results


def _families():
    lines = ["\b", "Families, their drives and their drawn styles:"]
    for family, drives, styles in offered():
        if drives:
            lines.append(f"  {family:<8}drives {', '.join(map(str, drives))}; styles {', '.join(styles)}")
        else:
            lines.append(f"  {family:<8}no drive or style")
    lines.append(f"  not built yet: {', '.join(PLANNED)}")
    lines += ["", "A style other than the release cell's of that family and drive names the cell "
              "ixf_FAMILY_DRIVE_STYLE (for example ixf_ckmux2_8_finger), unless --name is given."]
    return "\n".join(lines)


# Commands

@click.group()
def main():
    """Double-height clock gates, latches and clock muxes for IHP SG13G2."""


@main.command(epilog=_families())
@click.argument("family")
@click.option("--drive", type=int, default=None, help="drive strength (default 8, or the family's only one)")
@click.option("--style", default="drain-inner", show_default=True, help="output style, one of the family's below")
@click.option("--out", default="build", show_default=True, type=click.Path())
@click.option("--template", "template_name", default="sg13g2_dh", show_default=True)
@click.option("--name", default=None, help="cell name (default: the family's, such as ixf_icg_8 or ixf_tap_dh)")
@click.option("--corners", default="typ", show_default=True, help=f"{CORNERS_HELP}; typ gives the Verilog")
@click.option("-j", "--jobs", default=os.cpu_count(), show_default=True, type=click.IntRange(min=1))
def cell(family, drive, style, out, template_name, name, corners, jobs):
    """Build one cell: GDS, CDL, LEF, extraction, Liberty and Verilog."""
    corners = _corners(corners)
    if "typ" not in corners:
        raise click.ClickException("--corners must hold typ, whose Liberty gives the Verilog its delays")
    if family == "tap":
        drive, style = 1, "none"
    elif drive is None:
        drive = default_drive(family)
    logic = family != "tap"
    template, (made,) = _cells([(family, drive, style, name)], template_name, simulating=logic)
    _check_paths(out, _view_files([made], corners), _work_folders([made], corners))

    with _staging(out) as staging:
        _layout([made], template, staging, verilog=False)
        liberty = None
        if logic:
            netlist = _extract(made, staging, out, jobs)
            _characterise(made, corners, netlist, staging, out, jobs)
            liberty = staging / "lib" / "typ" / f"{made.name}.lib"
        verilog = staging / "verilog" / f"{made.name}.v"
        verilog.parent.mkdir()
        try:
            made.write_verilog(verilog, liberty)
        except VerilogError as error:
            raise click.ClickException(str(error))
        written = _publish(staging, out)
    for path in written:
        click.echo(f"wrote {path}")


@main.command()
@click.option("--config", default="central", show_default=True)
@click.option("--cell", "only", multiple=True, help="build only this cell of the configuration (repeatable)")
@click.option("--out", default="build", show_default=True, type=click.Path())
@click.option("--template", "template_name", default="sg13g2_dh", show_default=True)
def build(config, only, out, template_name):
    """Build the views of a configuration's cells, without simulation.

    The Verilog takes its delays from the committed typical Liberty.
    """
    names = _selected(config, only)
    template, cells = _cells([(*RELEASE[name], name) for name in names], template_name)
    _check_paths(out, _view_files(cells))

    with _staging(out) as staging:
        _layout(cells, template, staging)
        written = _publish(staging, out)
    for path in written:
        click.echo(f"wrote {path}")


@main.command()
@click.option("--corners", default="typ,slow", show_default=True, help=CORNERS_HELP)
@click.option("--config", default="central", show_default=True)
@click.option("--cell", "only", multiple=True, help="characterise only this cell of the configuration (repeatable)")
@click.option("--out", default="build", show_default=True, type=click.Path())
@click.option("-j", "--jobs", default=os.cpu_count(), show_default=True, type=click.IntRange(min=1))
@click.option("--template", "template_name", default="sg13g2_dh", show_default=True)
def lib(corners, config, only, out, jobs, template_name):
    """Extract and characterise a configuration's cells into Liberty.

    Each cell gets OUT/lib/CORNER/CELL.lib, and each corner OUT/lib/ixfold_CORNER.lib, one library of every
    cell characterised, for users; signoff compares only the first.
    """
    corners = _corners(corners)
    names = _selected(config, only)
    template, cells = _cells([(*RELEASE[name], name) for name in names], template_name, simulating=True)
    logic = [cell for cell in cells if cell.circuit.family != "tap"]
    merged = [MERGED.format(corner=corner) for corner in corners] if logic else []
    _check_paths(out, [*_view_files(cells, corners, verilog=False), *merged], _work_folders(cells, corners))

    # The Verilog waits for make views, since it reads the committed Liberty that this command feeds.
    total = 0
    characterised = {corner: [] for corner in corners}
    with _staging(out) as staging:
        _layout(cells, template, staging, verilog=False)
        for cell in logic:
            netlist = _extract(cell, staging, out, jobs)
            for corner, result in _characterise(cell, corners, netlist, staging, out, jobs).items():
                characterised[corner].append(result)
                total += result.analyses
        try:
            for corner, path in zip(corners, merged):
                write_merged_liberty(characterised[corner], staging / path)
        except LibertyError as error:
            raise click.ClickException(f"merged library: {error}")
        written = _publish(staging, out)
    for path in written:
        click.echo(f"wrote {path}")
    click.echo(f"{total} analyses in all")
    for corner, path in zip(corners, merged):
        click.echo(f"merged {Path(out) / path}: {', '.join(result.cell for result in characterised[corner])}")


@main.command()
@click.option("--cells", default="ixf_icg_8,ixf_dlh_4,ixf_ckmux2_8", show_default=True)
@click.option("--corners", default="typ,slow", show_default=True, help=CORNERS_HELP)
@click.option("--out", default="reports/compare.md", show_default=True, type=click.Path())
@click.option("--build", "build_dir", default="build/compare", show_default=True, type=click.Path())
@click.option("-j", "--jobs", default=2, show_default=True, type=click.IntRange(min=1))
def compare(cells, corners, out, build_dir, jobs):
    """Compare our cells with the kit composites they replace.

    Both are extracted and simulated at each corner, and the table goes to OUT.
    """
    command = ["ixfold compare"]
    for option, value, default in (("--cells", cells, "ixf_icg_8,ixf_dlh_4,ixf_ckmux2_8"),
                                   ("--corners", corners, "typ,slow"), ("--out", out, "reports/compare.md"),
                                   ("--build", build_dir, "build/compare"), ("-j", jobs, 2)):
        if value != default:
            command.append(f"{option} {value}")
    chosen = _corners(corners)
    _kit(simulating=True)
    _check_paths(Path(out).parent, [Path(out).name])
    _check_paths(build_dir)
    try:
        found = study.run([name for name in cells.split(",") if name], chosen, out, build_dir,
                          " ".join(command), jobs=jobs, progress=click.echo)
    except (study.CompareError, SpiceError, lef_writer.LefError, RevisionError) as error:
        raise click.ClickException(str(error))
    total = sum(len(listed) for listed in found.values())
    click.echo(f"wrote {out} with {total} misses")
    for cell, listed in found.items():
        for figure, corner, ours, kit in listed:
            where = f" at {corner}" if corner else ""
            click.echo(f"miss: {cell} {figure.heading}{where}: {ours:.{figure.digits}f} against "
                       f"{kit:.{figure.digits}f}")


@main.command()
def area():
    """Print the paper's area accounting and our stage's bands.

    The accounting stands beside the paper's figures for comparison, never as a pass mark. The
    stage's bands are predicted from the rule table for the clock gate at drives 4, 8 and 16.
    """
    try:
        lines = [*accounting.paper_lines(), "", *accounting.stage_lines()]
    except accounting.AccountingError as error:
        raise click.ClickException(str(error))
    for line in lines:
        click.echo(line)


if __name__ == "__main__":
    sys.exit(main())
