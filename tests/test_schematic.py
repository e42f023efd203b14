import re

from ixfold import Template, icg, tap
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
