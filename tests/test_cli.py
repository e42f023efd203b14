import dataclasses
import errno
import os
import re
import subprocess
import sys
from pathlib import Path

import click
import pytest
from click.testing import CliRunner
from test_liberty import load as load_characterised

from ixfold import Template, cli, icg
from ixfold.cell import DRAWN_STYLES, FAMILIES, Cell, default_drive
from ixfold.characterise.liberty import read_liberty
from ixfold.characterise.model import Corner
from ixfold.cli import main

VIEWS = ["cdl/{0}.cdl", "gds/{0}.gds", "lef/{0}.lef", "lef/ixfold_site.lef", "verilog/{0}.v"]
CHARACTERISED = ["extracted/{0}.spice", "lib/typ/{0}.lib"]


def _run(args, env=None):
    return CliRunner().invoke(main, args, env=env)


# the clock gate is extracted and characterised at typ, which takes about half a minute
@pytest.mark.parametrize("args, cell, views", [
    (["cell", "icg", "--drive", "8", "--style", "drain-inner", "-j", "2"], "ixf_icg_8", VIEWS + CHARACTERISED),
    (["cell", "tap"], "ixf_tap_dh", VIEWS),
])
def test_cell_writes_views(tmp_path, args, cell, views):
    out = tmp_path / "build"
    result = _run([*args, "--out", str(out)])
    assert result.exit_code == 0, result.output
    expected = [out / view.format(cell) for view in views]
    assert all(path.is_file() for path in expected)
    written = [line for line in result.output.splitlines() if line.startswith("wrote ")]
    assert sorted(written) == sorted(f"wrote {path}" for path in expected)


@pytest.mark.parametrize("args, message", [
    (["cell", "foo"], "unknown family foo"),
    (["cell", "icg", "--style", "zigzag"], "unknown style zigzag"),
    (["cell", "icg", "--drive", "7"], "icg offers drives 4, 8, 16, not 7"),
    (["cell", "icg", "--template", "nokit"], "unknown template nokit"),
    (["build", "--config", "nokit"], "unknown configuration nokit"),
    (["build", "--cell", "nokit_cell"], "nokit_cell not in configuration central"),
])
def test_bad_input_writes_nothing(tmp_path, args, message):
    out = tmp_path / "build"
    result = _run([*args, "--out", str(out)])
    assert result.exit_code != 0
    assert len(result.output.splitlines()) == 1
    assert message in result.output
    assert not out.exists()


@pytest.mark.parametrize("env", [{"PDK_ROOT": None}, {"PDK_ROOT": "nokit"}])
def test_missing_kit_writes_nothing(tmp_path, env):
    out = tmp_path / "build"
    result = _run(["cell", "icg", "--out", str(out)], env=env)
    assert result.exit_code != 0
    assert len(result.output.splitlines()) == 1
    assert "PDK_ROOT" in result.output
    assert not out.exists()


def test_unbuilt_style_writes_nothing(tmp_path):
    out = tmp_path / "build"
    result = _run(["cell", "icg", "--style", "tap-split", "--out", str(out)])
    assert result.exit_code != 0
    assert "not built yet" in result.output
    assert not out.exists()


def test_build_of_one_cell_writes_only_its_views(tmp_path):
    out = tmp_path / "build"
    result = _run(["build", "--cell", "ixf_tap_dh", "--out", str(out)])
    assert result.exit_code == 0, result.output
    written = sorted(path.relative_to(out).as_posix() for path in out.rglob("*") if path.is_file())
    assert written == sorted(view.format("ixf_tap_dh") for view in VIEWS)


def test_default_drive_is_eight_or_the_family_s_only_one():
    assert [default_drive(family) for family in ("icg", "ckmux2", "dlh")] == [8, 8, 4]


# stand-ins for extraction and characterisation

CASES = Path(__file__).parent / "cases"
DUMPS = {("icg", 8): "liberty_icg8_typ.json", ("dlh", 4): "cli_dlh4_typ.json", ("ckmux2", 8): "cli_ckmux8_typ.json"}
SLOW = Corner("slow", "ss", 1.08, 125)


@pytest.fixture
def simulated(monkeypatch):
    """Extraction and characterisation stood in by dumps of earlier runs at typ; returns the cells they were asked for.

    A slow result is the typical one relabelled, which is enough for the files that the commands write.
    """
    asked = []

    def extract_cell(cell, views, folder, logs, jobs=2, kit_cells=()):
        asked.append(("extract", cell))
        Path(folder).mkdir(parents=True, exist_ok=True)
        netlist = Path(folder) / f"{cell}.spice"
        netlist.write_text(f"* stand-in for {cell}\n")
        return {cell: netlist}

    def characterise(self, corner, netlist, folder, jobs=1, progress=None):
        asked.append(("characterise", self.name, corner))
        result = load_characterised(CASES / DUMPS[(self.circuit.family, self.circuit.drive)])
        return dataclasses.replace(result, cell=self.name, corner=result.corner if corner == "typ" else SLOW)

    monkeypatch.setattr(cli, "extract_cell", extract_cell)
    monkeypatch.setattr(Cell, "characterise", characterise)
    return asked


def _snapshot(folder):
    """Every path below folder with its bytes (None for a folder), or None if folder is absent."""
    folder = Path(folder)
    if not folder.exists():
        return None
    return {path.relative_to(folder).as_posix(): path.read_bytes() if path.is_file() else None
            for path in sorted(folder.rglob("*"))}


def _refused(result, message):
    """One click error line naming message, a non-zero exit and no traceback."""
    assert result.exit_code != 0
    assert isinstance(result.exception, SystemExit), result.exception
    assert result.output.splitlines() == [result.output.splitlines()[-1]], result.output
    assert result.output.startswith("Error: ")
    assert message in result.output, result.output


# any folder

def test_cell_outside_the_clone_writes_five_views(tmp_path):
    # the typical corner only, which takes about half a minute
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    process = subprocess.run([sys.executable, "-m", "ixfold.cli", "cell", "icg", "--drive", "8", "--out", "out",
                              "-j", "4"], cwd=elsewhere, capture_output=True, text=True)
    assert process.returncode == 0, process.stdout + process.stderr
    assert "Traceback" not in process.stderr
    for view in ("gds/{0}.gds", "cdl/{0}.cdl", "lef/{0}.lef", "verilog/{0}.v", "lib/typ/{0}.lib"):
        path = elsewhere / "out" / view.format("ixf_icg_8")
        assert path.is_file(), path
        assert f"wrote out/{view.format('ixf_icg_8')}" in process.stdout.splitlines()


def test_write_views_outside_the_clone(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    written = icg(Template.load("sg13g2_dh"), drive=8).write_views("views")
    assert [path.as_posix() for path in written] == [f"views/{view}" for view in
                                                      ("gds/ixf_icg_8.gds", "cdl/ixf_icg_8.cdl", "lef/ixf_icg_8.lef",
                                                       "verilog/ixf_icg_8.v")]
    assert all(path.is_file() for path in written)


# paths checked before any run

def test_out_below_a_file_is_refused_before_any_run(tmp_path, simulated):
    (tmp_path / "notes").write_text("a file\n")
    before = _snapshot(tmp_path)
    _refused(_run(["cell", "icg", "--drive", "8", "--out", str(tmp_path / "notes" / "x")]),
             f"{tmp_path / 'notes'} is a file, where a folder must go")
    assert _snapshot(tmp_path) == before
    assert simulated == []


def test_out_on_a_read_only_file_system_is_refused_before_any_run(tmp_path, simulated, monkeypatch):
    # Tests run as root, for whom a folder's mode bits grant everything, so the file system's answers are
    # stood in: writes below readonly fail as they would on a read-only mount.
    readonly = tmp_path / "readonly"
    readonly.mkdir()
    access, mkdir = os.access, os.mkdir

    def refused_access(path, mode, *args, **kwargs):
        if Path(path).is_relative_to(readonly) and mode & os.W_OK:
            return False
        return access(path, mode, *args, **kwargs)

    def refused_mkdir(path, *args, **kwargs):
        if Path(path).is_relative_to(readonly):
            raise OSError(errno.EROFS, os.strerror(errno.EROFS), str(path))
        return mkdir(path, *args, **kwargs)

    monkeypatch.setattr(os, "access", refused_access)
    monkeypatch.setattr(os, "mkdir", refused_mkdir)
    before = _snapshot(tmp_path)
    _refused(_run(["cell", "icg", "--drive", "8", "--out", str(readonly / "build")]),
             f"{readonly} is not writable")
    assert _snapshot(tmp_path) == before
    assert simulated == []


def test_build_over_a_file_where_a_folder_goes_keeps_the_previous_set(tmp_path):
    out = tmp_path / "build"
    (out / "gds").mkdir(parents=True)
    (out / "gds" / "ixf_icg_8.gds").write_bytes(b"previous")
    (out / "lef").write_text("a file\n")
    before = _snapshot(out)
    _refused(_run(["build", "--out", str(out)]), f"{out / 'lef'} is a file, where a folder must go")
    assert _snapshot(out) == before


def test_failed_move_puts_the_previous_views_back(tmp_path):
    out, staging = tmp_path / "build", tmp_path / "staging"
    for view in ("cdl/ixf_icg_8.cdl", "gds/ixf_icg_8.gds", "verilog/ixf_icg_8.v"):
        (staging / view).parent.mkdir(parents=True, exist_ok=True)
        (staging / view).write_text("new\n")
    for view in ("cdl/ixf_icg_8.cdl", "gds/ixf_icg_8.gds"):
        (out / view).parent.mkdir(parents=True, exist_ok=True)
        (out / view).write_text("previous\n")

    # a file where the last view's folder must go, made after the checks
    (out / "verilog").write_text("a file\n")
    before = _snapshot(out)
    with pytest.raises(click.ClickException, match="keeps its previous ones"):
        cli._publish(staging, out)
    assert _snapshot(out) == before


def test_empty_kit_is_refused_before_any_run(tmp_path, simulated):
    kit = tmp_path / "kit"
    (kit / "ihp-sg13g2").mkdir(parents=True)
    out = tmp_path / "build"
    _refused(_run(["cell", "icg", "--drive", "8", "--out", str(out)], env={"PDK_ROOT": str(kit)}),
             f"the kit under PDK_ROOT ({kit / 'ihp-sg13g2'}) has no libs.tech/ngspice/models/cornerMOSlv.lib")
    assert not out.exists()
    assert simulated == []


def test_failed_extraction_keeps_its_log_under_out(tmp_path, monkeypatch):
    # a signoff that writes a log and fails, as it does when Magic stops early
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "signoff"
    fake.write_text('#!/bin/sh\nwhile [ "$1" != "--out" ]; do shift; done\nmkdir -p "$2/cells"\n'
                    'echo "Error: the cell was not read" > "$2/cells/extract.log"\n'
                    'echo "FAIL  ixf_icg_8: magic stopped early; see $2/cells/extract.log"\nexit 1\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "build"
    logs = out / "char" / "signoff" / "ixf_icg_8"
    _refused(_run(["cell", "icg", "--drive", "8", "--out", str(out)]), f"(logs in {logs})")
    assert (logs / "cells" / "extract.log").read_text() == "Error: the cell was not read\n"
    assert sorted(_snapshot(out)) == ["char", "char/signoff", "char/signoff/ixf_icg_8",
                                      "char/signoff/ixf_icg_8/cells", "char/signoff/ixf_icg_8/cells/extract.log"]


def test_failed_ngspice_run_keeps_its_log_under_out(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text('#!/bin/sh\necho "Error: the deck was not read"\nexit 1\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "build"
    result = _run(["cell", "icg", "--drive", "8", "--out", str(out), "-j", "1"])
    assert result.exit_code != 0
    assert isinstance(result.exception, SystemExit), result.exception
    found = re.search(r"^Error: ixf_icg_8 at typ: (\S+\.log)", result.output, re.MULTILINE)
    assert found, result.output
    log = Path(found.group(1))
    assert log.is_relative_to(out / "char" / "typ" / "ixf_icg_8")
    assert "Error: the deck was not read" in log.read_text()
    assert sorted(path.name for path in out.iterdir()) == ["char"]


# ixfold lib

def test_lib_writes_chosen_cells_and_a_merged_library(tmp_path, simulated):
    out = tmp_path / "out"
    result = _run(["lib", "--cell", "ixf_icg_8", "--cell", "ixf_dlh_4", "--cell", "ixf_ckmux2_8", "--corners", "typ",
                   "--out", str(out), "-j", "1"])
    assert result.exit_code == 0, result.output
    cells = ["ixf_icg_8", "ixf_dlh_4", "ixf_ckmux2_8"]
    assert [entry for entry in simulated if entry[0] == "characterise"] == [("characterise", cell, "typ")
                                                                          for cell in cells]

    written = sorted(line[len("wrote "):] for line in result.output.splitlines() if line.startswith("wrote "))
    files = sorted(path.relative_to(out).as_posix() for path in out.rglob("*") if path.is_file())
    assert written == [str(out / name) for name in files]
    assert "lib/ixfold_typ.lib" in files
    assert not any(name.startswith("lib/typ/ixfold") for name in files)
    assert result.output.splitlines()[-1] == f"merged {out / 'lib' / 'ixfold_typ.lib'}: {', '.join(cells)}"

    merged = read_liberty(out / "lib" / "ixfold_typ.lib")
    assert merged.arguments == ["ixfold_typ_1p20V_25C"]
    assert [group.arguments[0] for group in merged.find("cell")] == cells
    for cell in cells:
        own = read_liberty(out / "lib" / "typ" / f"{cell}.lib").find("cell", cell)[0]
        assert [pin.arguments for pin in merged.find("cell", cell)[0].find("pin")] == \
            [pin.arguments for pin in own.find("pin")]
    header = read_liberty(out / "lib" / "typ" / "ixf_icg_8.lib").attributes
    assert {name: value for name, value in merged.attributes.items() if name != "default_operating_conditions"} == \
        {name: value for name, value in header.items() if name != "default_operating_conditions"}


@pytest.mark.parametrize("args, message", [
    (["--cell", "nokit_cell"], "nokit_cell not in configuration central"),
    (["--config", "nokit"], "unknown configuration nokit"),
    (["--corners", "typ;slow"], "unknown corners 'typ;slow'"),
])
def test_lib_refuses_bad_input(tmp_path, simulated, args, message):
    out = tmp_path / "out"
    _refused(_run(["lib", *args, "--out", str(out)]), message)
    assert not out.exists()
    assert simulated == []


# study styles

def test_study_style_is_named_apart_from_the_release_cell():
    template = Template.load("sg13g2_dh")
    assert Cell(template, "ckmux2", 8, "finger").name == "ixf_ckmux2_8_finger"
    assert Cell(template, "icg", 4, "finger").name == "ixf_icg_4_finger"
    assert Cell(template, "ckmux2", 8, "drain-inner").name == "ixf_ckmux2_8"
    assert Cell(template, "ckmux2", 8, "finger", name="ixf_ckmux2_8").name == "ixf_ckmux2_8"


def test_study_style_leaves_the_release_cell(tmp_path, simulated):
    out = tmp_path / "build"
    release = out / "gds" / "ixf_ckmux2_8.gds"
    release.parent.mkdir(parents=True)
    release.write_bytes(b"release")
    result = _run(["cell", "ckmux2", "--drive", "8", "--style", "finger", "--out", str(out), "-j", "1"])
    assert result.exit_code == 0, result.output
    assert release.read_bytes() == b"release"
    for view in ("gds/{0}.gds", "cdl/{0}.cdl", "lef/{0}.lef", "verilog/{0}.v", "lib/typ/{0}.lib",
                 "extracted/{0}.spice"):
        assert (out / view.format("ixf_ckmux2_8_finger")).is_file(), view
    assert not any("wrote" in line and "ixf_ckmux2_8." in line for line in result.output.splitlines())
    assert "module ixf_ckmux2_8_finger" in (out / "verilog" / "ixf_ckmux2_8_finger.v").read_text()


# options and help

@pytest.mark.parametrize("corners, expected", [
    ("typ, slow", ["typ", "slow"]),
    ("typ,slow", ["typ", "slow"]),
    ("both", ["typ", "slow"]),
    ("typ", ["typ"]),
])
def test_corners_as_the_help_says(tmp_path, simulated, corners, expected):
    out = tmp_path / "out"
    result = _run(["lib", "--cell", "ixf_icg_8", "--corners", corners, "--out", str(out), "-j", "1"])
    assert result.exit_code == 0, result.output
    assert sorted(path.name for path in (out / "lib").iterdir() if path.is_dir()) == sorted(expected)
    assert sorted(path.name for path in (out / "lib").glob("ixfold_*.lib")) == sorted(f"ixfold_{corner}.lib"
                                                                                   for corner in expected)


@pytest.mark.parametrize("corners", ["typ;slow", "fast", ""])
def test_unknown_corners_are_refused(tmp_path, simulated, corners):
    out = tmp_path / "out"
    _refused(_run(["cell", "icg", "--corners", corners, "--out", str(out)]), f"unknown corners {corners!r}")
    assert not out.exists()
    assert simulated == []


def test_help_has_a_one_line_summary():
    lines = _run(["--help"]).output.splitlines()
    assert lines[1] == "" and lines[2].strip() and lines[3] == ""


def test_cell_help_lists_every_family_with_its_drives_and_styles():
    text = _run(["cell", "--help"]).output
    lines = [line.split() for line in text.splitlines()]
    for family, (circuit_module, _) in FAMILIES.items():
        found = [line for line in lines if line[:1] == [family]]
        assert len(found) == 1, family
        if family == "tap":
            assert found[0] == ["tap", "no", "drive", "or", "style"]
            continue
        drives = ", ".join(str(drive) for drive in circuit_module.DRIVES)
        assert " ".join(found[0]) == f"{family} drives {drives}; styles {', '.join(DRAWN_STYLES[family])}"
