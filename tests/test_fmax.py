import math
import re
from pathlib import Path

import numpy as np
import pytest

from ixfold import Cell, Template, spice
from ixfold.benches import edges, fmax, glitch
from ixfold.benches.__main__ import main
from ixfold.library import RELEASE

CASES = Path(__file__).parent / "cases"
TYP = spice.corner("typ")
VDD = TYP.vdd
PERIOD = 1e-9
EDGE = 0.05 * PERIOD

# ratio between two points of the fine walk
STEP = 1 + fmax.FINE_STEP


def _square(duties, low=0.0, high=VDD):
    """Output cycles of PERIOD, one per duty, between a low first period and the rise that ends the last cycle."""
    corners = [(0.0, low)]
    for index, duty in enumerate(duties):
        rise = (index + 1) * PERIOD
        fall = rise + duty * PERIOD
        corners += [(rise - EDGE / 2, low), (rise + EDGE / 2, high), (fall - EDGE / 2, high), (fall + EDGE / 2, low)]
    end = (len(duties) + 1) * PERIOD
    corners += [(end - EDGE / 2, low), (end + EDGE / 2, high), (end + PERIOD / 2, high)]
    time = np.arange(0, corners[-1][0], PERIOD / 1000)
    return time, np.interp(time, *zip(*corners))


def _judge(duties, low=0.0, high=VDD):
    return fmax.judge(*_square(duties, low, high), VDD, PERIOD / 2)


# search

def _limited(limit):
    tried = []

    def trial(frequency):
        tried.append(frequency)
        return frequency < limit
    return trial, tried


@pytest.mark.parametrize("limit", [1234e6, 150e6, 9.9e9])
def test_search_finds_a_known_limit_within_one_step(limit):
    trial, tried = _limited(limit)
    found = fmax.search(trial)
    assert found < limit <= found * STEP * (1 + 1e-9)
    assert tried[0] == fmax.LOWEST
    assert len(tried) <= fmax.TRIALS
    assert all(frequency < limit for frequency in tried if frequency <= found)


def test_search_reports_below_a_failing_band():
    # passes to 2.0 GHz, fails up to 2.25 GHz, passes again to 2.8 GHz; no coarse point lands in the band
    tried = []

    def trial(frequency):
        tried.append(frequency)
        return not 2.0e9 <= frequency <= 2.25e9 and frequency < 2.8e9

    found = fmax.search(trial)
    assert found < 2.0e9
    assert found * STEP >= 2.0e9
    below = [frequency for frequency in tried if frequency <= found]
    assert all(trial(frequency) for frequency in below)


@pytest.mark.parametrize("limit, message", [
    (fmax.LOWEST, "fails at 10 MHz"),
    (2 * fmax.HIGHEST, "passes at every point up to 10000 MHz"),
    (30e6, "fine walk fails at its first point"),
])
def test_undecided_search_raises(limit, message):
    trial, tried = _limited(limit)
    with pytest.raises(spice.SpiceError, match=message):
        fmax.search(trial)
    assert len(tried) <= fmax.TRIALS


def test_fine_walk_that_never_fails_raises():
    # fails only on the coarse grid's point at 1 GHz, so the fine walk passes on past it
    with pytest.raises(spice.SpiceError, match="fine walk passes up to"):
        fmax.search(lambda frequency: abs(frequency - 1e9) > 1e3)


def test_search_stops_one_trial_past_its_limit():
    trial, tried = _limited(1234e6)
    fmax.search(trial)
    needed = len(tried)
    assert fmax.search(_limited(1234e6)[0], limit=needed)
    with pytest.raises(spice.SpiceError, match=f"more than {needed - 1} trials"):
        fmax.search(_limited(1234e6)[0], limit=needed - 1)


# cycle judge

def test_clean_cycles_pass():
    assert _judge([0.5] * 8)


@pytest.mark.parametrize("duty, passes", [(0.44, False), (0.46, True), (0.54, True), (0.56, False)])
def test_duty_limits_on_both_sides(duty, passes):
    assert _judge([duty] * 8) is passes


@pytest.mark.parametrize("duties", [[0.44] + [0.5] * 7, [0.5] * 7 + [0.56], [0.46] + [0.5] * 6 + [0.54]])
def test_worst_cycle_decides_wherever_it_lies(duties):
    assert _judge(duties) is all(0.45 <= duty <= 0.55 for duty in duties)


@pytest.mark.parametrize("low, high, passes", [
    (0.0, 0.905 * VDD, True),
    (0.0, 0.895 * VDD, False),
    (0.095 * VDD, VDD, True),
    (0.105 * VDD, VDD, False),
])
def test_swing_limits(low, high, passes):
    assert _judge([0.5] * 8, low, high) is passes


def test_one_short_swing_among_full_ones_fails():
    time, output = _square([0.5] * 8)
    fourth = (time > 4 * PERIOD) & (time < 5 * PERIOD)
    output[fourth] = np.minimum(output[fourth], 0.85 * VDD)
    assert not fmax.judge(time, output, VDD, PERIOD / 2)


def test_too_few_cycles_fail():
    assert not _judge([0.5] * 7)


@pytest.mark.parametrize("ratio, passes", [(1.0, True), (1.019, True), (1.021, False), (0.979, False)])
def test_cycles_at_the_wrong_rate_fail(ratio, passes):
    # the square's cycles last PERIOD; the judge expects PERIOD * ratio
    time, output = _square([0.5] * 8)
    assert fmax.judge(time, output, VDD, PERIOD / 2, period=PERIOD * ratio) is passes


def test_judged_cycles_start_after_settling():
    time, output = _square([0.3] + [0.5] * 8)
    assert fmax.judge(time, output, VDD, 1.5 * PERIOD)
    assert not fmax.judge(time, output, VDD, 0.5 * PERIOD)


@pytest.mark.parametrize("change", [
    lambda time, output: (time, output[:-1]),
    lambda time, output: (time, np.where(time > 3e-9, np.inf, output)),
    lambda time, output: (time[::-1], output),
])
def test_garbled_arrays_raise(change):
    with pytest.raises(spice.SpiceError):
        fmax.judge(*change(*_square([0.5] * 8)), VDD, PERIOD / 2)


# deck

def test_ramp_is_the_edge_bench_ramp_until_it_fills_half_a_period():
    assert fmax.ramp(1 / 100e6) == edges.RAMP
    assert fmax.ramp(1 / 5e9) == pytest.approx(100e-12)


def test_deck_holds_gate_high_and_runs_settling_judged_and_tail_cycles():
    text = fmax.deck("ixf_icg_8", ["GCLK", "CLK", "GATE", "VDD", "VSS"], 500e6, "h.spice", "n.spice", "typ")
    assert "Xdut_clk out_clk in_clk vdd vdd 0 ixf_icg_8" in text
    assert "Cload_clk out_clk 0 1.6e-13" in text
    assert "pulse(0 {vdd} 1e-09 1.666666667e-10 1.666666667e-10 8.333333333e-10 2e-09)" in text
    assert "tran 2e-11 2.9e-08 0 2e-11" in text
    assert "wrdata fmax.txt v(out_clk)" in text


def test_mux_deck_drives_each_data_input_with_its_select():
    ports = ["X", "A0", "A1", "S", "VDD", "VSS"]
    text = fmax.deck("ixf_ckmux2_8", ports, 500e6, "h.spice", "n.spice", "typ")
    assert "Xdut_a0 out_a0 in_a0 0 0 vdd 0 ixf_ckmux2_8" in text
    assert "Xdut_a1 out_a1 0 in_a1 vdd vdd 0 ixf_ckmux2_8" in text
    assert "wrdata fmax.txt v(out_a0) v(out_a1)" in text


@pytest.mark.parametrize("cell, message", [
    ("ixf_tap_dh", "no fmax bench"),
    ("ixf_nothing", "unknown cell"),
])
def test_families_without_a_bench_raise(cell, message):
    with pytest.raises(spice.SpiceError, match=message):
        fmax.family_of(cell)


@pytest.mark.parametrize("args", [
    ["fmax", "ixf_icg_8", "--netlist", str(CASES / "nokit.spice")],
    ["fmax", "ixf_icg_8", "--netlist", str(CASES / "edges_stuck_as_icg8.spice")],
    ["fmax", "ixf_dlh_4", "--netlist", str(CASES / "edges_rc_as_icg8.spice")],
    ["fmax", "ixf_dlh_4", "--netlist", str(CASES / "fmax_clock_pin_as_dlh4.spice")],
    ["fmax", "ixf_dlh_4", "--netlist", str(CASES / "fmax_switch_as_dlh4.spice"), "--corner", "nokit"],
])
def test_bench_command_fails_on_bad_input(tmp_path, monkeypatch, capsys, args):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([*args, "--dir", str(tmp_path / "run")]) == 1
    assert capsys.readouterr().out == ""


# latch

DLH = fmax.LATCHES["dlh"]
DLH_PORTS = ["Q", "D", "GATE", "VDD", "VSS"]
STAND_IN = CASES / "fmax_switch_as_dlh4.spice"
LOW = fmax.LOW * VDD
HIGH = fmax.HIGH * VDD


def _pulse(text, name, time):
    """Value of a deck's pulse source at each time."""
    line = next(line for line in text.splitlines() if line.split()[:1] == [name])
    words = re.search(r"pulse\((.*)\)", line).group(1).replace("{vdd}", str(VDD)).split()
    first, second, delay, rise, fall, width, cycle = map(float, words)
    corners = [(0.0, first)]
    for index in range(math.ceil(time[-1] / cycle)):
        start = delay + index * cycle
        corners += [(start, first), (start + rise, second), (start + rise + width, second),
                    (start + rise + width + fall, first)]
    return np.interp(time, *zip(*corners))


def _recorded(name, frequency):
    period = 1 / frequency
    time, output = glitch.read_waveform(CASES / name, 1, fmax.stop_time(DLH, period))
    return period, time, output


@pytest.mark.parametrize("cell", ["ixf_dlh_4", "ixf_dll_4", "ixf_dlhr_4"])
def test_latches_have_a_bench(cell):
    family, drive = fmax.family_of(cell)
    assert isinstance(family, fmax.Latch) and drive == 4


@pytest.mark.parametrize("cell, gate, ports, held", [
    ("ixf_dlh_4", "GATE", DLH_PORTS, ""),
    ("ixf_dll_4", "GATE_N", ["Q", "D", "GATE_N", "VDD", "VSS"], ""),
    ("ixf_dlhr_4", "GATE", ["Q", "D", "GATE", "RESET_B", "VDD", "VSS"], " vdd"),
])
@pytest.mark.parametrize("period", [2e-9, 0.4e-9])
def test_latch_deck_moves_d_a_quarter_period_before_each_opening_gate_edge(cell, gate, ports, held, period):
    # at 2.5 GHz the gate's ramps leave it fully closed for 33 ps
    text = fmax.deck(cell, ports, 1 / period, "h.spice", "n.spice", "typ")
    assert f"Xdut out_q data gate{held} vdd 0 {cell}" in text
    assert "Cload out_q 0 8e-14" in text
    assert "wrdata fmax.txt v(out_q)" in text

    time = np.linspace(0, 12 * period, 240001)
    gate_level = _pulse(text, "Vgate", time)
    data = _pulse(text, "Vdata", time)
    opens_rising = gate == "GATE"
    gate_edges = glitch.crossings(time, gate_level, VDD / 2)
    data_edges = glitch.crossings(time, data, VDD / 2)
    assert [rising for _, rising in gate_edges[:4]] == [opens_rising, not opens_rising] * 2
    assert np.diff([moment for moment, _ in gate_edges]) == pytest.approx(period / 2)
    assert [rising for _, rising in data_edges[:4]] == [True, False] * 2
    assert np.diff([moment for moment, _ in data_edges]) == pytest.approx(period)

    # each D edge sits in the closed phase, a quarter period before the gate opens
    for moment, _ in data_edges:
        following = next((when, rising) for when, rising in gate_edges if when > moment)
        assert following[1] is opens_rising
        assert following[0] - moment == pytest.approx(period / 4)
        moving = (data > 0.01 * VDD) & (data < 0.99 * VDD) & (np.abs(time - moment) < period / 4)
        closed = gate_level[moving] if opens_rising else VDD - gate_level[moving]
        assert closed.max() < 0.02 * VDD


@pytest.mark.parametrize("frequency, fits", [(2.5e9, True), (2.9e9, True), (3.0e9, False), (5e9, False)])
def test_latch_trial_fails_unrun_where_d_cannot_end_before_the_gate_opens(tmp_path, frequency, fits):
    # above about 2.94 GHz the gate's ramps leave less than one time step fully closed
    assert fmax.data_fits(1 / frequency) is fits
    if not fits:
        assert fmax.trial("ixf_dlh_4", DLH_PORTS, VDD, "h.spice", "n.spice", tmp_path / "run", "typ",
                          frequency) is False
        assert not (tmp_path / "run").exists()


def test_latch_run_counts_settling_judged_and_tail_cycles_of_q():
    text = fmax.deck("ixf_dlh_4", DLH_PORTS, 500e6, "h.spice", "n.spice", "typ")
    assert "tran 2e-11 5.7e-08 0 2e-11" in text
    assert fmax.judged_start(DLH, 2e-9) == pytest.approx(1e-9 + 4 * 4e-9)


@pytest.mark.parametrize("bad, latch_passes, gate_passes", [(3, True, False), (4, False, False)])
def test_latch_settles_and_judges_in_cycles_of_q(bad, latch_passes, gate_passes):
    # Q cycles of PERIOD come from a gate at twice the frequency, and a clock gate at that frequency
    # would judge the same cycles from two cycles earlier
    duties = [0.5] * 13
    duties[bad] = 0.4
    time, output = _square(duties)
    assert fmax.passes(DLH, time, [output], VDD, PERIOD / 2) is latch_passes
    clock_gate, _ = fmax.family_of("ixf_icg_8")
    assert fmax.passes(clock_gate, time, [output], VDD, PERIOD / 2) is gate_passes


def test_recorded_q_at_half_the_gate_frequency_passes():
    period, time, output = _recorded("fmax_dlh4_500mhz.txt", 500e6)
    assert fmax.passes(DLH, time, [output], VDD, period)
    rises = [moment for moment, rising in glitch.crossings(time, output, VDD / 2)
             if rising and moment > fmax.judged_start(DLH, period)]
    assert np.diff(rises[:fmax.CYCLES + 1]) == pytest.approx(2 * period, rel=1e-3)


def test_recorded_stuck_q_passes_nothing_and_the_search_raises():
    period, time, output = _recorded("fmax_dlh4_5ghz.txt", 5e9)
    assert np.ptp(output) < LOW
    assert not fmax.passes(DLH, time, [output], VDD, period)
    with pytest.raises(spice.SpiceError, match="fails at 10 MHz"):
        fmax.search(lambda frequency: fmax.passes(DLH, time, [output], VDD, period))


def test_recorded_q_cut_before_the_run_stops_raises(tmp_path):
    lines = (CASES / "fmax_dlh4_500mhz.txt").read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(spice.SpiceError, match="before the run's stop"):
        glitch.read_waveform(cut, 1, fmax.stop_time(DLH, 2e-9))


def test_stand_in_latch_fmax_matches_hand_value_and_holds_again(tmp_path):
    # the stand-in's storage node swings 0.6 V +- 0.6 tanh(T / 4RC), and Q follows while that passes 0.3 V
    hand = 1 / (4 * math.atanh(0.5) * 20e3 * 20e-15)
    header = tmp_path / "header.spice"
    header.write_text(spice.model_header(TYP))
    values = fmax.measure("ixf_dlh_4", VDD, header, STAND_IN, tmp_path / "search", "typ")
    assert values["trials"] <= fmax.TRIALS
    found = values["fmax_mhz"] * 1e6
    assert hand / STEP * 0.97 <= found <= hand * 1.03

    ports = spice.subckt_ports(STAND_IN, "ixf_dlh_4")
    again = [fmax.trial("ixf_dlh_4", ports, VDD, header, STAND_IN, tmp_path / name, "typ", frequency)
             for name, frequency in (("at", found), ("above", 1.1 * found))]
    assert again == [True, False]


def test_latch_bench_command_prints_fmax(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["fmax", "ixf_dlh_4", "--netlist", str(STAND_IN), "--dir", str(tmp_path / "run")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"fmax_mhz", "trials"}
    assert 1 < float(printed["trials"]) <= fmax.TRIALS


# real cell

REAL_CELLS = ["ixf_icg_8", "ixf_dlh_4"]


@pytest.fixture(scope="module", params=REAL_CELLS)
def extracted(request, tmp_path_factory):
    """A cell as the current generator draws it, extracted through the package's cell.toml."""
    cell = request.param
    family, drive, style = RELEASE[cell]
    folder = tmp_path_factory.mktemp(cell)
    Cell(Template.load("sg13g2_dh"), family, drive, style, name=cell).write_views(folder / "views", verilog=False)
    netlists = spice.extract_cell(cell, folder / "views", folder / "extracted", folder / "signoff")
    return cell, netlists[cell]


def test_found_fmax_passes_again_and_fails_ten_percent_above(tmp_path, extracted):
    cell, netlist = extracted
    header = tmp_path / "header.spice"
    header.write_text(spice.model_header(TYP))
    values = fmax.measure(cell, VDD, header, netlist, tmp_path / "search", "typ")
    assert values["trials"] <= fmax.TRIALS
    found = values["fmax_mhz"] * 1e6
    assert fmax.LOWEST < found < fmax.HIGHEST

    ports = spice.subckt_ports(netlist, cell)
    again = [fmax.trial(cell, ports, VDD, header, netlist, tmp_path / name, "typ", frequency)
             for name, frequency in (("at", found), ("above", 1.1 * found))]
    assert again == [True, False]
