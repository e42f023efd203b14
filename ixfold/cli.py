"""Command line: ixfold cell, ixfold build, ixfold compare."""

import os
import shutil
import sys
import tempfile
from pathlib import Path

import click

from . import compare as study
from . import lef as lef_writer
from .cell import Cell, CellError
from .library import CONFIGS, RELEASE
from .spice import SpiceError
from .template import Template, TemplateError


def _kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise click.ClickException("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    if not (Path(root) / "ihp-sg13g2").is_dir():
        raise click.ClickException(f"no ihp-sg13g2 kit under PDK_ROOT ({root})")


def _publish(staging, out):
    """Move finished views into place only once every writer has run."""
    written = []
    for source in sorted(Path(staging).rglob("*")):
        if source.is_file():
            target = Path(out) / source.relative_to(staging)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.move(str(source), target)
            written.append(target)
    return written


def _build(cells, template_name, out):
    _kit()
    try:
        template = Template.load(template_name)
    except TemplateError as error:
        raise click.ClickException(str(error))
    with tempfile.TemporaryDirectory() as staging:
        try:
            for family, drive, style, name in cells:
                Cell(template, family, drive, style, name=name).write_views(staging)
            site = Path(staging) / "lef" / "ixfold_site.lef"
            lef_writer.write_site_lef(site, name=template.site.name, width=template.site.width,
                                      height=template.site.height)
        except (CellError, ValueError, lef_writer.LefError) as error:
            raise click.ClickException(str(error))
        return _publish(staging, out)


@click.group()
def main():
    pass


@main.command()
@click.argument("family")
@click.option("--drive", type=int, default=None, help="drive strength (default 8)")
@click.option("--style", default="drain-inner", show_default=True, help="finger, drain-inner or tap-split")
@click.option("--out", default="build", show_default=True, type=click.Path(file_okay=False))
@click.option("--template", "template_name", default="sg13g2_dh", show_default=True)
@click.option("--name", default=None, help="cell name (default: the family's, such as ixf_icg_8 or ixf_tap_dh)")
def cell(family, drive, style, out, template_name, name):
    """Build one cell: GDS, CDL, LEF and Verilog."""
    if family == "tap":
        drive, style = 1, "none"
    elif drive is None:
        drive = 8
    for path in _build([(family, drive, style, name)], template_name, out):
        click.echo(f"wrote {path}")


@main.command()
@click.option("--config", default="central", show_default=True)
@click.option("--out", default="build", show_default=True, type=click.Path(file_okay=False))
@click.option("--template", "template_name", default="sg13g2_dh", show_default=True)
def build(config, out, template_name):
    """Build every cell of a sign-off configuration."""
    if config not in CONFIGS:
        raise click.ClickException(f"unknown configuration {config}; known: {', '.join(sorted(CONFIGS))}")
    cells = [(*RELEASE[name], name) for name in CONFIGS[config]]
    for path in _build(cells, template_name, out):
        click.echo(f"wrote {path}")


@main.command()
@click.option("--corners", default="typ,slow", show_default=True)
@click.option("--out", default="reports/compare.md", show_default=True, type=click.Path(dir_okay=False))
@click.option("--build", "build_dir", default="build/compare", show_default=True, type=click.Path(file_okay=False))
@click.option("-j", "--jobs", default=2, show_default=True, type=click.IntRange(min=1))
def compare(corners, out, build_dir, jobs):
    """Compare ixf_icg_8 with the kit's clock gate and buffer after extraction."""
    command = ["ixfold compare"]
    for option, value, default in (("--corners", corners, "typ,slow"), ("--out", out, "reports/compare.md"),
                                   ("--build", build_dir, "build/compare"), ("-j", jobs, 2)):
        if value != default:
            command.append(f"{option} {value}")
    try:
        found = study.run("ixf_icg_8", corners.split(","), out, build_dir, " ".join(command), jobs=jobs,
                          progress=click.echo)
    except (study.CompareError, SpiceError) as error:
        raise click.ClickException(str(error))
    click.echo(f"wrote {out} with {len(found)} misses")
    for figure, corner, ours, kit in found:
        where = f" at {corner}" if corner else ""
        click.echo(f"miss: {figure.heading}{where}: {ours:.{figure.digits}f} against {kit:.{figure.digits}f}")


if __name__ == "__main__":
    sys.exit(main())
