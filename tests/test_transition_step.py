import math
from pathlib import Path

import pytest

from ixfold import compare, spice
from ixfold.characterise.liberty import LibertyError, read_liberty

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
TYP = spice.corner("typ")

# smallest grid point of the table, in the library's units (ns, pF)
SLEW = 0.019
LOAD = 0.0064
FINE_STEP = 1e-12
STOP = 2e-9
DELAY = 0.1e-9

# allowed error of a Liberty figure: 5% of the simulated one or 2 ps, the larger
SHARE = 0.05
FLOOR = 2e-3


class PointError(RuntimeError):
    pass


def liberty_point(path, cell, pin, related_pin, when, table, slew, load):
    """One value of a timing table, at grid point (slew, load)."""
    library = read_liberty(path)
    cells = library.find("cell", cell)
    pins = cells[0].find("pin", pin) if cells else []
    if not pins:
        raise PointError(f"{path} has no pin {pin} of {cell}")
    arcs = [timing for timing in pins[0].find("timing")
            if timing.attributes.get("related_pin") == [related_pin]
            and timing.attributes.get("when", [""]) == [when]]
    if len(arcs) != 1:
        raise PointError(f"{path}: {len(arcs)} arcs from {related_pin} to {pin} when {when!r}")
    tables = arcs[0].find(table)
    if not tables:
        raise PointError(f"{path}: the arc from {related_pin} when {when!r} has no {table}")
    index_1, index_2, rows = tables[0].table()
    try:
        return rows[index_1.index(slew)][index_2.index(load)]
    except (ValueError, TypeError):
        raise PointError(f"{path}: ({slew}, {load}) is not a grid point of {table}") from None


def allowed(simulated):
    return max(SHARE * simulated, FLOOR)


def within(liberty, simulated):
    if not (math.isfinite(liberty) and math.isfinite(simulated) and simulated > 0):
        raise PointError(f"cannot compare {liberty!r} with {simulated!r}")
    return abs(liberty - simulated) <= allowed(simulated)


def rise_transition(netlist, folder, cell, slew, load, max_step=FINE_STEP):
    """X's 20-80% rise, in ns, as S rises with A0 low and A1 high: a plain deck of our own."""
    vdd = TYP.vdd

    # The ramp is worked out here rather than by engine.full_ramp, so that this second
    # simulation shares no input code with the characteriser it checks.
    ramp = slew * 1e-9 / (spice.SLEW_HIGH - spice.SLEW_LOW)
    nets = {"VDD": "vdd", "VSS": "0", "A0": "0", "A1": "vdd", "S": "s", "X": "x"}
    ports = spice.subckt_ports(netlist, cell)
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise PointError(f"{cell} port {', '.join(unknown)} has no net in the deck")
    header = Path(folder) / "header.spice"
    Path(folder).mkdir(parents=True, exist_ok=True)
    header.write_text(spice.model_header(TYP))
    deck = "\n".join([
        f"{cell} X rise from S, A0 low and A1 high, {load * 1e3:g} fF",
        f".include {header}",
        f".include {Path(netlist).absolute()}",
        f"Vdd vdd 0 {vdd}",
        f"Vs s 0 pwl(0 0 {DELAY:.6g} 0 {DELAY + ramp:.6g} {vdd})",
        f"Xdut {' '.join(nets[port] for port in ports)} {cell}",
        f"Cx x 0 {load * 1e-12:.6g}",
        ".control",
        f"tran {max_step:.6g} {STOP:.6g} 0 {max_step:.6g}",
        f"meas tran transition trig v(x) val={spice.SLEW_LOW * vdd:.6g} rise=1 "
        f"targ v(x) val={spice.SLEW_HIGH * vdd:.6g} rise=1",
        ".endc",
        ".end",
    ]) + "\n"
    result = spice.run(deck, folder, expect=["transition"], name="rise")
    return result["transition"] * 1e9


# judgement

@pytest.mark.parametrize("liberty, simulated, inside", [
    (18.99e-3, 17.0e-3, True),
    (19.01e-3, 17.0e-3, False),
    (15.01e-3, 17.0e-3, True),
    (14.99e-3, 17.0e-3, False),
    (104.9e-3, 100.0e-3, True),
    (105.1e-3, 100.0e-3, False),
    (95.1e-3, 100.0e-3, True),
    (94.9e-3, 100.0e-3, False),
])
def test_band_is_five_percent_or_two_ps(liberty, simulated, inside):
    assert within(liberty, simulated) is inside


@pytest.mark.parametrize("liberty, simulated", [(math.nan, 17e-3), (17e-3, math.inf), (17e-3, 0.0)])
def test_unreadable_figures_fail(liberty, simulated):
    with pytest.raises(PointError):
        within(liberty, simulated)


# Liberty reading

def test_point_reads_the_arc_named_by_when():
    path = ROOT / "views" / "lib" / "typ" / "ixf_ckmux2_8.lib"
    selected = liberty_point(path, "ixf_ckmux2_8", "X", "S", "!A0&A1", "rise_transition", SLEW, LOAD)
    other = liberty_point(path, "ixf_ckmux2_8", "X", "S", "A0&!A1", "rise_transition", SLEW, LOAD)
    assert selected != other
    assert 0.005 < selected < 0.05


@pytest.mark.parametrize("args, message", [
    (("nokit_cell", "X", "S", "!A0&A1", "rise_transition", SLEW, LOAD), "no pin X of nokit_cell"),
    (("ixf_ckmux2_8", "X", "S", "A0&A1", "rise_transition", SLEW, LOAD), "0 arcs from S"),
    (("ixf_ckmux2_8", "X", "S", "!A0&A1", "rise_constraint", SLEW, LOAD), "has no rise_constraint"),
    (("ixf_ckmux2_8", "X", "S", "!A0&A1", "rise_transition", 0.02, LOAD), "not a grid point"),
])
def test_point_outside_the_library_fails(args, message):
    path = ROOT / "views" / "lib" / "typ" / "ixf_ckmux2_8.lib"
    with pytest.raises(PointError, match=message):
        liberty_point(path, *args)


def test_garbled_or_missing_library_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (ixf_ckmux2_8) { pin (X) { timing ( { }")
    for path in (garbled, tmp_path / "missing.lib"):
        with pytest.raises(LibertyError):
            liberty_point(path, "ixf_ckmux2_8", "X", "S", "!A0&A1", "rise_transition", SLEW, LOAD)


# the deck against a hand calculation

def test_rc_rise_is_rc_ln4(tmp_path):
    """Once S's 32 ps ramp has ended, X rises as 1 - k exp(-t/RC), so 20-80% takes RC ln 4."""
    rc = 78.125e3 * LOAD * 1e-12
    measured = rise_transition(CASES / "transition_rc_as_ckmux2_8.spice", tmp_path, "ixf_ckmux2_8", SLEW, LOAD)
    assert measured == pytest.approx(rc * math.log(4) * 1e9, rel=0.005)


def test_output_that_never_rises_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        rise_transition(CASES / "transition_stuck_as_ckmux2_8.spice", tmp_path, "ixf_ckmux2_8", SLEW, LOAD)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="is missing"):
        rise_transition(tmp_path / "none.spice", tmp_path, "ixf_ckmux2_8", SLEW, LOAD)


# the committed Liberty at its fastest output edge

def test_smallest_load_rise_transition_against_a_fine_step(tmp_path):
    cell = "ixf_ckmux2_8"
    compare.build_views([cell], tmp_path / "views")
    netlists = spice.extract_cell(cell, tmp_path / "views", tmp_path / "extracted", tmp_path / "log")
    simulated = rise_transition(netlists[cell], tmp_path / "run", cell, SLEW, LOAD)
    liberty = liberty_point(ROOT / "views" / "lib" / "typ" / f"{cell}.lib", cell, "X", "S", "!A0&A1",
                            "rise_transition", SLEW, LOAD)
    assert within(liberty, simulated), (
        f"Liberty {liberty * 1e3:.2f} ps against {simulated * 1e3:.2f} ps simulated; "
        f"{allowed(simulated) * 1e3:.2f} ps allowed")
