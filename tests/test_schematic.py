import re

import pytest

from ixfold import Template, ckmux2, icg, tap
from ixfold.schematic import cdl_text

DEVICE = re.compile(r"^(M\w+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=([\d.]+)u l=0.13u ng=(\d+)$")


def _devices(text):
    rows = [line for line in text.splitlines() if line.startswith("M")]
    parsed = [DEVICE.match(line) for line in rows]
    assert all(parsed), rows
    return {match.group(1): match.groups()[1:] for match in parsed}


def test_icg_output_stage():
    text = cdl_text(icg(Template.load("sg13g2_dh"), drive=8).circuit)
    devices = _devices(text)
    n, p = devices["MNOUT"], devices["MPOUT"]
    assert n[1] == p[1]
    assert n[:1] + n[2:] == ("GCLK", "VSS", "VSS", "sg13_lv_nmos", "5.92", "8")
    assert p[:1] + p[2:] == ("GCLK", "VDD", "VDD", "sg13_lv_pmos", "8.96", "8")


def test_no_multiplier():
    for cell in (icg(Template.load("sg13g2_dh"), drive=8), tap(Template.load("sg13g2_dh"))):
        text = cdl_text(cell.circuit)
        assert " m=" not in text.lower()
        assert text.splitlines()[1].split()[:2] == [".SUBCKT", cell.name]
        assert text.rstrip().endswith(".ENDS")


def _inverters_after(devices, net, output):
    """Inverters passed from net to output, following the one NMOS and PMOS pair that net drives."""
    count = 0
    while net != output:
        driven = {n[0] for n in devices.values() if n[1] == net and n[2] in ("VSS", "VDD")}
        if len(driven) != 1 or count > 8:
            raise AssertionError(f"{net} does not drive exactly one inverter: {driven}")
        net = driven.pop()
        count += 1
    return count


@pytest.mark.parametrize("drive", (4, 8))
def test_ckmux2_inverts_an_odd_number_of_times_after_m(drive):
    devices = _devices(cdl_text(ckmux2(Template.load("sg13g2_dh"), drive=drive).circuit))
    assert _inverters_after(devices, "m", "X") == 3


def test_ckmux2_stage_walk_stops_on_a_fork():
    devices = {"MNA": ("b", "a", "VSS", "VSS", "sg13_lv_nmos", "1", "1"),
               "MNB": ("c", "a", "VSS", "VSS", "sg13_lv_nmos", "1", "1")}
    with pytest.raises(AssertionError):
        _inverters_after(devices, "a", "X")
