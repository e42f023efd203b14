import math
import multiprocessing
import random
from pathlib import Path

import numpy as np
import pytest

from ixfold import spice
from ixfold.benches import edges
from ixfold.characterise import engine, kitcheck, recipes, search, trials
from ixfold.characterise.__main__ import main
from ixfold.characterise.trials import CharacteriseError, Nominal, Observation, Waveform

CASES = Path(__file__).parent / "cases"
TYP = spice.corner("typ")
NOMINAL = Nominal(100e-12, 1000e-12)

RC_DECK = """rc step
V1 in 0 pwl(0 0 1n 0 1.1n 1.2)
R1 in out 1k
C1 out 0 100f
.end
"""
TRAN = "tran 1p 3n"


def _observe(name):
    wave = Waveform.read(CASES / name, ["clk", "gclk"])
    return trials.observe(wave, "clk", "gclk", TYP.vdd)


def _setting(tmp_path, netlist, drive=8):
    header = tmp_path / "header.spice"
    header.write_text(spice.model_header(TYP))
    engine.start_budget(multiprocessing.Value("i", 0), engine.BUDGET)
    return engine.Setting("ixf_icg_8", "icg", drive, TYP, str(CASES / netlist), str(header), str(tmp_path))


# trial rule on recorded waveforms

def test_punctual_pulse_passes():
    seen = _observe("characterise_punctual.txt")
    assert seen.delay == pytest.approx(100e-12)
    assert seen.high == pytest.approx(1000e-12)
    assert trials.punctual(seen, NOMINAL)


def test_late_full_pulse_is_rejected():
    seen = _observe("characterise_late.txt")
    assert seen.excursion == pytest.approx(TYP.vdd)
    assert seen.delay == pytest.approx(3 * NOMINAL.delay)
    assert not trials.punctual(seen, NOMINAL)


def test_runt_pulse_is_rejected():
    seen = _observe("characterise_runt.txt")
    assert seen.delay == pytest.approx(NOMINAL.delay)
    assert seen.high == pytest.approx(0.8 * NOMINAL.high)
    assert not trials.punctual(seen, NOMINAL)


@pytest.mark.parametrize("name, passes", [("characterise_glitch_12.txt", False), ("characterise_glitch_8.txt", True)])
def test_no_transition_trial_by_its_excursion(name, passes):
    seen = _observe(name)
    assert seen.delay is None
    assert trials.quiet(seen, TYP.vdd) is passes


@pytest.mark.parametrize("delay, high, passes", [
    (1.1 * 100e-12 - 1e-15, 1000e-12, True),
    (1.1 * 100e-12 + 1e-15, 1000e-12, False),
    (100e-12, 900e-12 + 1e-15, True),
    (100e-12, 900e-12 - 1e-15, False),
    (100e-12, 1100e-12 - 1e-15, True),
    (100e-12, 1100e-12 + 1e-15, False),
    (100e-12, None, False),
])
def test_punctual_rule_just_inside_and_past_each_limit(delay, high, passes):
    assert trials.punctual(Observation(TYP.vdd, delay, high), NOMINAL) is passes


@pytest.mark.parametrize("excursion, passes", [(0.12 - 1e-6, True), (0.12 + 1e-6, False)])
def test_quiet_rule_at_its_limit(excursion, passes):
    assert trials.quiet(Observation(excursion), TYP.vdd) is passes


@pytest.mark.parametrize("name, message", [
    ("characterise_garbled.txt", "not a number"),
    ("nokit.txt", "missing"),
    ("characterise_nokit.lib", "columns"),
])
def test_bad_waveform_raises(name, message):
    with pytest.raises(CharacteriseError, match=message):
        Waveform.read(CASES / name, ["clk", "gclk"])


def test_trial_without_reopening_clock_raises(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(clk) v(gclk)\n 0 0 0\n 1e-10 1.2 0\n 2e-10 1.2 0\n")
    with pytest.raises(CharacteriseError, match="rise and fall"):
        trials.observe(Waveform.read(path, ["clk", "gclk"]), "clk", "gclk", TYP.vdd)


def test_nominal_must_be_positive():
    with pytest.raises(CharacteriseError, match="positive"):
        Nominal(0, 1e-9)


# search

EDGE = 72.4e-12
TAU = 40e-12
SCALE = 50e-12
DELAY = 170e-12


def _stand_in(edge=EDGE):
    """Push-out tau ln(1 + A / d) above a decision point: the punctual limit of a tenth of the delay
    is reached at d = A / (exp(limit / tau) - 1)."""
    def run(u):
        distance = u - edge
        if distance <= 0:
            return search.Trial(u, True, False, glitch=0.0)
        push = TAU * math.log1p(SCALE / distance)
        return search.Trial(u, False, push <= (trials.LATE - 1) * DELAY, push, push / DELAY, push / 1e-9, 1.0)
    return run


PUNCTUAL = EDGE + SCALE / (math.exp((trials.LATE - 1) * DELAY / TAU) - 1)
HINTS = search.Hints(0.15 * DELAY, TAU, SCALE)


@pytest.mark.parametrize("low, high", [(-300e-12, 300e-12), (-40e-12, 600e-12)])
def test_search_closes_both_edges_on_their_passing_sides(low, high):
    found = search.search(_stand_in(), low, high, HINTS)
    assert EDGE - search.TOLERANCE < found.quiet <= EDGE
    assert PUNCTUAL <= found.punctual < PUNCTUAL + search.TOLERANCE
    assert max(found.steps["quiet"], found.steps["punctual"]) <= search.STEPS


@pytest.mark.parametrize("low, high, message", [
    (EDGE + 1e-12, 600e-12, "not quiet"),
    (-300e-12, EDGE + 1e-12, "not punctual"),
    (100e-12, 100e-12, "empty"),
])
def test_search_whose_ends_do_not_bracket_raises(low, high, message):
    with pytest.raises(search.SearchError, match=message):
        search.search(_stand_in(), low, high, HINTS)


def test_search_stops_one_step_past_its_limit():
    with pytest.raises(search.SearchError, match="after 1 steps"):
        search.search(_stand_in(), -300e-12, 300e-12, HINTS, steps=1)


# With ten steps an edge the search never samples below the anomaly goes unseen: the case
# raised only because eight steps ran out. Listed in signoff/pending as characterise:search-steps.
@pytest.mark.xfail(strict=True, reason="listed miss characterise:search-steps")
def test_search_raises_on_a_quiet_trial_above_a_pulse():
    normal = _stand_in()

    def run(u):
        return search.Trial(u, True, False) if u > 200e-12 and u < 250e-12 else normal(u)
    with pytest.raises(search.SearchError):
        search.search(run, -300e-12, 300e-12, HINTS, {"punctual": 220e-12})


def _glitchy_stand_in(edge=EDGE, zone=6e-12):
    """The stand-in's pulses above edge, and below it, for zone, a glitch growing linearly to 0.165
    of VDD, so that the quiet edge sits where the glitch reaches 10%."""
    normal = _stand_in(edge)

    def run(u):
        if edge - zone < u <= edge:
            glitch = 0.165 * (1 - (edge - u) / zone)
            return search.Trial(u, glitch <= trials.QUIET, False, glitch=glitch)
        if u <= edge - zone:
            return search.Trial(u, True, False, glitch=0.01)
        return normal(u)
    return run


GLITCHY_EDGE = EDGE - 6e-12 * (1 - trials.QUIET / 0.165)


def test_glitch_led_search_closes_below_the_decision_point():
    """The latch's first hints, which follow the glitch rather than the push-out law."""
    hints = search.Hints(0.15 * DELAY, TAU, SCALE, glitchy=True)
    found = search.search(_glitchy_stand_in(), -300e-12, 300e-12, hints)
    assert GLITCHY_EDGE - search.TOLERANCE < found.quiet <= GLITCHY_EDGE + 1e-15
    assert max(found.steps["quiet"], found.steps["punctual"]) <= search.STEPS


# The clock gate's first hints follow the push-out law to the decision point and then bisect
# the whole quiet bracket, so a glitch zone below that point runs the quiet edge out of steps.
# Listed in signoff/pending as characterise:glitch-zone.
@pytest.mark.xfail(strict=True, reason="listed miss characterise:glitch-zone")
def test_law_led_search_closes_below_the_decision_point():
    found = search.search(_glitchy_stand_in(), -300e-12, 300e-12, HINTS)
    assert GLITCHY_EDGE - search.TOLERANCE < found.quiet <= GLITCHY_EDGE + 1e-15


@pytest.mark.parametrize("widen, passes", [(0, False), (1, True)])
def test_range_short_of_the_punctual_edge_is_widened_only_when_allowed(widen, passes):
    low, high = 0.0, PUNCTUAL - 10e-12
    if passes:
        found = search.search(_stand_in(), low, high, HINTS, widen=widen)
        assert PUNCTUAL <= found.punctual < PUNCTUAL + search.TOLERANCE
    else:
        with pytest.raises(search.SearchError, match="not punctual"):
            search.search(_stand_in(), low, high, HINTS, widen=widen)


def test_widened_low_end_stops_at_its_floor():
    # a widening would reach below the edge, but a floor above the edge holds the low end there
    with pytest.raises(search.SearchError, match="not quiet"):
        search.search(_stand_in(), EDGE + 5e-12, 300e-12, HINTS, widen=2, floor=EDGE + 1e-12)
    found = search.search(_stand_in(), EDGE + 5e-12, 300e-12, HINTS, widen=1, floor=-1e-9)
    assert EDGE - search.TOLERANCE < found.quiet <= EDGE


def test_brackets_pick_the_innermost_trials_in_any_order():
    listed = [search.Trial(u * 1e-12, quiet, punctual) for u, quiet, punctual in
              [(-10, True, False), (5, True, False), (20, False, False), (60, False, False), (90, False, True),
               (70, False, True)]]
    for seed in range(4):
        random.Random(seed).shuffle(listed)
        assert [round(x * 1e12) for x in search._brackets(listed)] == [5, 20, 60, 70]


def test_decision_law_fit_recovers_the_edge_from_three_trials_in_any_order():
    points = [(TAU * math.log(SCALE / d), EDGE + d) for d in (1e-12, 3e-12, 9e-12)]
    for ordered in (points, points[::-1]):
        edge, count = search.decision_edge(ordered, None, None)
        assert count == 3
        assert edge == pytest.approx(EDGE, abs=1e-15)


# flat push-out, as sg13g2_dlhq_1 gives where GATE closes while Q still moves

FLAT_DELAY = 250e-12
FLAT_PUSH = 6e-12
FLAT_LOW, FLAT_HIGH = -100e-12, 300e-12
FLAT_EDGE = 101.234e-12


def _flat_stand_in(edge=FLAT_EDGE):
    """Punctual trials with a constant 6 ps push-out on a 250 ps delay above a sharp edge, quiet ones below it."""
    def run(u):
        if u <= edge:
            return search.Trial(u, True, False, glitch=0.0)
        return search.Trial(u, False, True, FLAT_PUSH, FLAT_PUSH / FLAT_DELAY, 0.0, 1.0)
    return run


# the engine's first hints for a latch, and hints like those a neighbouring grid point left on sg13g2_dlhq_1
FLAT_HINTS = {
    "first": search.Hints(0.15 * FLAT_DELAY, 0.25 * FLAT_DELAY, 0.25 * FLAT_DELAY, glitchy=True),
    "neighbour": search.Hints(0.15 * FLAT_DELAY, 20e-12, 20e-12, gap=8e-12),
}


@pytest.mark.parametrize("hints", FLAT_HINTS)
@pytest.mark.parametrize("edge", [FLAT_HIGH - 10e-12, FLAT_LOW + 10e-12], ids=["edge_high", "edge_low"])
def test_search_closes_on_a_flat_push_out(edge, hints):
    found = search.search(_flat_stand_in(edge), FLAT_LOW, FLAT_HIGH, FLAT_HINTS[hints])
    assert edge - search.TOLERANCE < found.quiet <= edge < found.punctual < edge + search.TOLERANCE
    assert max(found.steps["quiet"], found.steps["punctual"]) <= search.STEPS
    assert found.steps["locate"] <= search.LOCATE_STEPS


@pytest.mark.parametrize("low, high, steps, message", [
    (FLAT_EDGE + 1e-12, FLAT_HIGH, search.STEPS, "not quiet"),
    (FLAT_LOW, FLAT_EDGE - 1e-12, search.STEPS, "not punctual"),
    (-1e-9, 1e-9, search.STEPS, f"after {search.LOCATE_STEPS} bisections"),
    (FLAT_LOW, FLAT_HIGH, 0, "after 0 steps"),
])
def test_flat_search_that_cannot_close_raises(low, high, steps, message):
    with pytest.raises(search.SearchError, match=message):
        search.search(_flat_stand_in(), low, high, FLAT_HINTS["first"], steps=steps)


def _pulsed(at_ps, push_ps, punctual=True):
    push = push_ps * 1e-12
    return search.Trial(at_ps * 1e-12, False, punctual, push, push / FLAT_DELAY, 0.0, 1.0)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("fall_ps, steers", [
    (10 * search.FLAT + 1e-3, True),
    (10 * search.FLAT - 1e-3, False),
    (0.0, False),
    (-1.0, False),
])
def test_punctual_trials_steer_only_where_push_out_falls_away_from_the_edge(fall_ps, steers, order):
    # two punctual trials 10 ps apart, the lower one pushed out fall_ps more
    listed = [_pulsed(100, 6 + fall_ps), _pulsed(110, 6)][::order]
    assert len(search.steering(listed)) == (2 if steers else 0)


def test_late_trials_steer_and_quiet_ones_or_those_without_push_out_do_not():
    listed = [search.Trial(90e-12, True, False, glitch=0.01), search.Trial(95e-12, False, False, glitch=0.3),
              _pulsed(100, 40, punctual=False), _pulsed(105, 10), _pulsed(115, 5), _pulsed(125, 8)]
    assert [round(trial.at * 1e12) for trial in search.steering(listed)] == [100, 105]


def test_nearly_flat_law_fit_gives_no_law():
    listed = [_pulsed(110, 6.0001), _pulsed(1100, 6.0)]
    assert search.fitted_law(listed, 100e-12, 1e-12) == (None, None)


# sessions and the analysis budget

def test_session_stops_one_analysis_past_its_budget(tmp_path):
    budget = spice.Budget(2)
    with spice.Session(RC_DECK, tmp_path / "run", budget=budget) as session:
        session.send(TRAN)
        session.send(TRAN)
        with pytest.raises(spice.SpiceError, match="3 transient analyses would pass the limit of 2"):
            session.send(TRAN)
    assert budget.used == 2


def test_budget_counter_is_shared_between_sessions(tmp_path):
    counter = multiprocessing.Value("i", 0)
    first, second = spice.Budget(3, counter), spice.Budget(3, counter)
    with spice.Session(RC_DECK, tmp_path / "one", budget=first) as one, \
            spice.Session(RC_DECK, tmp_path / "two", budget=second) as two:
        one.send(TRAN)
        two.send(f"{TRAN}\n{TRAN}")
        assert one.transients == 1 and two.transients == 2
        with pytest.raises(spice.SpiceError, match="limit of 3"):
            one.send(TRAN)
    assert counter.value == 3


def test_session_reads_values_and_raises_on_a_failed_measure(tmp_path):
    with spice.Session(RC_DECK, tmp_path / "run") as session:
        result = session.send(f"{TRAN}\nmeas tran delay trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1",
                              expect=["delay"])
        tau = ramp = 100e-12
        hand = tau * math.log(2 * tau / ramp * (math.exp(ramp / tau) - 1)) - ramp / 2
        assert result["delay"] == pytest.approx(hand, abs=0.3e-12)
        with pytest.raises(spice.SpiceError, match="ngspice reports"):
            session.send("meas tran bad trig v(in) val=0.6 rise=3 targ v(out) val=0.6 rise=1")
        with pytest.raises(spice.SpiceError, match="no value printed for skew"):
            session.send("echo nothing", expect=["skew"])


def test_session_on_a_deck_that_does_not_load_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice reports"):
        spice.Session(RC_DECK.replace("C1 out 0 100f", "X1 out 0 nokit_cell"), tmp_path / "run")


# measurements against hand calculations and a second bench

def test_delay_matches_hand_formula_and_the_edge_bench(tmp_path):
    setting = _setting(tmp_path, "edges_rc_as_icg8.spice")
    load = 160e-15
    delays, runs = engine.delay_point(setting, edges.SLEW, load, "delay")
    assert runs == 1

    # a ramp of full time T into R C: the 50% crossing comes tau ln(2 tau/T (e^(T/tau) - 1)) after it starts
    tau, ramp = 1e3 * load, edges.RAMP
    hand = tau * math.log(2 * tau / ramp * (math.exp(ramp / tau) - 1)) - ramp / 2
    assert delays["cell_rise"] == pytest.approx(hand, abs=0.5e-12)
    assert delays["cell_fall"] == pytest.approx(hand, abs=0.5e-12)

    bench = edges.measure("ixf_icg_8", TYP.vdd, setting.header, CASES / "edges_rc_as_icg8.spice",
                          tmp_path / "bench", "typ")
    assert delays["cell_rise"] * 1e12 == pytest.approx(bench["rise_ps"], abs=0.5)
    assert delays["cell_fall"] * 1e12 == pytest.approx(bench["fall_ps"], abs=0.5)


def test_pin_capacitance_and_energy_of_a_switch_stand_in(tmp_path, monkeypatch):
    # The stand-in's GCLK rises in 6.6 ps at the smallest load, so its arc needs a finer step.
    monkeypatch.setattr(engine, "ARC_STEP", 0.5e-12)
    setting = _setting(tmp_path, "characterise_switch_as_icg8.spice")
    result = engine.arc_job(setting)
    assert result["analyses"] == len(recipes.SLEWS) * len(recipes.LOAD_SHARES)
    rise, fall = result["capacitance"]["CLK"]
    assert rise == pytest.approx(5e-15, rel=0.01)
    assert fall == pytest.approx(5e-15, rel=0.01)

    # less the load's C V^2, a rising output costs nothing here and a falling one draws nothing
    arc = result["arc"]
    loads = recipes.loads(setting.drive)
    for row_rise, row_fall in zip(arc.rise_power.values, arc.fall_power.values):
        for load, energy_rise, energy_fall in zip(loads, row_rise, row_fall):
            assert abs(energy_rise) < 0.06 * load * TYP.vdd ** 2 * 1e12
            assert abs(energy_fall) < 0.06 * load * TYP.vdd ** 2 * 1e12


# output edges against the transient step

RATED = recipes.rated_load(8)
SMALL = recipes.loads(8)[0]


@pytest.mark.parametrize("rise, fall, load, passes", [
    (10.01e-12, 30e-12, SMALL, True),
    (9.99e-12, 30e-12, SMALL, False),
    (30e-12, 9.99e-12, SMALL, False),
    (50.01e-12, 80e-12, RATED, True),
    (49.99e-12, 80e-12, RATED, False),
    (80e-12, 49.99e-12, RATED, False),
    (math.nan, 30e-12, SMALL, False),
])
def test_each_output_edge_spans_ten_steps_of_every_run_that_sees_it(rise, fall, load, passes):
    values = {"rise_transition": rise, "fall_transition": fall}
    if passes:
        engine.check_edges(values, load, RATED)
    else:
        with pytest.raises(CharacteriseError, match="shorter than 10 steps"):
            engine.check_edges(values, load, RATED)


def test_arc_faster_than_ten_steps_raises(tmp_path):
    setting = _setting(tmp_path, "characterise_switch_as_icg8.spice")
    with pytest.raises(CharacteriseError, match="rise_transition of 6.[0-9]+ ps at 6.4 fF is shorter than 10 steps"):
        engine.arc_job(setting)


def test_point_without_an_edge_raises():
    with pytest.raises(KeyError):
        engine.check_edges({"rise_transition": 30e-12}, SMALL, RATED)


def test_input_that_draws_no_charge_raises(tmp_path):
    setting = _setting(tmp_path, "characterise_switch_as_icg8.spice")
    with pytest.raises(CharacteriseError, match="GATE draws no charge"):
        engine.input_energy_job(setting, recipes.ICG.input_energy[0])


def test_leakage_of_a_cell_whose_output_ignores_the_latch_raises(tmp_path):
    setting = _setting(tmp_path, "edges_rc_as_icg8.spice")
    with pytest.raises(CharacteriseError, match="GCLK is at"):
        engine.leakage_job(setting)


def test_when_strings_name_the_input_levels():
    assert engine.when([("CLK", 0), ("GATE", 1)]) == "!CLK&GATE"
    assert engine.when([("CLK", 1), ("GATE", 0)]) == "CLK&!GATE"


@pytest.mark.parametrize("family, expected", [
    ("icg", {"CLK": "arc_clk", "GATE": "energy_gate"}),
    ("dlh", {"D": "arc_d", "GATE": "arc_gate"}),
    ("ckmux2", {"A0": "arc_a0", "A1": "arc_a1", "S": "arc_s_a0"}),
])
def test_each_pin_takes_its_capacitance_from_the_first_run_that_measures_it(tmp_path, family, expected):
    # the latch's D energy run measures D too, with Q held, but comes after the D to Q arc
    setting = engine.Setting("nokit_cell", family, 1, TYP, "", "", str(tmp_path))
    assert {pin: name for pin, (name, _, _) in engine.capacitance_jobs(setting).items()} == expected


@pytest.mark.parametrize("kwargs, message", [
    ({"family": "nokit"}, "no characterisation recipe"),
    ({"netlist": CASES / "nokit.spice"}, "is missing"),
    ({"area": None}, "no area"),
])
def test_characterise_refuses_bad_input(tmp_path, kwargs, message):
    arguments = {"cell": "ixf_icg_8", "family": "icg", "drive": 8, "corner_name": "typ",
                 "netlist": CASES / "characterise_switch_as_icg8.spice", "folder": tmp_path, "jobs": 1, "area": 50.8}
    arguments.update(kwargs)
    with pytest.raises((CharacteriseError, spice.SpiceError), match=message):
        engine.characterise(**arguments)


def test_command_fails_on_an_unknown_cell_or_missing_netlist(tmp_path, capsys):
    assert main(["nokit_cell", "--out", str(tmp_path)]) == 1
    assert main(["ixf_icg_8", "--netlist", str(CASES / "nokit.spice"), "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# the kit's Liberty

LIBRARY = (CASES / "characterise_nokit.lib").read_text()


def test_kit_table_reader_and_interpolation():
    index_1, index_2, values = kitcheck.read_table(LIBRARY, "nokit_lgcp_1", "GCLK", "CLK", None, "cell_fall")
    assert index_1 == [0.1, 0.3] and index_2 == [0.01, 0.03]
    assert kitcheck.interpolate(index_1, index_2, values, 0.2, 0.02) == pytest.approx(0.26)
    setup = kitcheck.read_table(LIBRARY, "nokit_lgcp_1", "GATE", "CLK", "setup_rising", "rise_constraint")
    hold = kitcheck.read_table(LIBRARY, "nokit_lgcp_1", "GATE", "CLK", "hold_rising", "rise_constraint")
    assert kitcheck.interpolate(*setup, 0.01, 0.01) == pytest.approx(0.07)
    assert kitcheck.interpolate(*hold, 0.01, 0.01) == pytest.approx(-0.04)


@pytest.mark.parametrize("cell, pin, timing_type, table, message", [
    ("nokit_lgcp_1", "GATE", "recovery_rising", "rise_constraint", "no recovery_rising timing"),
    ("nokit_lgcp_9", "GCLK", None, "cell_rise", "no Liberty group"),
    ("nokit_broken_1", "GCLK", None, "cell_rise", "1 rows for 2 by 2"),
])
def test_kit_table_reader_raises_on_missing_or_garbled_tables(cell, pin, timing_type, table, message):
    with pytest.raises(CharacteriseError, match=message):
        kitcheck.read_table(LIBRARY, cell, pin, "CLK", timing_type, table)


def test_interpolation_outside_the_table_raises():
    with pytest.raises(CharacteriseError, match="outside"):
        kitcheck.interpolate([0.1, 0.3], [0.01, 0.03], [[1, 2], [3, 4]], 0.05, 0.02)


@pytest.mark.parametrize("ours, listed", [(0.111, True), (0.109, False), (0.089, True), (0.091, False)])
def test_kit_miss_is_a_difference_over_ten_percent_either_way(ours, listed):
    kit = {key: 0.1 for key, _ in kitcheck.ROWS}
    mine = dict(kit, setup_rise=ours)
    assert ("setup_rise" in kitcheck.misses(mine, kit)) is listed


def test_misses_need_the_same_figures_on_both_sides():
    with pytest.raises(CharacteriseError, match="hold_rise"):
        kitcheck.misses({"setup_rise": 0.1}, {"setup_rise": 0.1, "hold_rise": -0.1})


LATCH_LIBRARY = (CASES / "characterise_nokit_latch.lib").read_text()


def test_kit_reader_takes_a_pulse_curve_pin_capacitances_and_a_named_combinational_arc():
    delay = kitcheck.read_table(LATCH_LIBRARY, "nokit_dlhq_1", "Q", "D", None, "cell_rise")
    assert kitcheck.interpolate(*delay, 0.2, 0.02) == pytest.approx(0.35)
    pulse = kitcheck.read_curve(LATCH_LIBRARY, "nokit_dlhq_1", "GATE", "GATE", "min_pulse_width", "rise_constraint")
    assert pulse == ([0.01, 0.5], [0.08, 0.85])
    assert kitcheck.interpolate_curve(*pulse, 0.01) == pytest.approx(0.08)
    assert kitcheck.read_capacitance(LATCH_LIBRARY, "nokit_dlhq_1", "D") == (0.0023, 0.0021)
    assert kitcheck.read_capacitance(LATCH_LIBRARY, "nokit_dlhq_1", "GATE") == (0.0026, 0.0017)


@pytest.mark.parametrize("read, message", [
    (lambda: kitcheck.read_capacitance(LATCH_LIBRARY, "nokit_garbled_1", "D"), "no fall_capacitance"),
    (lambda: kitcheck.read_capacitance(LATCH_LIBRARY, "nokit_garbled_1", "GATE"), "not a number"),
    (lambda: kitcheck.read_curve(LATCH_LIBRARY, "nokit_garbled_1", "D", "GATE", "min_pulse_width",
                                 "rise_constraint"), "not one row"),
    (lambda: kitcheck.read_curve(LATCH_LIBRARY, "nokit_garbled_1", "GATE", "GATE", "min_pulse_width",
                                 "rise_constraint"), "no min_pulse_width timing"),
    (lambda: kitcheck.interpolate_curve([0.01, 0.5], [0.08, 0.85], 0.6), "outside"),
])
def test_kit_reader_raises_on_missing_or_garbled_latch_figures(read, message):
    with pytest.raises(CharacteriseError, match=message):
        read()


@pytest.mark.parametrize("old, new, message", [
    (None, None, None),
    ("nom_voltage : 1.2;", "nom_voltage : 1.08;", "nom_voltage 1.08, not 1.2"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit 1ps"),
    ("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 90;", "slew_upper_threshold_pct_rise"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);", "pF"),
    ("  nom_temperature : 25;\n", "", "no nom_temperature"),
])
def test_kit_header_must_give_our_units_thresholds_and_corner(old, new, message):
    text = LATCH_LIBRARY if old is None else LATCH_LIBRARY.replace(old, new)
    assert text != LATCH_LIBRARY or old is None
    if message is None:
        kitcheck.check_header(text, TYP)
    else:
        with pytest.raises(CharacteriseError, match=message):
            kitcheck.check_header(text, TYP)


def test_kit_report_names_its_command_commit_counts_and_misses():
    check = kitcheck.Check("nokit_dlhq_1", "dlh", 1, "typ", ("d_rise",))
    kit = ({"data_rise": 0.3, "setup_rise": 0.1, "hold_rise": -0.1}, {"D_rise": 0.002, "D_fall": 0.002})
    ours = ({"data_rise": 0.3, "setup_rise": 0.12, "hold_rise": -0.1}, {"D_rise": 0.002, "D_fall": 0.0025}, 92, 1.5)
    text = kitcheck.report("python3 -m ixfold.characterise.kitcheck", "abc1234", [check], [kit], [ours], 2.0)
    assert "Made by `python3 -m ixfold.characterise.kitcheck` at commit abc1234." in text
    assert "| nokit_dlhq_1 | typ | d_rise | 92 of 300 | 1.5 |" in text
    assert "neither were nokit_dlhq_1's d_fall experiment and nokit_dlhq_1 at slow." in text
    misses = text.split("## Misses")[1]
    assert "D rising setup: 120.0 ps against the kit's 100.0 ps" in misses
    assert "D fall capacitance: 2.50 fF against the kit's 2.00 fF" in misses
    assert "D rising hold" not in misses and "D rise capacitance" not in misses

    text = kitcheck.report("python3 -m ixfold.characterise.kitcheck", "abc1234", [check], [kit], [(*kit, 92, 1.5)], 2.0)
    assert text.split("## Misses")[1].strip() == "None."


# latch trials

def _latch_wave(q_points, rising=True, gate_fall=1.0e-9, data_edge=0.5e-9, stop=3e-9):
    """GATE falls at gate_fall, D moves at data_edge and Q follows q_points (time in s, share of VDD)."""
    time = np.linspace(0, stop, 3001)
    vdd = TYP.vdd
    gate = np.interp(time, [0, gate_fall - 10e-12, gate_fall + 10e-12, stop], [vdd, vdd, 0, 0])
    low, high = (0, vdd) if rising else (vdd, 0)
    data = np.interp(time, [0, data_edge - 10e-12, data_edge + 10e-12, stop], [low, low, high, high])
    q_times, q_shares = zip(*q_points)
    output = np.interp(time, q_times, [share * vdd for share in q_shares])
    return Waveform(time, {"gate": gate, "d": data, "q": output})


LATCH_NOMINAL = Nominal(100e-12)


def _latch_trial(q_points, rising=True):
    return trials.observe_latch(_latch_wave(q_points, rising), "gate", "d", "q", rising, TYP.vdd)


@pytest.mark.parametrize("delay, passes", [(100e-12, True), (109e-12, True), (111e-12, False)])
def test_latch_write_on_time_passes_and_late_fails(delay, passes):
    seen = _latch_trial([(0, 0), (0.5e-9 + delay - 20e-12, 0), (0.5e-9 + delay + 20e-12, 1), (3e-9, 1)])
    assert seen.delay == pytest.approx(delay, abs=1e-12)
    assert seen.held
    assert trials.punctual_latch(seen, LATCH_NOMINAL) is passes


def test_latch_write_that_is_lost_again_fails():
    seen = _latch_trial([(0, 0), (0.58e-9, 0), (0.62e-9, 1), (1.2e-9, 1), (1.5e-9, 0), (3e-9, 0)])
    assert seen.delay == pytest.approx(100e-12, abs=1e-12)
    assert not seen.held
    assert not trials.punctual_latch(seen, LATCH_NOMINAL)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("share, quiet", [(0.09, True), (0.11, False)])
def test_latch_quiet_counts_from_closing(rising, share, quiet):
    bump = share if rising else 1 - share
    rest = 0 if rising else 1
    # a full swing before GATE closes is not counted; the bump after it is
    seen = _latch_trial([(0, rest), (0.6e-9, rest), (0.7e-9, 1 - rest), (0.8e-9, rest), (1.5e-9, rest),
                         (1.6e-9, bump), (1.7e-9, rest), (3e-9, rest)], rising)
    assert seen.excursion == pytest.approx(share * TYP.vdd, rel=1e-3)
    assert trials.quiet(seen, TYP.vdd) is quiet


def test_latch_trial_without_gate_edge_raises():
    wave = _latch_wave([(0, 0), (3e-9, 0)])
    wave.signals["gate"] = np.full_like(wave.time, TYP.vdd)
    with pytest.raises(CharacteriseError, match="does not fall"):
        trials.observe_latch(wave, "gate", "d", "q", True, TYP.vdd)


def test_latch_trial_without_data_edge_raises():
    wave = _latch_wave([(0, 0), (3e-9, 0)])
    wave.signals["d"] = np.zeros_like(wave.time)
    with pytest.raises(CharacteriseError, match="does not move"):
        trials.observe_latch(wave, "gate", "d", "q", True, TYP.vdd)


# pulse width

@pytest.mark.parametrize("width", [0.05e-9, 0.2e-9, 0.5e-9, 1.0e-9, 1.7e-9])
def test_pulse_points_are_width_apart_at_half_swing(width):
    ramp, start = 0.5e-9, 1e-9
    times, values = zip(*engine.pulse_wave(start, ramp, width, TYP.vdd))
    time = np.linspace(0, 4e-9, 40001)
    wave = np.interp(time, times, values)
    rise = trials.crossing(time, wave, TYP.vdd / 2, 0, True)
    fall = trials.crossing(time, wave, TYP.vdd / 2, rise, False)
    assert rise == pytest.approx(start + ramp / 2, abs=1e-12)
    assert fall - rise == pytest.approx(width, abs=1e-12)
    assert max(values) <= TYP.vdd + 1e-12


@pytest.mark.parametrize("width, peak", [(-0.25e-9, 0.25), (0.0, 0.5)])
def test_pulse_of_no_width_peaks_at_half_swing_and_narrowest_at_a_quarter(width, peak):
    _, values = zip(*engine.pulse_wave(0, 0.5e-9, width, TYP.vdd))
    assert max(values) == pytest.approx(peak * TYP.vdd)


# side states

def _point(rise, fall):
    values = {"cell_rise": rise, "rise_transition": rise / 2, "cell_fall": fall, "fall_transition": fall / 2}
    return values, rise * 10, fall * 10


@pytest.mark.parametrize("order", [1, -1])
def test_slower_side_state_is_kept_for_each_edge(order):
    # the first side is slower rising, the second slower falling; either order gives the same
    points = [_point(120e-12, 90e-12), _point(110e-12, 95e-12)][::order]
    values, rise_energy, fall_energy = engine._slower(points)
    assert values["cell_rise"] == 120e-12 and values["rise_transition"] == 60e-12
    assert values["cell_fall"] == 95e-12 and values["fall_transition"] == 47.5e-12
    assert rise_energy == pytest.approx(1200e-12) and fall_energy == pytest.approx(950e-12)


# latch and clock mux stand-ins

def _rc_delay(load, ramp, resistance=1e3):
    """50% delay of a straight ramp of full time ramp into resistance and load, from the ramp's middle."""
    tau = resistance * load
    return tau * math.log(2 * tau / ramp * (math.exp(ramp / tau) - 1)) - ramp / 2


def _family_setting(tmp_path, family, cell, netlist, drive):
    header = tmp_path / "header.spice"
    header.write_text(spice.model_header(TYP))
    engine.start_budget(multiprocessing.Value("i", 0), engine.BUDGET)
    return engine.Setting(cell, family, drive, TYP, str(CASES / netlist), str(header), str(tmp_path))


@pytest.mark.parametrize("arc", recipes.CKMUX2.arcs[2:], ids=lambda arc: arc.key)
def test_select_arcs_follow_their_sense(tmp_path, arc):
    setting = _family_setting(tmp_path, "ckmux2", "ixf_ckmux2_8", "characterise_rc_as_ckmux2_8.spice", 8)
    load = recipes.rated_load(8)
    with engine.session(setting, arc.key, load) as run:
        values, _, _ = engine._arc_point(run.send, setting, edges.SLEW, load, arc)

    # the switch flips at the ramp's middle, so each edge's delay is its own RC's, and the
    # two differ by a factor of 2
    assert values["cell_rise"] == pytest.approx(200 * load * math.log(2), rel=0.15)
    assert values["cell_fall"] == pytest.approx(400 * load * math.log(2), rel=0.15)


def test_data_arc_keeps_both_side_states_and_measures_its_pin(tmp_path, monkeypatch):
    # The RC stand-in's X rises in 46 ps at the rated load, so the runs there would need a finer step.
    monkeypatch.setattr(engine, "RATED_STEP", 4e-12)
    setting = _family_setting(tmp_path, "ckmux2", "ixf_ckmux2_8", "characterise_rc_as_ckmux2_8.spice", 8)
    result = engine.arc_job(setting, recipes.CKMUX2.arcs[0])
    assert result["analyses"] == 2 * len(recipes.SLEWS) * len(recipes.LOAD_SHARES)
    rise, fall = result["capacitance"]["A0"]
    assert rise == pytest.approx(3e-15, rel=0.01) and fall == pytest.approx(3e-15, rel=0.01)


def test_mux_leakage_names_all_eight_states(tmp_path):
    setting = _family_setting(tmp_path, "ckmux2", "ixf_ckmux2_8", "characterise_rc_as_ckmux2_8.spice", 8)
    result = engine.leakage_job(setting)
    assert result["analyses"] == 1
    assert len({state.when for state in result["leakage"]}) == 8
    for state in result["leakage"]:
        assert state.value == pytest.approx(TYP.vdd ** 2 / 1e9 * 1e12, rel=0.01)


def test_latch_leakage_checks_the_stored_level(tmp_path):
    setting = _family_setting(tmp_path, "dlh", "ixf_dlh_4", "characterise_rc_as_dlh_4.spice", 4)
    result = engine.leakage_job(setting)
    assert sorted(state.when for state in result["leakage"]) == sorted(
        ["!D&GATE&!Q", "D&GATE&Q", "!D&!GATE&!Q", "D&!GATE&!Q", "!D&!GATE&Q", "D&!GATE&Q"])


def test_latch_gate_arc_opens_onto_new_data(tmp_path):
    setting = _family_setting(tmp_path, "dlh", "ixf_dlh_4", "characterise_rc_as_dlh_4.spice", 4)
    load = recipes.rated_load(4)
    arc = recipes.DLH.arcs[1]
    with engine.session(setting, arc.key, load) as run:
        values, _, _ = engine._clocked_point(run.send, setting, recipes.SLEWS[0], load, arc)

    # the store crosses VDD/2 one 10 kohm x 10 fF time constant times ln 2 after GATE opens
    store = 10e3 * 10e-15 * math.log(2)
    hand = store + _rc_delay(load, 1e-15)
    assert values["cell_rise"] == pytest.approx(hand, rel=0.1)
    assert values["cell_fall"] == pytest.approx(hand, rel=0.1)


def test_latch_input_energy_presets_the_store(tmp_path):
    setting = _family_setting(tmp_path, "dlh", "ixf_dlh_4", "characterise_rc_as_dlh_4.spice", 4)
    result = engine.input_energy_job(setting, recipes.DLH.input_energy[0])
    rise, fall = result["capacitance"]["D"]
    assert rise == pytest.approx(2e-15, rel=0.01) and fall == pytest.approx(2e-15, rel=0.01)
