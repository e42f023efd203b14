import tomllib
from pathlib import Path

import pytest

from ixfold.library import CONFIGS, RELEASE
from ixfold.spice import ONE_CELL

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff"
SITE_VIEWS = {"ixfold_site"}

# keys that change what signoff extract writes, by table
EXTRACTION = {None: ("kind", "kit"), "library": ("parasitics", "extracted", "mag_path"), "spice": None}


def _config(name):
    return tomllib.loads((SIGNOFF / f"{name}.toml").read_text())


def _with_includes(path):
    """A configuration with its included files' keys added, as signoff reads it from the project's root."""
    config = tomllib.loads(Path(path).read_text())
    for included in [config["include"]] if "include" in config else []:
        for key, value in _with_includes(ROOT / included).items():
            config.setdefault(key, value)
    return config


def extraction_settings(config):
    settings = {}
    for table, keys in EXTRACTION.items():
        values = config if table is None else config.get(table, {})
        for key in keys if keys is not None else sorted(values):
            settings[(table, key)] = values.get(key)
    return settings


def test_one_cell_extracts_as_central_does():
    ours, central = _with_includes(ONE_CELL), _with_includes(SIGNOFF / "central.toml")
    assert extraction_settings(ours) == extraction_settings(central)
    assert extraction_settings(ours)[(None, "kit")] == "ihp-sg13g2"


def test_differing_extraction_setting_is_found():
    central = _with_includes(SIGNOFF / "central.toml")
    changed = {**central, "library": {**central["library"], "parasitics": "rc"}}
    assert extraction_settings(changed) != extraction_settings(central)


def test_one_cell_is_package_data_only():
    assert ONE_CELL.is_file()
    assert ONE_CELL.is_relative_to(ROOT / "ixfold")
    copies = [path for path in ROOT.rglob("cell.toml") if "build" not in path.relative_to(ROOT).parts]
    assert copies == [ONE_CELL]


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
