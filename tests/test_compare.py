import shutil
from pathlib import Path

import pytest
from click.testing import CliRunner

from ixfold import compare, spice
from ixfold.cli import main

CASES = Path(__file__).parent / "cases"
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CORNERS = ["typ", "slow"]
FIGURE = {figure.key: figure for figure in compare.FIGURES}


def _kit_cell(name, folder):
    """Copy one kit cell's schematic netlist into folder/NAME.spice, in place of its extraction."""
    lines = (spice.kit_root() / KIT_SPICE).read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / f"{name}.spice").write_text("\n".join(lines[start:end + 1]) + "\n")


def _values(**changes):
    values = {"area_um2": 50.0, "cpin_ff": 5.0, "rise_ps": 300.0, "fall_ps": 290.0, "skew_ps": 10.0,
              "energy_fj": 340.0}
    values.update(changes)
    return {corner: dict(values) for corner in CORNERS}


def _scaled(values, factor):
    return {corner: {key: value * factor for key, value in figures.items()} for corner, figures in values.items()}


@pytest.mark.parametrize("key", sorted(FIGURE))
def test_worse_figure_is_a_miss_and_better_is_not(key):
    kit = _values()
    figure = FIGURE[key]
    assert compare.is_miss(figure, kit["typ"][key] * 1.01, kit["typ"][key])
    assert not compare.is_miss(figure, kit["typ"][key] * 0.99, kit["typ"][key])

    worse = _scaled(kit, 0.9)
    better = _scaled(kit, 0.9)
    for corner in CORNERS:
        worse[corner][key] = kit[corner][key] * 1.01
        better[corner][key] = kit[corner][key] * 0.99
    listed = compare.misses(worse, kit, CORNERS)
    assert [(found.key, ours) for found, _, ours, _ in listed] == [(key, kit["typ"][key] * 1.01)] * (
        2 if figure.per_corner else 1)
    assert compare.misses(better, kit, CORNERS) == []


def test_equal_delay_misses_and_equal_energy_does_not():
    kit = _values()
    assert [figure.key for figure, _, _, _ in compare.misses(kit, kit, CORNERS)] == ["rise_ps"] * 2 + ["fall_ps"] * 2


def test_miss_at_one_corner_only():
    ours = _values()
    ours["slow"]["energy_fj"] = 341.0
    assert [(figure.key, corner) for figure, corner, _, _ in compare.misses(ours, _values(), CORNERS)] == [
        ("rise_ps", "typ"), ("rise_ps", "slow"), ("fall_ps", "typ"), ("fall_ps", "slow"), ("energy_fj", "slow")]


def test_report_lists_every_miss():
    ours = _values(rise_ps=310.0, fall_ps=250.0, energy_fj=300.0)
    text = compare.report("ixfold compare", "abc1234 (dirty)", "ixf_icg_8", ("sg13g2_lgcp_1", "sg13g2_buf_8"),
                          CORNERS, ours, _values(), 160e-15)
    assert text.startswith("# ixf_icg_8 against sg13g2_lgcp_1 + sg13g2_buf_8\n\nMade by `ixfold compare` at commit "
                           "abc1234 (dirty).")
    assert "| ixf_icg_8 | slow | 50.00 | 5.00 | 310.0 | 250.0 | 10.0 | 300.0 |" in text
    assert "| sg13g2_lgcp_1 + sg13g2_buf_8 | typ | 50.00 | 5.00 | 300.0 | 290.0 | 10.0 | 340.0 |" in text
    misses = text.split("## Misses")[1]
    assert "- rise (ps) at typ: 310.0 against 300.0" in misses
    assert "- rise (ps) at slow: 310.0 against 300.0" in misses
    assert "- fall" not in misses and "- energy" not in misses


def test_report_without_misses_says_so():
    ours = _values(rise_ps=200.0, fall_ps=200.0)
    text = compare.report("ixfold compare", "abc1234", "ixf_icg_8", ("sg13g2_lgcp_1", "sg13g2_buf_8"),
                          CORNERS, ours, _values(), 160e-15)
    assert "None. ixf_icg_8 is no worse" in text


def test_lef_area():
    lef = CASES / "compare_two_cells.lef"
    assert compare.lef_area(lef, "cell_a") == pytest.approx(1.44 * 3.78)
    assert compare.lef_area(lef, "cell_b") == pytest.approx(2.4 * 7.56)
    with pytest.raises(compare.CompareError, match="cannot read"):
        compare.lef_area(lef, "cell_garbled")
    with pytest.raises(compare.CompareError, match="no SIZE for nokit"):
        compare.lef_area(lef, "nokit")
    with pytest.raises(compare.CompareError, match="is missing"):
        compare.lef_area(CASES / "nokit.lef", "cell_a")


def test_pin_capacitance_and_energy_match_hand_values(tmp_path):
    # ideal switches draw exactly C V^2 from VDD per cycle, and the clock pin is a bare 5 fF
    extracted = tmp_path / "extracted"
    _kit_cell(compare.DRIVER, extracted)
    shutil.copy(CASES / "compare_switch_as_icg8.spice", extracted / "ixf_icg_8.spice")
    corner = spice.corner("typ")
    values = compare.measure(["ixf_icg_8"], corner, extracted, tmp_path / "run", 160e-15)
    assert values["energy_fj"] == pytest.approx(160 * corner.vdd ** 2, rel=0.02)
    assert values["cpin_ff"] == pytest.approx(5.0, rel=0.02)
    assert values["rise_ps"] > 0 and values["fall_ps"] > 0


def _fake_build(tmp_path, monkeypatch, netlist):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build" / "lef").mkdir(parents=True)
    (tmp_path / "build" / "lef" / "ixf_icg_8.lef").write_text("MACRO ixf_icg_8\n  SIZE 8.16 BY 7.56 ;\nEND ixf_icg_8\n")
    monkeypatch.setattr(compare, "commit", lambda: "abc1234")

    def extract(cells, folder, log_folder):
        for cell in cells:
            if cell == "ixf_icg_8":
                Path(folder).mkdir(parents=True, exist_ok=True)
                shutil.copy(netlist, Path(folder) / "ixf_icg_8.spice")
            else:
                _kit_cell(cell, folder)

    monkeypatch.setattr(compare, "extract", extract)


def test_failed_simulation_fails_the_command(tmp_path, monkeypatch):
    _fake_build(tmp_path, monkeypatch, CASES / "edges_stuck_as_icg8.spice")
    result = CliRunner().invoke(main, ["compare", "--corners", "typ"])
    assert result.exit_code != 0
    assert "ngspice reports" in result.output
    assert not (tmp_path / "reports" / "compare.md").exists()


def test_missing_signoff_fails_the_command(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(compare.CompareError, match="signoff is not on PATH"):
        compare.extract(["ixf_icg_8"], tmp_path / "extracted", tmp_path / "log")
