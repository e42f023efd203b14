from pathlib import Path

import numpy as np
import pytest

from ixfold import spice
from ixfold.benches import edges, glitch
from ixfold.benches.__main__ import main

CASES = Path(__file__).parent / "cases"
TYP = spice.corner("typ")
VDD = TYP.vdd
DELAY = 200e-12
EDGE = 100e-12


def _trapezoid(time, starts, ends, heights):
    """Pulses from 0 to each height, ramping for EDGE from each start and back from each end."""
    wave = np.zeros_like(time)
    for start, end, height in zip(starts, ends, heights):
        points = ([start, start + EDGE, end, end + EDGE], [0, height, height, 0])
        wave += np.interp(time, *points)
    return wave


def _waveform(excursions=(), pulse_heights=None):
    """Clock and output of the bench's 16 cycles, with (cycle, offset in the window, level in VDD) excursions.

    Disabled cycles take an excursion as a spike from 0, enabled cycles as a spike from VDD.
    """
    time = np.arange(0, glitch.stop_time(glitch.ENABLES), 5e-12)
    cycles = range(len(glitch.ENABLES))
    rises = [edges.edge_start(cycle) for cycle in cycles]
    falls = [rise + edges.PERIOD / 2 for rise in rises]
    clock = _trapezoid(time, rises, falls, [VDD] * len(rises))

    heights = pulse_heights or [VDD * enabled for enabled in glitch.ENABLES]
    output = _trapezoid(time, [rise + DELAY for rise in rises], [fall + DELAY for fall in falls], heights)
    for cycle, offset, level in excursions:
        middle = glitch.rise_middle(cycle) + offset
        rail = VDD * glitch.ENABLES[cycle]
        output += np.interp(time, [middle - EDGE, middle, middle + EDGE], [0, level * VDD - rail, 0])
    return time, clock, output


def _write(path, *columns):
    np.savetxt(path, np.column_stack(columns))
    return path


# counting

def test_clean_waveform_counts_no_pulse_and_eight_passed():
    assert glitch.count(*_waveform(), VDD, glitch.ENABLES) == (0, 8)


@pytest.mark.parametrize("first, second", [(0.12, 0.08), (0.08, 0.12)])
def test_only_the_excursion_past_ten_percent_counts(first, second):
    time, clock, output = _waveform([(2, 1.5e-9, first), (5, 3e-9, second)])
    assert glitch.count(time, clock, output, VDD, glitch.ENABLES) == (1, 8)


def test_undershoot_past_ten_percent_counts():
    time, clock, output = _waveform([(3, 2e-9, -0.12), (4, 2e-9, -0.08)])
    assert glitch.count(time, clock, output, VDD, glitch.ENABLES) == (1, 8)


@pytest.mark.parametrize("first, second", [(0.88, 0.92), (0.92, 0.88)])
def test_only_the_dip_below_ninety_percent_counts(first, second):
    time, clock, output = _waveform([(9, 1.5e-9, first), (14, 3e-9, second)])
    assert glitch.count(time, clock, output, VDD, glitch.ENABLES) == (1, 8)


def test_runt_pulse_is_not_passed():
    heights = [VDD * enabled for enabled in glitch.ENABLES]
    heights[11] = 0.85 * VDD
    time, clock, output = _waveform(pulse_heights=heights)
    assert glitch.count(time, clock, output, VDD, glitch.ENABLES) == (0, 7)


def test_pulse_that_stays_above_ten_percent_is_not_passed():
    time, clock, output = _waveform()
    output = np.where(time > edges.edge_start(15) + edges.PERIOD / 2, np.maximum(output, 0.15 * VDD), output)
    assert glitch.count(time, clock, output, VDD, glitch.ENABLES) == (0, 7)


def test_short_waveform_raises():
    time, clock, output = _waveform()
    keep = time < glitch.rise_middle(12)
    with pytest.raises(spice.SpiceError, match="12 high windows, not the 16"):
        glitch.count(time[keep], clock[keep], output[keep], VDD, glitch.ENABLES)


@pytest.mark.parametrize("change", [
    lambda time, clock, output: (time, clock, output[:-1]),
    lambda time, clock, output: (time, clock, np.where(time > 50e-9, np.nan, output)),
    lambda time, clock, output: (time[::-1], clock, output),
    lambda time, clock, output: (time[:1], clock[:1], output[:1]),
])
def test_garbled_arrays_raise(change):
    with pytest.raises(spice.SpiceError):
        glitch.count(*change(*_waveform()), VDD, glitch.ENABLES)


# waveform file

def test_waveform_file_reads_back(tmp_path):
    time, clock, output = _waveform()
    path = _write(tmp_path / "wave.txt", time, clock, time, output)
    read = glitch.read_waveform(path, 2, time[-1])
    assert all(np.allclose(column, expected) for column, expected in zip(read, (time, clock, output)))


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("", "cannot be read"),
    ("0 0 0 0\n1e-9 0.6 1e-9 garbled\n", "cannot be read"),
    ("0 0 0 0\n1e-9 0.6 1e-9\n", "cannot be read"),
    ("0 0\n1e-9 0.6\n", "2 columns, not 4"),
    ("0 0 0 0\n1e-9 nan 1e-9 0\n2e-9 0 2e-9 0\n", "not a finite number"),
    ("0 0 0 0\n2e-9 0 2e-9 0\n1e-9 0 1e-9 0\n", "time falls"),
    ("0 0 0 0\n1e-9 0 1.5e-9 0\n2e-9 0 2e-9 0\n", "time columns that differ"),
    ("0 0 0 0\n1e-9 0 1e-9 0\n1.5e-9 0 1.5e-9 0\n", "before the run's stop"),
])
def test_bad_waveform_file_raises(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        glitch.read_waveform(path, 2, 2e-9)


# stimulus

def test_gate_toggles_four_times_in_the_middle_of_each_high_phase():
    points = glitch.gate_points(glitch.ENABLES)
    times = np.array([moment for moment, _ in points])
    levels = np.array([level for _, level in points])
    assert np.all(np.diff(times) > 0)
    for cycle, enabled in enumerate(glitch.ENABLES):
        rise = glitch.rise_middle(cycle)
        middle = (times > rise + 1e-9) & (times < rise + 4e-9)
        assert np.count_nonzero(np.diff(levels[middle])) == 4
        assert np.interp(rise, times, levels) == enabled
        assert np.interp(rise + edges.PERIOD / 2, times, levels) == enabled
        assert not np.any((times > rise) & (times < rise + 1e-9) | (times > rise + 4e-9) & (times < rise + 5e-9))


def test_deck_loads_the_output_and_writes_both_waveforms():
    text = glitch.deck("ixf_icg_8", ["GCLK", "CLK", "GATE", "VDD", "VSS"], 1.2, "h.spice", "n.spice", "typ")
    assert "Xdut gclk clk gate vdd 0 ixf_icg_8" in text
    assert "Cload gclk 0 1.6e-13" in text
    assert "wrdata glitch.txt v(clk) v(gclk)" in text


# whole bench

@pytest.mark.parametrize("case, expected", [
    ("glitch_and_as_icg8.spice", {"pulses": 16, "passed": 8}),
    ("edges_stuck_as_icg8.spice", {"pulses": 0, "passed": 0}),
])
def test_stand_ins_count_as_by_hand(tmp_path, case, expected):
    header = tmp_path / "header.spice"
    header.write_text(spice.model_header(TYP))
    assert glitch.measure("ixf_icg_8", VDD, header, CASES / case, tmp_path / "run", "typ") == expected


@pytest.mark.parametrize("args", [
    ["glitch", "ixf_icg_8", "--netlist", str(CASES / "nokit.spice")],
    ["glitch", "ixf_tap_dh", "--netlist", str(CASES / "edges_rc_as_icg8.spice")],
    ["glitch", "ixf_ckmux2_8", "--netlist", str(CASES / "edges_rc_as_icg8.spice")],
])
def test_bench_command_fails_on_bad_input(tmp_path, monkeypatch, capsys, args):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([*args, "--dir", str(tmp_path / "run")]) == 1
    assert capsys.readouterr().out == ""
