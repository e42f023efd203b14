import pytest
from click.testing import CliRunner

from ixfold.cli import main

VIEWS = ["cdl/{0}.cdl", "gds/{0}.gds", "lef/{0}.lef", "lef/ixfold_site.lef", "verilog/{0}.v"]


def _run(args, env=None):
    return CliRunner().invoke(main, args, env=env)


@pytest.mark.parametrize("args, cell", [
    (["cell", "icg", "--drive", "8", "--style", "drain-inner"], "ixf_icg_8"),
    (["cell", "tap"], "ixf_tap_dh"),
])
def test_cell_writes_views(tmp_path, args, cell):
    out = tmp_path / "build"
    result = _run([*args, "--out", str(out)])
    assert result.exit_code == 0, result.output
    expected = [out / view.format(cell) for view in VIEWS]
    assert all(path.is_file() for path in expected)
    assert sorted(result.output.splitlines()) == sorted(f"wrote {path}" for path in expected)


@pytest.mark.parametrize("args, message", [
    (["cell", "foo"], "unknown family foo"),
    (["cell", "icg", "--style", "zigzag"], "unknown style zigzag"),
    (["cell", "icg", "--drive", "7"], "icg offers drives 4, 8, 16, not 7"),
    (["cell", "icg", "--template", "nokit"], "unknown template nokit"),
    (["build", "--config", "nokit"], "unknown configuration nokit"),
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
