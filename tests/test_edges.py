import math
from pathlib import Path

import numpy as np
import pytest

from ixfold import spice
from ixfold.benches import edges
from ixfold.benches.__main__ import main

CASES = Path(__file__).parent / "cases"
TYP = spice.corner("typ")


def _measure(tmp_path, case):
    header = tmp_path / "header.spice"
    header.write_text(spice.model_header(TYP))
    return edges.measure("ixf_icg_8", TYP.vdd, header, CASES / case, tmp_path / "run", "typ")


def _crossing(time, voltage, level, after, rising):
    """First crossing of level after a time, linearly interpolated, from the raw waveform."""
    for index in np.nonzero(time > after)[0]:
        before, now = voltage[index - 1], voltage[index]
        if (before < level <= now) if rising else (before > level >= now):
            share = (level - before) / (now - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise AssertionError("no crossing")


def _waveform(tmp_path, cell, case, path):
    """Time, input and output of one path of the bench's deck, as ngspice writes them."""
    ports = spice.subckt_ports(CASES / case, cell)
    text = edges.deck(cell, ports, TYP.vdd, tmp_path / "header.spice", CASES / case, "typ")
    text = text.replace(".endc", f"wrdata wave.txt v(in_{path}) v(out_{path})\n.endc")
    spice.run(text, tmp_path / "wave", name="wave")
    data = np.loadtxt(tmp_path / "wave" / "wave.txt")
    return data[:, 0], data[:, 1], data[:, 3]


@pytest.mark.parametrize("rise, fall", [(240.0, 170.0), (170.0, 240.0)])
def test_skew_is_positive_whichever_edge_is_slower(rise, fall):
    assert edges.figures([("", rise, fall)]) == {"rise_ps": rise, "fall_ps": fall, "skew_ps": 70.0}


@pytest.mark.parametrize("a0, a1", [((100.0, 110.0), (100.0, 104.0)), ((100.0, 104.0), (110.0, 100.0))])
def test_mux_skew_is_the_worse_path(a0, a1):
    values = edges.figures([("a0_", *a0), ("a1_", *a1)])
    assert values["skew_ps"] == 10.0
    assert values["a0_skew_ps"] == abs(a0[0] - a0[1])
    assert values["a1_fall_ps"] == a1[1]


def test_no_path_raises():
    with pytest.raises(spice.SpiceError):
        edges.figures([])


def test_rc_delay_matches_hand_formula(tmp_path):
    # a ramp of full time T into R C: the output's 50% crossing comes tau ln(2 tau/T (e^(T/tau) - 1)) after it starts
    tau = 1e3 * 160e-15
    ramp = edges.RAMP
    hand = (tau * math.log(2 * tau / ramp * (math.exp(ramp / tau) - 1)) - ramp / 2) * 1e12
    values = _measure(tmp_path, "edges_rc_as_icg8.spice")
    assert values["rise_ps"] == pytest.approx(hand, abs=0.5)
    assert values["fall_ps"] == pytest.approx(hand, abs=0.5)
    assert values["skew_ps"] < 0.5


@pytest.mark.parametrize("case, slower", [
    ("edges_slow_rise_as_icg8.spice", "rise_ps"),
    ("edges_slow_fall_as_icg8.spice", "fall_ps"),
])
def test_asymmetric_cells_against_raw_waveform(tmp_path, case, slower):
    values = _measure(tmp_path, case)
    faster = "fall_ps" if slower == "rise_ps" else "rise_ps"
    assert values[slower] > values[faster] + 20
    assert values["skew_ps"] == pytest.approx(values[slower] - values[faster])

    # the same edges read a second way, from the waveform that ngspice writes
    time, source, output = _waveform(tmp_path, "ixf_icg_8", case, "clk")
    start, _ = edges.window()
    level = TYP.vdd / 2
    middle = start + edges.PERIOD / 2
    rise = _crossing(time, output, level, start, True) - _crossing(time, source, level, start, True)
    fall = _crossing(time, output, level, middle, False) - _crossing(time, source, level, middle, False)
    assert values["rise_ps"] == pytest.approx(rise * 1e12, abs=1.0)
    assert values["fall_ps"] == pytest.approx(fall * 1e12, abs=1.0)


def test_deck_holds_gate_high_and_rated_load():
    text = edges.deck("ixf_icg_8", ["GCLK", "CLK", "GATE", "VDD", "VSS"], 1.2, "h.spice", "n.spice", "typ")
    assert "Xdut_clk out_clk in_clk vdd vdd 0 ixf_icg_8" in text
    assert "Cload_clk out_clk 0 1.6e-13" in text


def test_mux_deck_drives_each_data_input_with_its_select():
    ports = ["X", "A0", "A1", "S", "VDD", "VSS"]
    text = edges.deck("ixf_ckmux2_8", ports, 1.2, "h.spice", "n.spice", "typ")
    assert "Xdut_a0 out_a0 in_a0 0 0 vdd 0 ixf_ckmux2_8" in text
    assert "Xdut_a1 out_a1 0 in_a1 vdd vdd 0 ixf_ckmux2_8" in text
    assert text.count("meas tran") == 4


@pytest.mark.parametrize("args", [
    ["edges", "ixf_icg_8", "--netlist", str(CASES / "edges_stuck_as_icg8.spice")],
    ["edges", "ixf_icg_8", "--netlist", str(CASES / "nokit.spice")],
    ["edges", "ixf_tap_dh", "--netlist", str(CASES / "edges_rc_as_icg8.spice")],
    ["edges", "ixf_icg_8", "--corner", "nokit", "--netlist", str(CASES / "edges_rc_as_icg8.spice")],
])
def test_bench_command_fails_on_a_failed_run(tmp_path, monkeypatch, capsys, args):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([*args, "--dir", str(tmp_path / "run")]) == 1
    assert capsys.readouterr().out == ""


def test_bench_command_under_signoff(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(spice.model_header(TYP))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "edges_rc_as_icg8.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert main(["edges", "ixf_icg_8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"rise_ps", "fall_ps", "skew_ps"}

    monkeypatch.setenv("SIGNOFF_VDD", "high")
    assert main(["edges", "ixf_icg_8"]) == 1


def _measure_latch(tmp_path, case):
    header = tmp_path / "header.spice"
    header.write_text(spice.model_header(TYP))
    return edges.measure("ixf_dlh_4", TYP.vdd, header, CASES / case, tmp_path / "run", "typ")


@pytest.mark.parametrize("gate, data", [((240.0, 170.0), (100.0, 150.0)), ((170.0, 240.0), (150.0, 100.0))])
def test_latch_skew_is_the_gate_path_whichever_edge_is_slower(gate, data):
    values = edges.figures([("gate_", *gate), ("d_", *data)], bound={"gate_"})
    assert values["skew_ps"] == 70.0
    assert values["d_skew_ps"] == 50.0


def test_latch_skew_needs_a_bound_path():
    with pytest.raises(spice.SpiceError):
        edges.figures([("d_", 100.0, 150.0)], bound={"gate_"})


def test_latch_deck_toggles_data_before_each_opening_edge():
    text = edges.deck("ixf_dlh_4", ["Q", "D", "GATE", "VDD", "VSS"], 1.2, "h.spice", "n.spice", "typ")
    assert "Xdut_gate out_gate data_gate in_gate vdd 0 ixf_dlh_4" in text
    assert "Xdut_d out_d in_d vdd vdd 0 ixf_dlh_4" in text
    data = next(line for line in text.splitlines() if line.startswith("Vdata_gate"))
    delay, period = float(data.split()[5]), float(data.split()[-1].rstrip(")"))
    assert delay == pytest.approx(edges.edge_start(0) - edges.PERIOD / 4)
    assert period == pytest.approx(2 * edges.PERIOD)


def test_latch_deck_opens_a_low_gate_on_its_falling_edge():
    text = edges.deck("ixf_dll_4", ["Q", "D", "GATE_N", "VDD", "VSS"], 1.2, "h.spice", "n.spice", "typ")
    assert "Vin_gate in_gate 0 pulse({vdd} 0" in text
    assert "Xdut_d out_d in_d 0 vdd 0 ixf_dll_4" in text
    assert "meas tran rise_gate trig v(in_gate) val=0.6 td=" in text
    assert text.count("fall=1 targ v(out_gate)") == 2


@pytest.mark.parametrize("case, slower", [
    ("edges_slow_rise_as_dlh4.spice", "gate_rise_ps"),
    ("edges_slow_fall_as_dlh4.spice", "gate_fall_ps"),
])
def test_latch_gate_path_against_raw_waveform(tmp_path, case, slower):
    values = _measure_latch(tmp_path, case)
    faster = "gate_fall_ps" if slower == "gate_rise_ps" else "gate_rise_ps"
    assert values[slower] > values[faster] + 20
    assert values["skew_ps"] == pytest.approx(values[slower] - values[faster])

    # Q rises at the third opening edge and falls at the fourth, read again from the waveform
    time, gate, output = _waveform(tmp_path, "ixf_dlh_4", case, "gate")
    level = TYP.vdd / 2
    first = edges.edge_start(edges.SETTLE_CYCLES) - edges.PERIOD / 4
    second = first + edges.PERIOD
    rise = _crossing(time, output, level, first, True) - _crossing(time, gate, level, first, True)
    fall = _crossing(time, output, level, second, False) - _crossing(time, gate, level, second, True)
    assert values["gate_rise_ps"] == pytest.approx(rise * 1e12, abs=1.0)
    assert values["gate_fall_ps"] == pytest.approx(fall * 1e12, abs=1.0)
    assert set(values) == {"gate_rise_ps", "gate_fall_ps", "gate_skew_ps", "d_rise_ps", "d_fall_ps",
                           "d_skew_ps", "skew_ps"}


def test_latch_with_a_stuck_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        _measure_latch(tmp_path, "edges_stuck_as_dlh4.spice")
