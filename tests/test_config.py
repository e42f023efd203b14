import tomllib
from pathlib import Path

import pytest

from ixfold.library import CONFIGS, RELEASE

SIGNOFF = Path(__file__).resolve().parent.parent / "signoff"
SITE_VIEWS = {"ixfold_site"}


def _config(name):
    return tomllib.loads((SIGNOFF / f"{name}.toml").read_text())


def _rebuilt_cells(config):
    names = set()
    for entry in config.get("rebuilt", []):
        for path in (entry["committed"], entry["built"]):
            names.add(Path(path).stem)
    return names


def foreign_views(config):
    """Rebuilt views that belong to no cell of the configuration."""
    own = set(config["library"]["cells"]) | SITE_VIEWS
    return sorted(_rebuilt_cells(config) - own)


@pytest.mark.parametrize("name", sorted(CONFIGS))
def test_config_cells_match_the_build(name):
    assert _config(name)["library"]["cells"] == CONFIGS[name]
    assert set(CONFIGS[name]) <= set(RELEASE)


@pytest.mark.parametrize("name", sorted(CONFIGS))
def test_rebuilt_views_are_own_cells_only(name):
    assert foreign_views(_config(name)) == []


def test_foreign_view_is_found():
    config = _config("central")
    config["rebuilt"].append({"committed": "views/cdl/ixf_dll_4.cdl", "built": "build/cdl/ixf_dll_4.cdl"})
    assert foreign_views(config) == ["ixf_dll_4"]


@pytest.mark.parametrize("name", sorted(CONFIGS))
def test_every_cell_view_is_rebuilt(name):
    config = _config(name)
    rebuilt = {entry["committed"] for entry in config["rebuilt"]}
    for cell in config["library"]["cells"]:
        for view in (f"views/cdl/{cell}.cdl", f"views/lef/{cell}.lef"):
            assert view in rebuilt, view
