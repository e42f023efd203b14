import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ixfold import verilog
from ixfold.characterise.liberty import write_liberty
from ixfold.characterise.model import Arc, Characterised, Constraint, Corner, Pin, PulseWidth, Table
from ixfold.circuits import ckmux2, dlh, icg, tap
from ixfold.verilog import VerilogError, verilog_text

ROOT = Path(__file__).resolve().parent.parent
MODELS = ROOT / "views" / "verilog"
BROKEN = Path(__file__).parent / "cases" / "verilog_broken.v"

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
    """tmp_path as the project root, with the current folder elsewhere."""
    monkeypatch.setattr(verilog, "ROOT", tmp_path)
    (tmp_path / "elsewhere").mkdir()
    monkeypatch.chdir(tmp_path / "elsewhere")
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
    (project / "views/lib/typ").mkdir(parents=True)
    expected = f"no typical Liberty {project / 'views/lib/typ/ixf_icg_8.lib'} "
    with pytest.raises(VerilogError, match=re.escape(expected)) as error:
        verilog_text(icg.circuit(8, "drain-inner"))
    assert "\n" not in str(error.value)


def test_missing_committed_folder_raises(project):
    with pytest.raises(VerilogError, match=re.escape(f"no folder {project / 'views/lib/typ'} ")) as error:
        verilog_text(icg.circuit(8, "drain-inner"))
    assert "\n" not in str(error.value)


def test_committed_models_from_another_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    circuits = [icg.circuit(8, "drain-inner"), dlh.circuit(4, "drain-inner"), ckmux2.circuit(8, "drain-inner"),
                tap.circuit()]
    for circuit in circuits:
        assert verilog_text(circuit) == (MODELS / f"{circuit.name}.v").read_text(), circuit.name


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


# latch and clock mux

LOADS_4 = [0.0032, 0.016, 0.04, 0.08, 0.16]


def latch_figures(step=0.001):
    def delay(base):
        return _table(base, step, SLEWS, LOADS_4)

    def constraint(base):
        return _table(base, step, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS)

    def arc(related, base, sense, timing_type="combinational"):
        return Arc("Q", related, sense, delay(base), delay(0.05), delay(base + 0.1), delay(0.04), delay(0.02),
                   delay(0.01), timing_type=timing_type)

    width = Table(list(CONSTRAINT_SLEWS), [round(0.15 + step * index, 6) for index in range(3)])
    return Characterised(
        cell="ixf_dlh_4", family="dlh", corner=Corner("typ", "tt", 1.2, 25), area=36.288,
        pins=[Pin("D", "input", 0.003, 0.003), Pin("GATE", "input", 0.0046, 0.0046),
              Pin("Q", "output", max_capacitance=0.16)],
        arcs=[arc("D", 0.2, "positive_unate"), arc("GATE", 0.4, "non_unate", "rising_edge")],
        constraints=[Constraint("D", "GATE", "setup_falling", constraint(0.3), constraint(0.17)),
                     Constraint("D", "GATE", "hold_falling", constraint(-0.24), constraint(-0.13))],
        pulse_widths=[PulseWidth("GATE", width)],
    )


def mux_figures(step=0.001):
    def delay(base):
        return _table(base, step, SLEWS, LOADS_8)

    def arc(related, base, sense, when=""):
        return Arc("X", related, sense, delay(base), delay(0.05), delay(base + 0.1), delay(0.04), delay(0.02),
                   delay(0.01), when=when)

    return Characterised(
        cell="ixf_ckmux2_8", family="ckmux2", corner=Corner("typ", "tt", 1.2, 25), area=39.9168,
        pins=[Pin("A0", "input", 0.004, 0.004), Pin("A1", "input", 0.004, 0.004), Pin("S", "input", 0.008, 0.008),
              Pin("X", "output", max_capacitance=0.32)],
        arcs=[arc("A0", 0.2, "positive_unate"), arc("A1", 0.3, "positive_unate"),
              arc("S", 0.5, "negative_unate", "A0&!A1"), arc("S", 0.6, "positive_unate", "!A0&A1")],
    )


@pytest.mark.parametrize("step", [0.001, -0.001])
def test_latch_values_by_arc_type_and_pulse_width(project, step):
    write_liberty(latch_figures(step), project / "views/lib/typ/ixf_dlh_4.lib")
    text = verilog_text(dlh.circuit(4, "drain-inner"))

    # second slew row, fourth load column (0.08 pF = 4 x 20 fF); constraints at [1][1]
    def at(base, row, column, columns):
        return f"{base + step * (row * columns + column):.6g}"

    assert specify(text) == [
        f"(D => Q) = ({at(0.2, 1, 3, 5)}, {at(0.3, 1, 3, 5)})",
        f"(posedge GATE => (Q +: D)) = ({at(0.4, 1, 3, 5)}, {at(0.5, 1, 3, 5)})",
        f"$setuphold(negedge GATE, posedge D, {at(0.3, 1, 1, 3)}, {at(-0.24, 1, 1, 3)})",
        f"$setuphold(negedge GATE, negedge D, {at(0.17, 1, 1, 3)}, {at(-0.13, 1, 1, 3)})",
        f"$setup(posedge GATE, negedge GATE, {0.15 + step:.6g})",
    ]


@pytest.mark.parametrize("step", [0.001, -0.001])
def test_mux_select_delays_by_their_condition(project, step):
    write_liberty(mux_figures(step), project / "views/lib/typ/ixf_ckmux2_8.lib")
    text = verilog_text(ckmux2.circuit(8, "drain-inner"))

    def at(base):
        return f"{base + step * 8:.6g}"

    assert specify(text) == [
        f"(A0 => X) = ({at(0.2)}, {at(0.3)})",
        f"(A1 => X) = ({at(0.3)}, {at(0.4)})",
        f"if (A0 & !A1) (S => X) = ({at(0.5)}, {at(0.6)})",
        f"if (!A0 & A1) (S => X) = ({at(0.6)}, {at(0.7)})",
    ]


def test_mux_without_a_select_condition_raises(project):
    changed = mux_figures()
    changed.arcs = changed.arcs[:3]
    write_liberty(changed, project / "views/lib/typ/ixf_ckmux2_8.lib")
    with pytest.raises(VerilogError, match="when !A0&A1"):
        verilog_text(ckmux2.circuit(8, "drain-inner"))


def test_latch_without_pulse_width_raises(project):
    changed = latch_figures()
    changed.pulse_widths = []
    write_liberty(changed, project / "views/lib/typ/ixf_dlh_4.lib")
    with pytest.raises(VerilogError, match="min_pulse_width"):
        verilog_text(dlh.circuit(4, "drain-inner"))


# the committed models in Yosys, Icarus Verilog and Verilator

# Each tool reads a model with all its warnings on, and the test then allows only the notes below:
#   yosys      -specify reads the specify block, which Yosys otherwise ignores; Yosys stores each
#              decimal delay or limit as a string and warns once for each.
#   iverilog   -g2005 for Verilog without SystemVerilog; -gspecify elaborates the specify block, whose
#              paths Icarus otherwise drops without checking their ports; -Wall for every warning.
#              Icarus reads timing checks but does not run them, and warns once for each.
#   verilator  -Wall for every lint warning. -Wno-fatal lets the run end so that the test judges the
#              warnings itself: Verilator 5.046 warns SPECIFYIGN on a specify block, which it does not
#              model, and Debian's 5.032 ignores the block silently and stops on -Wno-SPECIFYIGN.
LINT = {
    "yosys": (lambda model: ["yosys", "-q", "-p", f'read_verilog -specify "{model}"'],
              r".", r"Warning: Replacing floating point parameter \S+ = \S+ with string\.$"),
    "iverilog": (lambda model: ["iverilog", "-g2005", "-gspecify", "-Wall", "-o", os.devnull, str(model)],
                 r".", r": warning: Timing checks are not supported\.\s*$"),
    "verilator": (lambda model: ["verilator", "--lint-only", "-Wall", "-Wno-fatal", str(model)],
                  r"^%", r"^%Warning-SPECIFYIGN: "),
}


def _lint(tool, model, folder):
    """The tool's exit status on model, its whole output, and the complaints that no good model draws."""
    command, complaint, allowed = LINT[tool]
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")
    result = subprocess.run(command(model), cwd=folder, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    unexpected = [line for line in output.splitlines()
                  if re.search(complaint, line) and not re.search(allowed, line)]
    return result.returncode, output, unexpected


@pytest.mark.parametrize("tool", sorted(LINT))
def test_committed_models_read_in_each_tool(tool, tmp_path):
    models = sorted(MODELS.glob("*.v"))
    assert models, f"no models in {MODELS}"
    faults = []
    for model in models:
        status, output, unexpected = _lint(tool, model, tmp_path)
        if status or unexpected:
            faults.append(f"{model.name}: exit {status}\n{output}")
    assert not faults, "\n".join(faults)


@pytest.mark.parametrize("tool", sorted(LINT))
def test_broken_model_fails_in_each_tool(tool, tmp_path):
    status, output, _ = _lint(tool, BROKEN, tmp_path)
    lines = BROKEN.read_text().splitlines()
    (line,) = [number for number, text in enumerate(lines, 1) if "S ? A1 A0;" in text]
    assert status != 0, output
    assert f"{BROKEN.name}:{line}:" in output, output
    assert re.search("syntax error", output, re.I), output
