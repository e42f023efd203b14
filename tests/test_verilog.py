import re

import pytest

from ixfold.characterise.liberty import write_liberty
from ixfold.characterise.model import Arc, Characterised, Constraint, Corner, Pin, Table
from ixfold.circuits import icg, tap
from ixfold.verilog import VerilogError, verilog_text

SLEWS = [0.02, 0.1, 0.33, 0.64, 1.26]
CONSTRAINT_SLEWS = [0.02, 0.1, 0.64]
LOADS_8 = [0.0064, 0.032, 0.08, 0.16, 0.32]


def _table(base, step, index_1, index_2):
    """Every value differs: base + step x its place, so a step of either sign orders them both ways."""
    columns = len(index_2)
    values = [[round(base + step * (row * columns + column), 6) for column in range(columns)]
              for row in range(len(index_1))]
    return Table(list(index_1), values, list(index_2))


def figures(step=0.001, loads=LOADS_8):
    def delay(base):
        return _table(base, step, SLEWS, loads)

    def constraint(base):
        return _table(base, step, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS)

    arc = Arc("GCLK", "CLK", "positive_unate", delay(0.2), delay(0.05), delay(0.3), delay(0.04),
              delay(0.02), delay(0.01))
    return Characterised(
        cell="ixf_icg_8", family="icg", corner=Corner("typ", "tt", 1.2, 25), area=50.8032,
        pins=[Pin("GCLK", "output", max_capacitance=0.32), Pin("CLK", "input", 0.009, 0.0091),
              Pin("GATE", "input", 0.002, 0.0021)],
        arcs=[arc],
        constraints=[Constraint("GATE", "CLK", "setup_rising", constraint(0.07), constraint(0.05)),
                     Constraint("GATE", "CLK", "hold_rising", constraint(-0.03), constraint(-0.02))],
    )


def specify(text):
    return re.findall(r"^    (.*);$", text.split("specify\n")[1], re.M)


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.mark.parametrize("step", [0.001, -0.001])
def test_values_at_the_second_slew_and_the_rated_load(project, step):
    write_liberty(figures(step), project / "views/lib/typ/ixf_icg_8.lib")
    text = verilog_text(icg.circuit(8, "drain-inner"))

    # second slew row, fourth load column (0.16 pF = 8 x 20 fF); constraints at [1][1]
    def at(base, row, column, columns):
        return f"{base + step * (row * columns + column):.6g}"

    assert specify(text) == [
        f"(CLK => GCLK) = ({at(0.2, 1, 3, 5)}, {at(0.3, 1, 3, 5)})",
        f"$setuphold(posedge CLK, posedge GATE, {at(0.07, 1, 1, 3)}, {at(-0.03, 1, 1, 3)})",
        f"$setuphold(posedge CLK, negedge GATE, {at(0.05, 1, 1, 3)}, {at(-0.02, 1, 1, 3)})",
    ]


def test_reads_only_the_committed_liberty(project):
    write_liberty(figures(0.001), project / "views/lib/typ/ixf_icg_8.lib")
    alone = verilog_text(icg.circuit(8, "drain-inner"))
    write_liberty(figures(-0.002), project / "build/lib/typ/ixf_icg_8.lib")
    assert verilog_text(icg.circuit(8, "drain-inner")) == alone


def test_missing_committed_liberty_raises(project):
    write_liberty(figures(), project / "build/lib/typ/ixf_icg_8.lib")
    with pytest.raises(VerilogError, match="no typical Liberty views/lib/typ/ixf_icg_8.lib") as error:
        verilog_text(icg.circuit(8, "drain-inner"))
    assert "\n" not in str(error.value)


def test_another_liberty_file_when_named(project):
    write_liberty(figures(0.001), project / "views/lib/typ/ixf_icg_8.lib")
    write_liberty(figures(-0.002), project / "out/lib/typ/ixf_icg_8.lib")
    named = verilog_text(icg.circuit(8, "drain-inner"), project / "out/lib/typ/ixf_icg_8.lib")
    assert named != verilog_text(icg.circuit(8, "drain-inner"))


def test_rated_load_off_the_grid_raises(project):
    write_liberty(figures(loads=[0.0064, 0.032, 0.08, 0.1601, 0.32]), project / "views/lib/typ/ixf_icg_8.lib")
    with pytest.raises(VerilogError, match="rated load 0.16 pF is not on its load index"):
        verilog_text(icg.circuit(8, "drain-inner"))


def test_missing_hold_raises(project):
    characterised = figures()
    characterised.constraints.pop()
    write_liberty(characterised, project / "views/lib/typ/ixf_icg_8.lib")
    with pytest.raises(VerilogError, match="0 hold_rising timing groups of pin GATE"):
        verilog_text(icg.circuit(8, "drain-inner"))


def test_garbled_liberty_raises(project):
    path = project / "views/lib/typ/ixf_icg_8.lib"
    path.parent.mkdir(parents=True)
    path.write_text("library (x) {\n")
    with pytest.raises(VerilogError, match="ends early"):
        verilog_text(icg.circuit(8, "drain-inner"))


def test_tap_needs_no_liberty(project):
    assert verilog_text(tap.circuit()).endswith("module ixf_tap_dh ();\nendmodule\n")
