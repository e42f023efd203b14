import math
import re
import shutil
from pathlib import Path

import pytest
from click.testing import CliRunner

from ixfold import compare, spice
from ixfold.benches import edges, fmax
from ixfold.cli import main
from ixfold.lef import LefError, lef_area

CASES = Path(__file__).parent / "cases"
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CORNERS = ["typ", "slow"]
TYP = spice.corner("typ")
STAND_INS = {
    "ixf_icg_8": "compare_switch_as_icg8.spice",
    "ixf_dlh_4": "fmax_switch_as_dlh4.spice",
    "ixf_ckmux2_8": "compare_switch_as_ckmux8.spice",
}
# stand-ins whose fmax is bounded and whose leakage is well above ngspice's noise
BOUNDED = {
    "ixf_icg_8": "compare_rc_as_icg8.spice",
    "ixf_dlh_4": "compare_leaky_as_dlh4.spice",
    "ixf_ckmux2_8": "compare_rc_a0_slow_as_ckmux8.spice",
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
    """Every figure scaled by factor, and fmax by its inverse, so that a factor below 1 is better throughout."""
    return {corner: {key: value / factor if key == "fmax_mhz" else value * factor for key, value in figures.items()}
            for corner, figures in values.items()}


def _listed(cell, ours, kit):
    return [(figure.key, corner) for figure, corner, _, _ in compare.misses(compare.STUDIES[cell], ours, kit, CORNERS)]


def _worse(figure):
    return 0.99 if figure.higher else 1.01


# misses

@pytest.mark.parametrize("cell, figure", FIGURES, ids=[f"{cell}-{figure.key}" for cell, figure in FIGURES])
def test_worse_figure_is_a_miss_and_better_is_not(cell, figure):
    kit = _values(cell)
    key = figure.key
    worse_by, better_by = _worse(figure), 2 - _worse(figure)
    assert compare.is_miss(figure, kit["typ"][key] * worse_by, kit["typ"][key])
    assert not compare.is_miss(figure, kit["typ"][key] * better_by, kit["typ"][key])

    worse = _scaled(kit, 0.9)
    better = _scaled(kit, 0.9)
    for corner in CORNERS:
        worse[corner][key] = kit[corner][key] * worse_by
        better[corner][key] = kit[corner][key] * better_by
    listed = compare.misses(compare.STUDIES[cell], worse, kit, CORNERS)
    assert [(found.key, ours) for found, _, ours, _ in listed] == [(key, kit["typ"][key] * worse_by)] * (
        2 if figure.per_corner else 1)
    assert compare.misses(compare.STUDIES[cell], better, kit, CORNERS) == []


@pytest.mark.parametrize("cell", sorted(compare.STUDIES))
@pytest.mark.parametrize("key, factor, missed", [
    ("fmax_mhz", 0.999, True),
    ("fmax_mhz", 1.001, False),
    ("leakage_pw", 1.001, True),
    ("leakage_pw", 0.999, False),
])
def test_fmax_and_leakage_just_past_their_limits(cell, key, factor, missed):
    kit = _values(cell)
    ours = {corner: dict(values) for corner, values in kit.items()}
    delays = [figure.key for figure in compare.figures(compare.STUDIES[cell]) if figure.below]
    for corner in CORNERS:
        ours[corner].update({name: kit[corner][name] - 1 for name in delays})
    ours["slow"][key] = kit["slow"][key] * factor
    assert _listed(cell, ours, kit) == ([(key, "slow")] if missed else [])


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


def test_every_figure_is_judged_against_the_area_composite():
    studies = compare.STUDIES
    assert {cell: study.kit for cell, study in studies.items()} == {
        "ixf_icg_8": ("sg13g2_lgcp_1", "sg13g2_buf_8"),
        "ixf_dlh_4": ("sg13g2_dlhq_1", "sg13g2_buf_4"),
        "ixf_ckmux2_8": ("sg13g2_mux2_1", "sg13g2_buf_8"),
    }
    assert {cell: study.references for cell, study in studies.items()} == {
        "ixf_icg_8": (), "ixf_dlh_4": (), "ixf_ckmux2_8": (("sg13g2_mux2_2", "sg13g2_buf_8"),)}
    assert {cell: [run.key for run in study.runs if run.leakage] for cell, study in studies.items()} == {
        "ixf_icg_8": ["clk"], "ixf_dlh_4": ["d"], "ixf_ckmux2_8": ["a0"]}


def test_missing_figure_raises():
    kit = _values("ixf_ckmux2_8")
    ours = _scaled(kit, 0.9)
    del ours["slow"]["s_pin_ff"]
    with pytest.raises(compare.CompareError, match="no S pin .* at slow"):
        compare.misses(compare.STUDIES["ixf_ckmux2_8"], ours, kit, CORNERS)


def test_columns_put_each_pin_before_the_delays():
    headings = {cell: [figure.heading for figure in compare.figures(study)]
                for cell, study in compare.STUDIES.items()}
    last = ["fmax (MHz)", "leakage (pW)"]
    assert headings["ixf_icg_8"] == ["area (um²)", "CLK pin (fF)", "rise (ps)", "fall (ps)", "skew (ps)",
                                     "energy (fJ)", *last]
    assert headings["ixf_dlh_4"][:3] == ["area (um²)", "D pin (fF)", "GATE pin (fF)"]
    assert headings["ixf_dlh_4"][3:] == [f"{path} to Q {edge} (ps)" for path in ("D", "GATE")
                                         for edge in ("rise", "fall", "skew")] + last
    assert headings["ixf_ckmux2_8"][:4] == ["area (um²)", "A0 pin (fF)", "A1 pin (fF)", "S pin (fF)"]
    assert headings["ixf_ckmux2_8"][4:] == [f"{path} to X {edge} (ps)" for path in ("A0", "A1")
                                            for edge in ("rise", "fall", "skew")] + last


# report

def test_report_has_one_table_per_cell_and_lists_every_miss():
    icg_kit, mux_kit = _values("ixf_icg_8"), _values("ixf_ckmux2_8")
    icg = _scaled(icg_kit, 0.9)
    icg["typ"]["clk_rise_ps"] = icg["slow"]["clk_rise_ps"] = 310.0
    icg_kit["typ"]["clk_rise_ps"] = icg_kit["slow"]["clk_rise_ps"] = 300.0
    icg["typ"]["area_um2"] = icg["slow"]["area_um2"] = 11.0
    for corner in CORNERS:
        icg[corner]["fmax_mhz"] = icg_kit[corner]["fmax_mhz"] = 2000.0
    icg["typ"]["fmax_mhz"] = 1990.0
    mux = _scaled(mux_kit, 0.9)
    text = compare.report("ixfold compare", "abc1234 (dirty)", CORNERS, {
        "ixf_icg_8": (icg, icg_kit, (), 160e-15),
        "ixf_ckmux2_8": (mux, mux_kit, (_scaled(mux_kit, 0.5),), 160e-15),
    })
    assert text.startswith("# Ixfold cells against the kit\n\nMade by `ixfold compare` at commit abc1234 (dirty).")
    assert text.count("| device | corner |") == 2
    icg_part, mux_part = text.split("## ixf_icg_8 against sg13g2_lgcp_1 + sg13g2_buf_8")[1].split(
        "## ixf_ckmux2_8 against sg13g2_mux2_1 + sg13g2_buf_8")
    assert "| ixf_icg_8 | slow | 11.00 | 9.90 | 310.0 |" in icg_part
    assert "| sg13g2_lgcp_1 + sg13g2_buf_8 | typ | 10.00 | 11.00 | 300.0 |" in icg_part
    assert "- rise (ps): 310.0 against 300.0 at typ, 310.0 against 300.0 at slow\n" in icg_part
    assert "- area (um²): 11.00 against 10.00\n" in icg_part
    assert "- fmax (MHz): 1990 against 2000 at typ\n" in icg_part
    assert icg_part.count("\n- ") == 3
    assert "| sg13g2_mux2_2 + sg13g2_buf_8 (reference only) | slow | 5.00 |" in mux_part
    assert "Misses: none. ixf_ckmux2_8 is no worse than sg13g2_mux2_1 + sg13g2_buf_8" in mux_part


def test_report_says_how_each_column_was_measured():
    paragraph = compare.report("ixfold compare", "abc1234", CORNERS, {}).split("\n\n", 2)[2]
    for words in ("through the kit's sg13g2_buf_2", "fmax bench (ixfold/benches/fmax.py)",
                  "come from ideal sources, not through sg13g2_buf_2", "between 10 MHz and 10 GHz",
                  "half a period above 3 GHz", "duty cycle from 45% to 55%",
                  "static power in pW drawn from the device's own VDD", "held high for 50 us",
                  "never by a DC operating point", "last 10 us of its hold", "fmax when it is below",
                  "Output-node capacitance is not measured here"):
        assert words in paragraph


def test_reference_rows_must_match_the_study():
    kit = _values("ixf_ckmux2_8")
    with pytest.raises(compare.CompareError, match="1 reference composites, but 0 were measured"):
        compare.report("ixfold compare", "abc1234", CORNERS, {"ixf_ckmux2_8": (kit, kit, (), 160e-15)})


def test_lef_area():
    lef = CASES / "compare_two_cells.lef"
    assert lef_area(lef, "cell_a") == pytest.approx(1.44 * 3.78)
    assert lef_area(lef, "cell_b") == pytest.approx(2.4 * 7.56)
    with pytest.raises(LefError, match="cannot read"):
        lef_area(lef, "cell_garbled")
    with pytest.raises(LefError, match="no SIZE for nokit"):
        lef_area(lef, "nokit")
    with pytest.raises(LefError, match="is missing"):
        lef_area(CASES / "nokit.lef", "cell_a")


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


def test_leakage_deck_holds_the_pin_high_then_low_and_averages_the_end_of_each_hold():
    study = compare.STUDIES["ixf_ckmux2_8"]
    ports = {"sg13g2_mux2_1": ["X", "A0", "A1", "S", "VDD", "VSS"], "sg13g2_buf_8": ["X", "A", "VDD", "VSS"]}
    text = compare.leakage_deck(study.runs[0], "X", ["sg13g2_mux2_1", "sg13g2_buf_8"], ports, "h.spice",
                                "extracted", 160e-15, "typ")
    assert "Vin pin 0 pulse(0 {vdd} 5e-09 1.666666667e-10 1.666666667e-10 4.999983333e-05 0.0001)" in text
    assert "X0 stage0 pin 0 0 vdut 0 sg13g2_mux2_1" in text
    assert "X1 out stage0 vdut 0 sg13g2_buf_8" in text
    assert "Xdrv" not in text
    assert "tran 5e-12 0.000100005 0 5e-08" in text
    assert "meas tran high avg i(Vdut) from=4.0005e-05 to=5.0005e-05" in text
    assert "meas tran high_early avg i(Vdut) from=1.5005e-05 to=2.5005e-05" in text
    assert "meas tran low avg i(Vdut) from=9.0005e-05 to=0.000100005" in text
    assert "meas tran low_early avg i(Vdut) from=6.5005e-05 to=7.5005e-05" in text


def test_leakage_deck_refuses_a_toggled_input():
    run = compare.STUDIES["ixf_dlh_4"].runs[1]
    with pytest.raises(compare.CompareError, match="held at a rail"):
        compare.leakage_deck(run, "Q", ["ixf_dlh_4"], {"ixf_dlh_4": ["Q", "D", "GATE", "VDD", "VSS"]},
                             "h.spice", "extracted", 80e-15, "typ")


def test_composite_is_the_kit_cell_into_the_kit_buffer_with_the_kit_cell_ports(tmp_path):
    ports = {"sg13g2_mux2_1": ["X", "A0", "A1", "S", "VDD", "VSS"], "sg13g2_buf_8": ["X", "A", "VDD", "VSS"]}
    name, text = compare.composite(("sg13g2_mux2_1", "sg13g2_buf_8"), ports, "X", tmp_path)
    assert name == "sg13g2_mux2_1_sg13g2_buf_8"
    assert text.splitlines()[1:] == [
        f".include {tmp_path.resolve()}/sg13g2_mux2_1.spice",
        f".include {tmp_path.resolve()}/sg13g2_buf_8.spice",
        ".subckt sg13g2_mux2_1_sg13g2_buf_8 X A0 A1 S VDD VSS",
        "X0 stage0 A0 A1 S VDD VSS sg13g2_mux2_1",
        "X1 X stage0 VDD VSS sg13g2_buf_8",
        ".ends sg13g2_mux2_1_sg13g2_buf_8",
    ]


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


# fmax against hand values

def _fmax_hand(resistance):
    # The stand-ins' hysteresis passes while the node's swing reaches 0.3 V to 0.9 V, which a square clock
    # gives down to a period of 4 atanh(0.5) RC. The bench's clock averages the node over one ramp, which
    # costs that ramp's length of period.
    return 1 / (4 * math.atanh(0.5) * resistance * 20e-15 + edges.RAMP) / 1e6


def _within_walk(found, hand):
    """The walk's last pass lies below the hand value by at most one fine step."""
    return hand / (1 + fmax.FINE_STEP) * 0.99 <= found <= hand * 1.01


def _fmax(cell, devices, extracted, folder):
    return compare.measure_fmax(cell, compare.STUDIES[cell].output, devices, TYP, extracted, folder)["fmax_mhz"]


@pytest.mark.parametrize("case", ["compare_rc_a0_slow_as_ckmux8.spice", "compare_rc_a1_slow_as_ckmux8.spice"])
def test_mux_fmax_is_the_slower_path_in_either_order(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "ixf_ckmux2_8.spice")
    found = _fmax("ixf_ckmux2_8", ("ixf_ckmux2_8",), tmp_path, tmp_path / "run")
    assert _within_walk(found, _fmax_hand(60e3))


def test_composite_fmax_runs_the_kit_cell_into_the_kit_buffer(tmp_path):
    text = (CASES / "compare_rc_a1_slow_as_ckmux8.spice").read_text()
    (tmp_path / "sg13g2_mux2_1.spice").write_text(text.replace("ixf_ckmux2_8", "sg13g2_mux2_1"))
    _kit_cell("sg13g2_buf_8", tmp_path)
    found = _fmax("ixf_ckmux2_8", ("sg13g2_mux2_1", "sg13g2_buf_8"), tmp_path, tmp_path / "run")
    assert _within_walk(found, _fmax_hand(60e3))
    trial = (tmp_path / "run" / "trial_01" / "fmax.sp").read_text()
    assert "Xdut_a1 out_a1 0 in_a1 vdd vdd 0 sg13g2_mux2_1_sg13g2_buf_8" in trial
    assert f".include {(tmp_path / 'run' / 'composite.spice').resolve()}" in trial


def test_composite_without_its_buffer_raises(tmp_path):
    text = (CASES / "compare_rc_a1_slow_as_ckmux8.spice").read_text()
    (tmp_path / "sg13g2_mux2_1.spice").write_text(text.replace("ixf_ckmux2_8", "sg13g2_mux2_1"))
    with pytest.raises(spice.SpiceError, match="sg13g2_buf_8.spice is missing"):
        _fmax("ixf_ckmux2_8", ("sg13g2_mux2_1", "sg13g2_buf_8"), tmp_path, tmp_path / "run")


def _cut_run(text):
    """The fmax deck with its transient stopped halfway."""
    line = next(line for line in text.splitlines() if line.startswith("tran "))
    words = line.split()
    words[2] = f"{float(words[2]) / 2:.10g}"
    return text.replace(line, " ".join(words))


@pytest.mark.parametrize("case, change, message", [
    ("edges_stuck_as_icg8.spice", None, "fails at 10 MHz"),
    ("compare_rc_as_icg8.spice", lambda text: text.replace("v(out_clk)", "v(nokit)"), "ngspice reports"),
    ("compare_rc_as_icg8.spice", _cut_run, "before the run's stop"),
])
def test_failed_fmax_raises(tmp_path, monkeypatch, case, change, message):
    shutil.copy(CASES / case, tmp_path / "ixf_icg_8.spice")
    if change:
        written = fmax.deck
        monkeypatch.setattr(fmax, "deck", lambda *args, **options: change(written(*args, **options)))
    with pytest.raises(spice.SpiceError, match=message):
        _fmax("ixf_icg_8", ("ixf_icg_8",), tmp_path, tmp_path / "run")


# leakage against hand values

def _leakage(case, folder, corner=TYP):
    shutil.copy(CASES / case, Path(folder) / "ixf_icg_8.spice")
    run = compare.STUDIES["ixf_icg_8"].runs[0]
    return compare.measure_leakage(run, "GCLK", ["ixf_icg_8"], corner, folder, Path(folder) / "run", 160e-15)


def test_leakage_is_the_mean_of_both_held_states(tmp_path):
    # 1.2 uW through the supply resistor in both states, and 2.4 uW more through the pull-up while GCLK is low
    values = _leakage("compare_leaky_as_icg8.spice", tmp_path)
    assert values["leakage_pw"] == pytest.approx((1.2e6 + 3.6e6) / 2, rel=0.01)


def test_leakage_uses_the_corner_supply(tmp_path):
    slow = spice.corner("slow")
    values = _leakage("compare_leaky_as_icg8.spice", tmp_path, slow)
    assert values["leakage_pw"] == pytest.approx(2.4e6 * (slow.vdd / 1.2) ** 2, rel=0.01)


@pytest.mark.parametrize("case, message", [
    ("compare_unsettled_as_icg8.spice", "input held high has not settled"),
    ("edges_stuck_as_icg8.spice", "pW drawn from VDD with the input held high"),
])
def test_unsettled_or_absent_supply_current_raises(tmp_path, case, message):
    with pytest.raises(compare.CompareError, match=message):
        _leakage(case, tmp_path)


def _short_leakage_run(text):
    return text.replace("tran 5e-12 0.000100005", "tran 5e-12 6e-05")


@pytest.mark.parametrize("change, error, message", [
    (lambda text: text.replace("avg i(Vdut)", "avg i(Vnokit)"), spice.SpiceError,
     "ngspice reports: .*no such vector"),
    # ngspice prints 0 without complaint for an average over a window past the end of the run
    (_short_leakage_run, compare.CompareError, "0 pW drawn from VDD with the input held low"),
])
def test_failed_leakage_measure_raises(tmp_path, monkeypatch, change, error, message):
    written = compare.leakage_deck
    monkeypatch.setattr(compare, "leakage_deck", lambda *args: change(written(*args)))
    with pytest.raises(error, match=message):
        _leakage("compare_leaky_as_icg8.spice", tmp_path)


@pytest.mark.parametrize("values, error, message", [
    ({"high": -1e-9, "high_early": -1e-9, "low": -1e-9}, spice.SpiceError, "no value printed for low_early"),
    ({"high": -1e-9, "high_early": -1.06e-9, "low": -1e-9, "low_early": -1e-9}, compare.CompareError,
     "held high has not settled"),
    ({"high": -1e-9, "high_early": -1e-9, "low": -1e-9, "low_early": -0.94e-9}, compare.CompareError,
     "held low has not settled"),
    ({"high": 1e-9, "high_early": 1e-9, "low": -1e-9, "low_early": -1e-9}, compare.CompareError,
     "-1200 pW drawn from VDD"),
])
def test_garbled_leakage_values_raise(values, error, message):
    result = spice.Result({name: [value] for name, value in values.items()}, 1, Path("leakage.log"))
    with pytest.raises(error, match=message):
        compare.leakage(result, 1.2, result.log)


def test_leakage_within_the_settling_limit_is_the_mean_of_the_late_windows():
    values = {"high": -1e-9, "high_early": -1.04e-9, "low": -3e-9, "low_early": -2.9e-9}
    result = spice.Result({name: [value] for name, value in values.items()}, 1, Path("leakage.log"))
    assert compare.leakage(result, 1.2, result.log) == pytest.approx(2400)


# command

def _fake_build(tmp_path, monkeypatch, netlists):
    """Stand-ins for our cells, kit schematics for the kit's, and a fixed commit."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(compare, "commit", lambda: "abc1234")

    def build_views(cells, folder):
        (Path(folder) / "lef").mkdir(parents=True, exist_ok=True)
        for cell in cells:
            (Path(folder) / "lef" / f"{cell}.lef").write_text(f"MACRO {cell}\n  SIZE 8.16 BY 7.56 ;\nEND {cell}\n")

    def extract_cell(cell, views, folder, logs, jobs=2, kit_cells=()):
        Path(folder).mkdir(parents=True, exist_ok=True)
        if cell in netlists:
            shutil.copy(netlists[cell], Path(folder) / f"{cell}.spice")
        for name in kit_cells:
            _kit_cell(name, folder)

    monkeypatch.setattr(compare, "build_views", build_views)
    monkeypatch.setattr(spice, "extract_cell", extract_cell)


def test_command_writes_one_table_per_cell(tmp_path, monkeypatch):
    _fake_build(tmp_path, monkeypatch, {cell: CASES / case for cell, case in BOUNDED.items()})
    result = CliRunner().invoke(main, ["compare", "--corners", "typ", "-j", "4"])
    assert result.exit_code == 0, result.output
    text = (tmp_path / "reports" / "compare.md").read_text()
    assert "Made by `ixfold compare --corners typ -j 4` at commit abc1234." in text
    assert text.count("| device | corner |") == 3
    assert "| ixf_dlh_4 | typ | 61.69 | 19." in text
    assert "## ixf_ckmux2_8 against sg13g2_mux2_1 + sg13g2_buf_8" in text
    assert "| sg13g2_mux2_1 + sg13g2_buf_8 | typ | 41.73 |" in text
    assert "| sg13g2_mux2_2 + sg13g2_buf_8 (reference only) | typ | 43.55 |" in text

    # the stand-ins' fmax and leakage, read back from the last two columns
    rows = {line.split(" | ")[0][2:]: line.split(" | ") for line in text.splitlines() if "| typ |" in line}
    assert _within_walk(float(rows["ixf_icg_8"][-2]), _fmax_hand(50e3))
    assert _within_walk(float(rows["ixf_ckmux2_8"][-2]), _fmax_hand(60e3))
    for cell in BOUNDED:
        assert float(rows[cell][-1].rstrip(" |")) == pytest.approx(1e6, rel=0.01)
    for kit in ("sg13g2_lgcp_1 + sg13g2_buf_8", "sg13g2_dlhq_1 + sg13g2_buf_4", "sg13g2_mux2_1 + sg13g2_buf_8"):
        assert 1000 < float(rows[kit][-2]) < 10000
        assert 0 < float(rows[kit][-1].rstrip(" |")) < 1e4


@pytest.mark.parametrize("netlists, message", [
    ({"ixf_icg_8": CASES / "edges_stuck_as_icg8.spice"}, "fails at 10 MHz"),
    ({}, "netlist .*ixf_icg_8.spice is missing"),
    ({"ixf_dlh_4": CASES / "fmax_clock_pin_as_dlh4.spice"}, "port CLK has no net"),
])
def test_failed_input_fails_the_command_and_writes_nothing(tmp_path, monkeypatch, netlists, message):
    # one job at a time, so that the first job's error is the one printed
    _fake_build(tmp_path, monkeypatch, netlists)
    result = CliRunner().invoke(main, ["compare", "--cells", ",".join(netlists) or "ixf_icg_8", "--corners", "typ",
                                       "-j", "1"])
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
    with pytest.raises(spice.SpiceError, match="signoff is not on PATH"):
        spice.extract_cell("ixf_icg_8", tmp_path / "views", tmp_path / "extracted", tmp_path / "log",
                           kit_cells=[compare.DRIVER])
