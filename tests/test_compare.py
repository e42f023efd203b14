import re
import shutil
from pathlib import Path

import pytest
from click.testing import CliRunner

from ixfold import compare, spice
from ixfold.cli import main

CASES = Path(__file__).parent / "cases"
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CORNERS = ["typ", "slow"]
TYP = spice.corner("typ")
STAND_INS = {
    "ixf_icg_8": "compare_switch_as_icg8.spice",
    "ixf_dlh_4": "fmax_switch_as_dlh4.spice",
    "ixf_ckmux2_8": "compare_switch_as_ckmux8.spice",
}
FIGURES = [(cell, figure) for cell, study in compare.STUDIES.items() for figure in compare.figures(study)]


def _kit_cell(name, folder):
    """Copy one kit cell's schematic netlist into folder/NAME.spice, in place of its extraction."""
    lines = (spice.kit_root() / KIT_SPICE).read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / f"{name}.spice").write_text("\n".join(lines[start:end + 1]) + "\n")


def _values(cell, **changes):
    """Distinct made-up figures of a cell at both corners."""
    values = {}
    for index, figure in enumerate(compare.figures(compare.STUDIES[cell])):
        values[figure.key] = 10.0 + index
    values.update(changes)
    return {corner: dict(values) for corner in CORNERS}


def _scaled(values, factor):
    return {corner: {key: value * factor for key, value in figures.items()} for corner, figures in values.items()}


def _listed(cell, ours, kit):
    return [(figure.key, corner) for figure, corner, _, _ in compare.misses(compare.STUDIES[cell], ours, kit, CORNERS)]


# misses

@pytest.mark.parametrize("cell, figure", FIGURES, ids=[f"{cell}-{figure.key}" for cell, figure in FIGURES])
def test_worse_figure_is_a_miss_and_better_is_not(cell, figure):
    kit = _values(cell)
    key = figure.key
    assert compare.is_miss(figure, kit["typ"][key] * 1.01, kit["typ"][key])
    assert not compare.is_miss(figure, kit["typ"][key] * 0.99, kit["typ"][key])

    worse = _scaled(kit, 0.9)
    better = _scaled(kit, 0.9)
    for corner in CORNERS:
        worse[corner][key] = kit[corner][key] * 1.01
        better[corner][key] = kit[corner][key] * 0.99
    listed = compare.misses(compare.STUDIES[cell], worse, kit, CORNERS)
    assert [(found.key, ours) for found, _, ours, _ in listed] == [(key, kit["typ"][key] * 1.01)] * (
        2 if figure.per_corner else 1)
    assert compare.misses(compare.STUDIES[cell], better, kit, CORNERS) == []


@pytest.mark.parametrize("cell", sorted(compare.STUDIES))
def test_equal_delay_misses_and_equal_other_figures_do_not(cell):
    kit = _values(cell)
    delays = [figure.key for figure in compare.figures(compare.STUDIES[cell]) if figure.below]
    assert delays and all(key.endswith(("_rise_ps", "_fall_ps")) for key in delays)
    assert _listed(cell, kit, kit) == [(key, corner) for key in delays for corner in CORNERS]


@pytest.mark.parametrize("cell, worse, better", [
    ("ixf_ckmux2_8", "a0", "a1"),
    ("ixf_ckmux2_8", "a1", "a0"),
    ("ixf_dlh_4", "d", "gate"),
    ("ixf_dlh_4", "gate", "d"),
])
def test_each_path_misses_on_its_own(cell, worse, better):
    kit = _values(cell)
    ours = _scaled(kit, 0.5)
    for corner in CORNERS:
        for figure in ("pin_ff", "rise_ps", "fall_ps", "skew_ps"):
            ours[corner][f"{worse}_{figure}"] = kit[corner][f"{worse}_{figure}"] + 1
            ours[corner][f"{better}_{figure}"] = kit[corner][f"{better}_{figure}"] - 1
    assert sorted(_listed(cell, ours, kit)) == sorted(
        (f"{worse}_{figure}", corner) for figure in ("pin_ff", "rise_ps", "fall_ps", "skew_ps") for corner in CORNERS)


def test_miss_at_one_corner_only():
    kit = _values("ixf_icg_8")
    ours = _scaled(kit, 0.9)
    ours["slow"]["clk_energy_fj"] = kit["slow"]["clk_energy_fj"] + 1
    assert _listed("ixf_icg_8", ours, kit) == [("clk_energy_fj", "slow")]


def test_missing_figure_raises():
    kit = _values("ixf_ckmux2_8")
    ours = _scaled(kit, 0.9)
    del ours["slow"]["s_pin_ff"]
    with pytest.raises(compare.CompareError, match="no S pin .* at slow"):
        compare.misses(compare.STUDIES["ixf_ckmux2_8"], ours, kit, CORNERS)


def test_columns_put_each_pin_before_the_delays():
    headings = {cell: [figure.heading for figure in compare.figures(study)]
                for cell, study in compare.STUDIES.items()}
    assert headings["ixf_icg_8"] == ["area (um²)", "CLK pin (fF)", "rise (ps)", "fall (ps)", "skew (ps)",
                                     "energy (fJ)"]
    assert headings["ixf_dlh_4"][:3] == ["area (um²)", "D pin (fF)", "GATE pin (fF)"]
    assert headings["ixf_dlh_4"][3:] == [f"{path} to Q {edge} (ps)" for path in ("D", "GATE")
                                         for edge in ("rise", "fall", "skew")]
    assert headings["ixf_ckmux2_8"][:4] == ["area (um²)", "A0 pin (fF)", "A1 pin (fF)", "S pin (fF)"]
    assert headings["ixf_ckmux2_8"][4:] == [f"{path} to X {edge} (ps)" for path in ("A0", "A1")
                                            for edge in ("rise", "fall", "skew")]


# report

def test_report_has_one_table_per_cell_and_lists_every_miss():
    icg_kit, mux_kit = _values("ixf_icg_8"), _values("ixf_ckmux2_8")
    icg = _scaled(icg_kit, 0.9)
    icg["typ"]["clk_rise_ps"] = icg["slow"]["clk_rise_ps"] = 310.0
    icg_kit["typ"]["clk_rise_ps"] = icg_kit["slow"]["clk_rise_ps"] = 300.0
    icg["typ"]["area_um2"] = icg["slow"]["area_um2"] = 11.0
    mux = _scaled(mux_kit, 0.9)
    text = compare.report("ixfold compare", "abc1234 (dirty)", CORNERS, {
        "ixf_icg_8": (icg, icg_kit, 160e-15),
        "ixf_ckmux2_8": (mux, mux_kit, 160e-15),
    })
    assert text.startswith("# Ixfold cells against the kit\n\nMade by `ixfold compare` at commit abc1234 (dirty).")
    assert text.count("| device | corner |") == 2
    icg_part, mux_part = text.split("## ixf_icg_8 against sg13g2_lgcp_1 + sg13g2_buf_8")[1].split(
        "## ixf_ckmux2_8 against sg13g2_mux2_2 + sg13g2_buf_8")
    assert "| ixf_icg_8 | slow | 11.00 | 9.90 | 310.0 |" in icg_part
    assert "| sg13g2_lgcp_1 + sg13g2_buf_8 | typ | 10.00 | 11.00 | 300.0 |" in icg_part
    assert "- rise (ps): 310.0 against 300.0 at typ, 310.0 against 300.0 at slow\n" in icg_part
    assert "- area (um²): 11.00 against 10.00\n" in icg_part
    assert icg_part.count("\n- ") == 2
    assert "Misses: none. ixf_ckmux2_8 is no worse than sg13g2_mux2_2 + sg13g2_buf_8" in mux_part
    assert "sg13g2_mux2_1 + sg13g2_buf_8" in mux_part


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


# decks

def _deck(cell, key):
    study = compare.STUDIES[cell]
    run = next(each for each in study.runs if each.key == key)
    ports = {compare.DRIVER: ["X", "A", "VDD", "VSS"],
             cell: {"ixf_icg_8": ["GCLK", "CLK", "GATE", "VDD", "VSS"], "ixf_dlh_4": ["Q", "D", "GATE", "VDD", "VSS"],
                    "ixf_ckmux2_8": ["X", "A0", "A1", "S", "VDD", "VSS"]}[cell]}
    return compare.deck(run, study.output, [cell], ports, 1.2, "h.spice", "extracted", 80e-15, "typ")


@pytest.mark.parametrize("cell, key, instance", [
    ("ixf_icg_8", "clk", "X0 out pin vdut vdut 0 ixf_icg_8"),
    ("ixf_dlh_4", "d", "X0 out pin vdut vdut 0 ixf_dlh_4"),
    ("ixf_dlh_4", "gate", "X0 out toggle pin vdut 0 ixf_dlh_4"),
    ("ixf_ckmux2_8", "a0", "X0 out pin 0 0 vdut 0 ixf_ckmux2_8"),
    ("ixf_ckmux2_8", "a1", "X0 out 0 pin vdut vdut 0 ixf_ckmux2_8"),
    ("ixf_ckmux2_8", "s", "X0 out 0 vdut pin vdut 0 ixf_ckmux2_8"),
])
def test_deck_drives_one_pin_through_the_kit_buffer_and_holds_the_rest(cell, key, instance):
    text = _deck(cell, key)
    assert instance in text
    assert "Xdrv pinb in vdrv 0 sg13g2_buf_2" in text
    assert "Vpin pinb pin 0" in text
    assert ("Vtoggle" in text) is (key == "gate")


def test_gate_run_measures_the_fall_at_the_next_rising_gate_edge():
    text = _deck("ixf_dlh_4", "gate")
    assert "Vtoggle toggle 0 pulse(0 {vdd} 2.5e-09 1.66667e-10 1.66667e-10 9.83333e-09 2e-08)" in text
    assert "meas tran rise trig v(in) val=0.6 td=2.25e-08 rise=1 targ v(out) val=0.6 td=2.25e-08 rise=1" in text
    assert "meas tran fall trig v(in) val=0.6 td=3.25e-08 rise=1 targ v(out) val=0.6 td=3.25e-08 fall=1" in text
    assert "tran 5e-12 4.25e-08" in text


def test_data_run_measures_both_input_edges_in_one_cycle():
    text = _deck("ixf_dlh_4", "d")
    assert "meas tran fall trig v(in) val=0.6 td=2.75e-08 fall=1 targ v(out) val=0.6 td=2.75e-08 fall=1" in text
    assert "tran 5e-12 3.25e-08" in text
    assert "qdut" not in text


def test_select_run_measures_the_pin_only():
    text = _deck("ixf_ckmux2_8", "s")
    assert "meas tran rise" not in text and "meas tran fall" not in text
    assert "meas tran qrise integ i(Vpin)" in text and "meas tran qfall integ i(Vpin)" in text


# stand-ins against hand values

@pytest.fixture
def stand_ins(tmp_path):
    extracted = tmp_path / "extracted"
    _kit_cell(compare.DRIVER, extracted)
    for cell, case in STAND_INS.items():
        shutil.copy(CASES / case, extracted / f"{cell}.spice")
    return extracted


def _measure(cell, key, extracted, folder, load):
    study = compare.STUDIES[cell]
    run = next(each for each in study.runs if each.key == key)
    return compare.measure(run, study.output, [cell], TYP, extracted, folder, load)


def test_clock_gate_pin_capacitance_and_energy_match_hand_values(tmp_path, stand_ins):
    # ideal switches draw exactly C V^2 from VDD per cycle, and the clock pin is a bare 5 fF
    values = _measure("ixf_icg_8", "clk", stand_ins, tmp_path / "run", 160e-15)
    assert values["clk_energy_fj"] == pytest.approx(160 * TYP.vdd ** 2, rel=0.02)
    assert values["clk_pin_ff"] == pytest.approx(5.0, rel=0.02)
    assert values["clk_rise_ps"] > 0 and values["clk_fall_ps"] > 0


@pytest.mark.parametrize("key, pin_ff", [("a0", 3.0), ("a1", 4.0), ("s", 6.0)])
def test_mux_pin_capacitances_match_hand_values(tmp_path, stand_ins, key, pin_ff):
    values = _measure("ixf_ckmux2_8", key, stand_ins, tmp_path / "run", 160e-15)
    assert values[f"{key}_pin_ff"] == pytest.approx(pin_ff, rel=0.02)
    assert all(value > 0 for value in values.values())


def test_latch_pins_and_gate_delay_match_hand_values(tmp_path, stand_ins):
    # While GATE is high, D sees the stand-in's 20 fF storage node, and GATE drives only a switch. Q moves
    # once the storage node has charged through 20 kOhm from one rail to 0.9 V of swing, RC ln 4 after the
    # buffered GATE edge.
    through = 20e3 * 20e-15 * 1e12 * 1.3863
    data = _measure("ixf_dlh_4", "d", stand_ins, tmp_path / "d", 80e-15)
    gate = _measure("ixf_dlh_4", "gate", stand_ins, tmp_path / "gate", 80e-15)
    assert data["d_pin_ff"] == pytest.approx(20.0, rel=0.02)
    assert gate["gate_pin_ff"] == pytest.approx(0.0, abs=0.05)
    for edge in ("rise", "fall"):
        assert 20 < gate[f"gate_{edge}_ps"] - through < 150
    assert gate["gate_skew_ps"] < 1


# command

def _fake_build(tmp_path, monkeypatch, netlists):
    """Stand-ins for our cells, kit schematics for the kit's, and a fixed commit."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(compare, "commit", lambda: "abc1234")

    def build_views(cells, folder):
        (Path(folder) / "lef").mkdir(parents=True, exist_ok=True)
        for cell in cells:
            (Path(folder) / "lef" / f"{cell}.lef").write_text(f"MACRO {cell}\n  SIZE 8.16 BY 7.56 ;\nEND {cell}\n")

    def extract(cell, kit_cells, views, folder, log_folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
        if cell in netlists:
            shutil.copy(netlists[cell], Path(folder) / f"{cell}.spice")
        for name in kit_cells:
            _kit_cell(name, folder)

    monkeypatch.setattr(compare, "build_views", build_views)
    monkeypatch.setattr(compare, "extract", extract)


def test_command_writes_one_table_per_cell(tmp_path, monkeypatch):
    _fake_build(tmp_path, monkeypatch, {cell: CASES / case for cell, case in STAND_INS.items()})
    result = CliRunner().invoke(main, ["compare", "--corners", "typ", "-j", "1"])
    assert result.exit_code == 0, result.output
    text = (tmp_path / "reports" / "compare.md").read_text()
    assert "Made by `ixfold compare --corners typ -j 1` at commit abc1234." in text
    assert text.count("| device | corner |") == 3
    assert "| ixf_dlh_4 | typ | 61.69 | 19." in text
    assert "| sg13g2_mux2_2 + sg13g2_buf_8 | typ | 41.73 |" in text


@pytest.mark.parametrize("netlists, message", [
    ({"ixf_icg_8": CASES / "edges_stuck_as_icg8.spice"}, "ngspice reports"),
    ({}, "netlist .*ixf_icg_8.spice is missing"),
    ({"ixf_icg_8": CASES / "edges_rc_as_icg8.spice", "ixf_dlh_4": CASES / "fmax_clock_pin_as_dlh4.spice"},
     "port CLK has no net"),
])
def test_failed_input_fails_the_command_and_writes_nothing(tmp_path, monkeypatch, netlists, message):
    _fake_build(tmp_path, monkeypatch, netlists)
    result = CliRunner().invoke(main, ["compare", "--cells", ",".join(netlists) or "ixf_icg_8", "--corners", "typ"])
    assert result.exit_code != 0
    assert result.output.strip().splitlines()[-1].startswith("Error:")
    assert len([line for line in result.output.splitlines() if line.startswith("Error:")]) == 1
    assert re.search(message, result.output)
    assert not (tmp_path / "reports" / "compare.md").exists()


@pytest.mark.parametrize("args, message", [
    (["--cells", "ixf_tap_dh"], "no kit composite is named for ixf_tap_dh"),
    (["--cells", ","], "no kit composite is named for an empty list"),
    (["--corners", "nokit"], "unknown corners 'nokit'"),
])
def test_bad_options_fail_before_any_run(tmp_path, monkeypatch, args, message):
    _fake_build(tmp_path, monkeypatch, {})
    result = CliRunner().invoke(main, ["compare", *args])
    assert result.exit_code != 0
    assert message in result.output
    assert not (tmp_path / "reports").exists() and not (tmp_path / "build").exists()


def test_unknown_template_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(compare, "TEMPLATE", "nokit")
    with pytest.raises(compare.CompareError, match="unknown template nokit"):
        compare.build_views(["ixf_icg_8"], tmp_path / "views")


def test_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(compare.CompareError, match="signoff is not on PATH"):
        compare.extract("ixf_icg_8", [compare.DRIVER], tmp_path / "views", tmp_path / "extracted", tmp_path / "log")
