import subprocess
from pathlib import Path

import numpy as np
import pytest

from ixfold import spice
from ixfold.benches import edges, fmax
from ixfold.benches.__main__ import main

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
TYP = spice.corner("typ")
VDD = TYP.vdd
PERIOD = 1e-9
EDGE = 0.05 * PERIOD

# ratio of the bracket after the search's bisection steps
STEP = (fmax.HIGHEST / fmax.LOWEST) ** (1 / 2 ** fmax.STEPS)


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


@pytest.mark.parametrize("limit", [1234e6, 10.5e6, 9.9e9])
def test_search_finds_a_known_limit_within_one_step(limit):
    trial, tried = _limited(limit)
    found = fmax.search(trial)
    assert found < limit <= found * STEP * (1 + 1e-9)
    assert tried[:2] == [fmax.LOWEST, fmax.HIGHEST]
    assert len(tried) == fmax.TRIALS == 16


@pytest.mark.parametrize("limit, message", [
    (fmax.LOWEST, "fails at 10 MHz"),
    (2 * fmax.HIGHEST, "passes at 10000 MHz"),
])
def test_unbracketed_search_raises(limit, message):
    trial, tried = _limited(limit)
    with pytest.raises(spice.SpiceError, match=message):
        fmax.search(trial)
    assert len(tried) <= 2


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
    ("ixf_dlh_4", "latch fmax bench .* is not built yet"),
    ("ixf_dlhr_4", "latch fmax bench .* is not built yet"),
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
])
def test_bench_command_fails_on_bad_input(tmp_path, monkeypatch, capsys, args):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([*args, "--dir", str(tmp_path / "run")]) == 1
    assert capsys.readouterr().out == ""


# real cell

@pytest.fixture(scope="module")
def extracted():
    """The extracted clock gate, built and extracted again so that it matches the current generator."""
    subprocess.run(["make", "cells"], cwd=ROOT, check=True)
    subprocess.run(["signoff", "extract", "signoff/central.toml", "ixf_icg_8", "--out", "build/benches/signoff",
                    "-j", "2"], cwd=ROOT, check=True)
    netlist = ROOT / "build" / "extracted" / "ixf_icg_8.spice"
    assert netlist.is_file()
    return netlist


def test_found_fmax_passes_again_and_fails_ten_percent_above(tmp_path, extracted):
    header = tmp_path / "header.spice"
    header.write_text(spice.model_header(TYP))
    values = fmax.measure("ixf_icg_8", VDD, header, extracted, tmp_path / "search", "typ")
    assert values["trials"] == 16
    found = values["fmax_mhz"] * 1e6
    assert fmax.LOWEST < found < fmax.HIGHEST

    ports = spice.subckt_ports(extracted, "ixf_icg_8")
    again = [fmax.trial("ixf_icg_8", ports, VDD, header, extracted, tmp_path / name, "typ", frequency)
             for name, frequency in (("at", found), ("above", 1.1 * found))]
    assert again == [True, False]
