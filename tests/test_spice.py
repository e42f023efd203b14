import math

import pytest

from ixfold import spice
from ixfold.spice import Budget, SpiceError, parse_log

RC_DECK = """rc step
V1 in 0 pwl(0 0 1n 0 1.1n 1.2)
R1 in out 1k
C1 out 0 100f
.control
tran 1p 3n
meas tran delay trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1
{extra}
.endc
.end
"""


def test_log_values():
    text = (
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
        "delay               =  7.344776e-11 targ=  1.123448e-09 trig=  1.050000e-09\n"
        "delay = 7.344776e-11\n"
        "skew_ps = 12.5\n"
        "skew_ps = -3\n"
    )
    values = parse_log(text, expect=["delay", "skew_ps"])
    assert values == {"delay": [7.344776e-11, 7.344776e-11], "skew_ps": [12.5, -3.0]}


@pytest.mark.parametrize("text, message", [
    ("Error: measure  bad  trig(TRIG) : out of interval\n", "ngspice reports"),
    (" meas tran bad trig v(in) val=0.6 rise=3 targ v(out) val=0.6 rise=1 failed!\n", "ngspice reports"),
    ("Warning from checkvalid: vector bad is not available or has zero length.\n", "ngspice reports"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n", "ngspice reports"),
    ("skew_ps = \n", "not a number"),
    ("skew_ps = twelve\n", "not a number"),
    ("skew_ps = nan\n", "not a number"),
    ("rise_ps = 12\n", "no value printed for skew_ps"),
])
def test_bad_log_raises(text, message):
    with pytest.raises(SpiceError, match=message):
        parse_log(text, expect=["skew_ps"])


def test_run_reads_values_and_counts_transients(tmp_path):
    extra = "alterparam dummy=1\nreset\ntran 1p 3n\nmeas tran again trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1"
    deck = RC_DECK.format(extra=extra).replace("R1 in out 1k", ".param dummy=0\nR1 in out 1k")
    result = spice.run(deck, tmp_path / "run", expect=["delay", "again"])
    assert result.transients == 2
    assert result["delay"] == pytest.approx(result["again"], rel=1e-6)

    # ramp of 0.1 ns into 100 ps: the 50% crossing a time tau * ln(2 (e - 1)) after the ramp starts
    tau = ramp = 100e-12
    hand = tau * math.log(2 * tau / ramp * (math.exp(ramp / tau) - 1)) - ramp / 2
    assert result["delay"] == pytest.approx(hand, abs=0.3e-12)


def test_failed_measure_raises(tmp_path):
    extra = "meas tran bad trig v(in) val=0.6 rise=3 targ v(out) val=0.6 rise=1"
    with pytest.raises(SpiceError, match="ngspice reports"):
        spice.run(RC_DECK.format(extra=extra), tmp_path / "run", expect=["delay"])


def test_missing_value_raises(tmp_path):
    with pytest.raises(SpiceError, match="no value printed for skew"):
        spice.run(RC_DECK.format(extra=""), tmp_path / "run", expect=["delay", "skew"])


def test_value_printed_twice_differently_raises(tmp_path):
    result = spice.run(RC_DECK.format(extra='echo "delay = 1"'), tmp_path / "run")
    with pytest.raises(SpiceError, match="different values"):
        result["delay"]


def test_nonzero_exit_raises(tmp_path):
    deck = RC_DECK.format(extra="").replace("C1 out 0 100f", "X1 out 0 nokit_cell")
    with pytest.raises(SpiceError, match="exited with"):
        spice.run(deck, tmp_path / "run")


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        spice.run(RC_DECK.format(extra=""), tmp_path / "run")


def test_budget_stops_one_past_its_limit(tmp_path):
    budget = Budget(2)
    spice.run(RC_DECK.format(extra=""), tmp_path / "one", budget=budget)
    spice.run(RC_DECK.format(extra=""), tmp_path / "two", budget=budget)
    assert budget.remaining == 0
    with pytest.raises(SpiceError, match="limit of 2"):
        spice.run(RC_DECK.format(extra=""), tmp_path / "three", budget=budget)


def test_header_and_init_name_the_corner_and_one_thread():
    header = spice.model_header(spice.corner("slow"))
    assert "cornerMOSlv.lib mos_ss" in header
    assert ".temp 125" in header and ".param vdd=1.08" in header
    init = spice.spiceinit()
    assert "set num_threads=1" in init
    assert init.count("osdi ") == len(spice.OSDI_FILES)


def test_unknown_corner_and_kit_raise(monkeypatch):
    with pytest.raises(SpiceError, match="unknown corner nokit"):
        spice.corner("nokit")
    monkeypatch.setenv("PDK_ROOT", "nokit")
    with pytest.raises(SpiceError, match="no ihp-sg13g2 kit"):
        spice.model_header(spice.corner("typ"))


def test_subckt_ports(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A Y\n.ends\n.subckt cell_a X A\n+ VDD VSS w=1\nR1 A X 1\n.ends\n")
    assert spice.subckt_ports(netlist, "cell_a") == ["X", "A", "VDD", "VSS"]
    with pytest.raises(SpiceError, match="no subcircuit nokit"):
        spice.subckt_ports(netlist, "nokit")
    with pytest.raises(SpiceError, match="is missing"):
        spice.subckt_ports(tmp_path / "none.spice", "cell_a")
