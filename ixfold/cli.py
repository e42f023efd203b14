"""Command line: ixfold cell, ixfold build, ixfold lib, ixfold compare."""

import os
import shutil
import sys
import tempfile
from pathlib import Path

import click

from . import compare as study
from . import lef as lef_writer
from .cell import Cell, CellError, default_drive
from .characterise.engine import cpu_seconds
from .characterise.liberty import LibertyError, write_liberty
from .library import CONFIGS, RELEASE
from .spice import CORNERS, SpiceError, extract
from .template import Template, TemplateError
from .verilog import VerilogError

# serves signoff extract for a cell that no sign-off configuration lists
ONE_CELL = "signoff/cell.toml"

# folders of views, as against the extraction logs and characterisation runs beside them
VIEWS = ("gds", "cdl", "lef", "verilog", "lib", "extracted")


def _kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise click.ClickException("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    if not (Path(root) / "ihp-sg13g2").is_dir():
        raise click.ClickException(f"no ihp-sg13g2 kit under PDK_ROOT ({root})")


def _corners(text):
    corners = [name for name in text.split(",") if name]
    unknown = [name for name in corners if name not in CORNERS]
    if unknown or not corners:
        raise click.ClickException(f"unknown corners {text!r}; known corners: {', '.join(CORNERS)}")
    return corners


def _publish(staging, out):
    """Move finished views into place only once every writer has run."""
    written = []
    for source in sorted(Path(staging).rglob("*")):
        if source.is_file():
            target = Path(out) / source.relative_to(staging)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.move(str(source), target)
            if target.relative_to(out).parts[0] in VIEWS:
                written.append(target)
    return written


def _cells(specs, template_name):
    _kit()
    try:
        template = Template.load(template_name)
        return template, [Cell(template, family, drive, style, name=name) for family, drive, style, name in specs]
    except (TemplateError, CellError, ValueError) as error:
        raise click.ClickException(str(error))


def _layout(cells, template, folder, verilog=True):
    try:
        for cell in cells:
            cell.write_views(folder, verilog=verilog)
        site = Path(folder) / "lef" / "ixfold_site.lef"
        lef_writer.write_site_lef(site, name=template.site.name, width=template.site.width,
                                  height=template.site.height)
    except (CellError, ValueError, lef_writer.LefError) as error:
        raise click.ClickException(str(error))


def _extract(config, cells, logs, folder, jobs, variables=()):
    try:
        return extract(config, cells, logs, folder, jobs, variables)
    except SpiceError as error:
        raise click.ClickException(str(error))


def _characterise(cell, corners, netlist, folder, char, jobs):
    """Liberty of cell at each corner under folder/lib; returns the transient analyses run."""
    total = 0
    for corner in corners:
        def progress(text):
            click.echo(f"{cell.name} at {corner}: {text}")

        start = cpu_seconds()
        try:
            result = cell.characterise(corner, netlist, Path(char) / corner / cell.name, jobs, progress)
            write_liberty(result, Path(folder) / "lib" / corner / f"{cell.name}.lib")
        except (SpiceError, LibertyError) as error:
            raise click.ClickException(f"{cell.name} at {corner}: {error}")
        click.echo(f"{cell.name} at {corner}: {result.analyses} analyses, {cpu_seconds() - start:.1f} s CPU")
        total += result.analyses
    return total


@click.group()
def main():
    pass


@main.command()
@click.argument("family")
@click.option("--drive", type=int, default=None, help="drive strength (default 8, or the family's only one)")
@click.option("--style", default="drain-inner", show_default=True, help="finger, drain-inner or tap-split")
@click.option("--out", default="build", show_default=True, type=click.Path(file_okay=False))
@click.option("--template", "template_name", default="sg13g2_dh", show_default=True)
@click.option("--name", default=None, help="cell name (default: the family's, such as ixf_icg_8 or ixf_tap_dh)")
@click.option("--corners", default="typ", show_default=True, help="typ, slow or both; typ gives the Verilog")
@click.option("-j", "--jobs", default=os.cpu_count(), show_default=True, type=click.IntRange(min=1))
def cell(family, drive, style, out, template_name, name, corners, jobs):
    """Build one cell: GDS, CDL, LEF, extraction, Liberty and Verilog."""
    if family == "tap":
        drive, style = 1, "none"
    elif drive is None:
        drive = default_drive(family)
    corners = _corners(corners)
    if "typ" not in corners:
        raise click.ClickException("--corners must hold typ, whose Liberty gives the Verilog its delays")
    template, (made,) = _cells([(family, drive, style, name)], template_name)
    with tempfile.TemporaryDirectory() as staging:
        _layout([made], template, staging, verilog=False)
        liberty = None
        if family != "tap":
            netlists = _extract(ONE_CELL, [made.name], Path(staging) / "char" / "signoff",
                                Path(staging) / "extracted", jobs, [("cell", made.name), ("views", staging)])
            _characterise(made, corners, netlists[made.name], staging, Path(staging) / "char", jobs)
            liberty = Path(staging) / "lib" / "typ" / f"{made.name}.lib"
        verilog = Path(staging) / "verilog" / f"{made.name}.v"
        verilog.parent.mkdir()
        try:
            made.write_verilog(verilog, liberty)
        except VerilogError as error:
            raise click.ClickException(str(error))
        for path in _publish(staging, out):
            click.echo(f"wrote {path}")


@main.command()
@click.option("--config", default="central", show_default=True)
@click.option("--cell", "only", multiple=True, help="build only this cell of the configuration (repeatable)")
@click.option("--out", default="build", show_default=True, type=click.Path(file_okay=False))
@click.option("--template", "template_name", default="sg13g2_dh", show_default=True)
def build(config, only, out, template_name):
    """Build every cell of a sign-off configuration, with its Verilog from the committed Liberty."""
    if config not in CONFIGS:
        raise click.ClickException(f"unknown configuration {config}; known: {', '.join(sorted(CONFIGS))}")
    unknown = [name for name in only if name not in CONFIGS[config]]
    if unknown:
        raise click.ClickException(f"{', '.join(unknown)} not in configuration {config}; "
                                   f"its cells: {', '.join(CONFIGS[config])}")
    names = [name for name in CONFIGS[config] if not only or name in only]
    template, cells = _cells([(*RELEASE[name], name) for name in names], template_name)
    with tempfile.TemporaryDirectory() as staging:
        _layout(cells, template, staging)
        for path in _publish(staging, out):
            click.echo(f"wrote {path}")


@main.command()
@click.option("--corners", default="typ,slow", show_default=True)
@click.option("--config", default="central", show_default=True)
@click.option("-j", "--jobs", default=os.cpu_count(), show_default=True, type=click.IntRange(min=1))
@click.option("--template", "template_name", default="sg13g2_dh", show_default=True)
def lib(corners, config, jobs, template_name):
    """Extract and characterise every cell of a sign-off configuration into build/lib/CORNER/CELL.lib."""
    if config not in CONFIGS:
        raise click.ClickException(f"unknown configuration {config}; known: {', '.join(sorted(CONFIGS))}")
    corners = _corners(corners)
    template, cells = _cells([(*RELEASE[name], name) for name in CONFIGS[config]], template_name)

    # The Verilog waits for make views, since it reads the committed Liberty that this command feeds.
    with tempfile.TemporaryDirectory() as staging:
        _layout(cells, template, staging, verilog=False)
        for path in _publish(staging, "build"):
            click.echo(f"wrote {path}")

    logic = [cell for cell in cells if cell.circuit.family != "tap"]
    netlists = _extract(f"signoff/{config}.toml", [cell.name for cell in logic], "build/char/signoff",
                        "build/extracted", jobs)
    total = 0
    for cell in logic:
        total += _characterise(cell, corners, netlists[cell.name], "build", "build/char", jobs)
    click.echo(f"{total} analyses in all")


@main.command()
@click.option("--cells", default="ixf_icg_8,ixf_dlh_4,ixf_ckmux2_8", show_default=True)
@click.option("--corners", default="typ,slow", show_default=True)
@click.option("--out", default="reports/compare.md", show_default=True, type=click.Path(dir_okay=False))
@click.option("--build", "build_dir", default="build/compare", show_default=True, type=click.Path(file_okay=False))
@click.option("-j", "--jobs", default=2, show_default=True, type=click.IntRange(min=1))
def compare(cells, corners, out, build_dir, jobs):
    """Compare our cells with the kit composites they replace, after extraction."""
    command = ["ixfold compare"]
    for option, value, default in (("--cells", cells, "ixf_icg_8,ixf_dlh_4,ixf_ckmux2_8"),
                                   ("--corners", corners, "typ,slow"), ("--out", out, "reports/compare.md"),
                                   ("--build", build_dir, "build/compare"), ("-j", jobs, 2)):
        if value != default:
            command.append(f"{option} {value}")
    try:
        found = study.run([name for name in cells.split(",") if name], _corners(corners), out, build_dir,
                          " ".join(command), jobs=jobs, progress=click.echo)
    except (study.CompareError, SpiceError) as error:
        raise click.ClickException(str(error))
    total = sum(len(listed) for listed in found.values())
    click.echo(f"wrote {out} with {total} misses")
    for cell, listed in found.items():
        for figure, corner, ours, kit in listed:
            where = f" at {corner}" if corner else ""
            click.echo(f"miss: {cell} {figure.heading}{where}: {ours:.{figure.digits}f} against "
                       f"{kit:.{figure.digits}f}")


if __name__ == "__main__":
    sys.exit(main())
