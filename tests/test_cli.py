import pytest
from click.testing import CliRunner

from ixfold.cell import default_drive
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
