from pathlib import Path

import numpy as np
import pytest

from ixfold import Template, ckmux2, spice
from ixfold.benches import edges

CASES = Path(__file__).parent / "cases"
STAND_IN = CASES / "compare_switch_as_ckmux8.spice"
TYP = spice.corner("typ")
CELL = "ixf_ckmux2_8"
MEASURES = ["rise_a0", "fall_a0", "rise_a1", "fall_a1"]


def _header(folder):
    header = Path(folder) / "header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(spice.model_header(TYP))
    return header


# worse path and missing measures, on logs written here

def _log(values):
    return "".join(f"{name} = {value:e}\n" for name, value in values.items())


def _fake_run(monkeypatch, values):
    def run(deck, folder, expect=(), name="run", budget=None):
        log = Path(folder) / f"{name}.log"
        return spice.Result(spice.parse_log(_log(values), expect, source=str(log)), 1, log)

    monkeypatch.setattr(spice, "run", run)


@pytest.mark.parametrize("delays, worse", [
    ({"rise_a0": 140e-12, "fall_a0": 110e-12, "rise_a1": 120e-12, "fall_a1": 115e-12}, "a0"),
    ({"rise_a0": 120e-12, "fall_a0": 115e-12, "rise_a1": 110e-12, "fall_a1": 140e-12}, "a1"),
])
def test_measured_skew_is_the_worse_path(tmp_path, monkeypatch, delays, worse):
    _fake_run(monkeypatch, delays)
    values = edges.measure(CELL, TYP.vdd, tmp_path / "h.spice", STAND_IN, tmp_path / "run", "typ")
    assert values["a0_rise_ps"] == pytest.approx(delays["rise_a0"] * 1e12)
    assert values["a1_fall_ps"] == pytest.approx(delays["fall_a1"] * 1e12)
    assert values[f"{worse}_skew_ps"] == pytest.approx(30.0)
    assert values["skew_ps"] == pytest.approx(30.0)
    better = "a1" if worse == "a0" else "a0"
    assert values[f"{better}_skew_ps"] == pytest.approx(5.0)


@pytest.mark.parametrize("missing", MEASURES)
def test_value_missing_from_the_log_fails(tmp_path, monkeypatch, missing):
    _fake_run(monkeypatch, {name: 100e-12 for name in MEASURES if name != missing})
    with pytest.raises(spice.SpiceError, match=f"no value printed for {missing}"):
        edges.measure(CELL, TYP.vdd, tmp_path / "h.spice", STAND_IN, tmp_path / "run", "typ")


@pytest.mark.parametrize("failing", MEASURES)
def test_failed_ngspice_measure_of_either_path_fails(tmp_path, monkeypatch, failing):
    # The measure's output node is swapped for the supply, which never crosses half of VDD, so ngspice
    # prints a failed measure and still exits 0.
    deck = edges.deck

    def broken(*args):
        lines = deck(*args).splitlines()
        for index, line in enumerate(lines):
            if line.startswith(f"meas tran {failing} "):
                lines[index] = line.replace(f"targ v(out_{failing[-2:]})", "targ v(vdd)")
        return "\n".join(lines) + "\n"

    monkeypatch.setattr(edges, "deck", broken)
    with pytest.raises(spice.SpiceError, match="ngspice reports"):
        edges.measure(CELL, TYP.vdd, _header(tmp_path), STAND_IN, tmp_path / "run", "typ")


def test_stand_in_measures_every_path(tmp_path):
    values = edges.measure(CELL, TYP.vdd, _header(tmp_path), STAND_IN, tmp_path / "run", "typ")
    assert set(values) == {f"{path}_{edge}_ps" for path in ("a0", "a1") for edge in ("rise", "fall", "skew")} | {
        "skew_ps"}
    assert all(value > 0 for key, value in values.items() if not key.endswith("skew_ps"))


# the extracted mux against a second simulation

# 100 MHz, a 100 ps 20-80% ramp and 8 x 20 fF, as the edge bench is specified
PERIOD = 10e-9
RAMP = 100e-12 / 0.6
LOAD = 160e-15
STEP = 2e-12


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The clock mux as the current generator draws it, extracted through the package's cell.toml."""
    folder = tmp_path_factory.mktemp("mux")
    ckmux2(Template.load("sg13g2_dh"), 8).write_views(folder / "views", verilog=False)
    netlists = spice.extract_cell(CELL, folder / "views", folder / "extracted", folder / "signoff")
    return netlists[CELL]


def _plain_deck(header, netlist, ports):
    pulse = f"pulse(0 {{vdd}} {PERIOD / 2:g} {RAMP:g} {RAMP:g} {PERIOD / 2 - RAMP:g} {PERIOD:g})"
    held = {"a0": {"A0": "a0", "A1": "0", "S": "0"}, "a1": {"A0": "0", "A1": "a1", "S": "vdd"}}
    lines = ["second look at the clock mux edges", f".include {header}", f".include {netlist}", "Vdd vdd 0 {vdd}"]
    for key, nets in held.items():
        nets = {**nets, "X": f"x_{key}", "VDD": "vdd", "VSS": "0"}
        lines += [f"V{key} {key} 0 {pulse}", f"X{key} {' '.join(nets[port] for port in ports)} {CELL}",
                  f"C{key} x_{key} 0 {LOAD:g}"]
    lines += [".control", f"tran {STEP:g} {3.25 * PERIOD:g} 0 {STEP:g}",
              "wrdata wave.txt v(a0) v(x_a0) v(a1) v(x_a1)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _crossing(time, values, level, after, rising):
    """First crossing of level after a time, linearly interpolated between samples."""
    for index in np.nonzero(time > after)[0]:
        before, now = values[index - 1], values[index]
        if (before < level <= now) if rising else (before > level >= now):
            return time[index - 1] + (level - before) / (now - before) * (time[index] - time[index - 1])
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} V after {after} s")


def test_extracted_mux_edges_match_a_second_simulation(tmp_path, extracted):
    header = _header(tmp_path)
    values = edges.measure(CELL, TYP.vdd, header, extracted, tmp_path / "bench", "typ")

    ports = spice.subckt_ports(extracted, CELL)
    folder = tmp_path / "plain"
    spice.run(_plain_deck(header.resolve(), Path(extracted).resolve(), ports), folder, name="plain")
    data = np.loadtxt(folder / "wave.txt")
    time = data[:, 0]
    level = TYP.vdd / 2

    # the third cycle's rising input edge, then its falling one
    for column, key in ((1, "a0"), (5, "a1")):
        source, output = data[:, column], data[:, column + 2]
        for edge, after, rising in (("rise", 2 * PERIOD, True), ("fall", 2.5 * PERIOD, False)):
            delay = _crossing(time, output, level, after, rising) - _crossing(time, source, level, after, rising)
            assert values[f"{key}_{edge}_ps"] == pytest.approx(delay * 1e12, abs=1.0), (key, edge)
