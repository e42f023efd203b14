import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
PLATFORM = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "ihp-sg13g2"
CENTRAL_NAMES = ("central", "gate_a", "gate_b", "clock_mux", "lockup", "bank_a", "bank_b")


def _tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def _def(path, groups):
    """A placed DEF: per group, one ixf_icg_8 and its flip-flops in a square of the given pitch (um)."""
    components, nets = [], []
    for name, sinks, pitch, origin in groups:
        components.append(f"- {name} ixf_icg_8 + PLACED ( {origin * 1000} {origin * 1000} ) N ;")
        pins = [f"( {name} GCLK )"]
        side = max(1, round(sinks ** 0.5))
        for index in range(sinks):
            x = origin + (index % side) * pitch
            y = origin + 8 + (index // side) * pitch
            components.append(f"- {name}_ff{index} sg13g2_dfrbpq_1 + PLACED ( {round(x * 1000)} {round(y * 1000)} ) N ;")
            pins.append(f"( {name}_ff{index} CLK )")
        nets.append(f"- {name}_gclk {' '.join(pins)} ;")
    path.write_text("\n".join([
        "VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN probe ;",
        "UNITS DISTANCE MICRONS 1000 ;", "DIEAREA ( 0 0 ) ( 400000 400000 ) ;",
        f"COMPONENTS {len(components)} ;", *components, "END COMPONENTS",
        f"NETS {len(nets)} ;", *nets, "END NETS", "END DESIGN", ""]))


def _run_cts(tmp_path, groups, libs, extra=""):
    _def(tmp_path / "probe.def", groups)
    lefs = [KIT / "lef" / "sg13g2_tech.lef", KIT / "lef" / "sg13g2_stdcell.lef",
            ROOT / "views" / "lef" / "ixfold_site.lef", ROOT / "views" / "lef" / "ixf_icg_8.lef"]
    script = [f"read_lef {path}" for path in lefs]
    script += [f"read_liberty {path}" for path in libs]
    script += [f"read_def {tmp_path / 'probe.def'}", f"source {PLATFORM / 'setRC.tcl'}",
               f"source {FLOW / 'cts.tcl'}", extra]
    (tmp_path / "run.tcl").write_text("\n".join(script) + "\n")
    return subprocess.run([_tool("openroad"), "-no_init", "-no_splash", "-exit", str(tmp_path / "run.tcl")],
                          cwd=tmp_path, capture_output=True, text=True, timeout=300)


LIBS = [KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib", ROOT / "views" / "lib" / "typ" / "ixf_icg_8.lib"]


def test_cts_keeps_the_tree_of_a_net_over_its_rated_load(tmp_path):
    # 4 flip-flops close by are far under 160 fF; 60 are over it on their pins alone
    extra = "\n".join([
        "puts \"rating [ixfold::within_rating 8 159.9e-15 0 1e-10] [ixfold::within_rating 8 160.1e-15 0 1e-10]\"",
        "puts \"wire [ixfold::within_rating 8 100e-15 420 1.448e-10] [ixfold::within_rating 8 100e-15 410 1.448e-10]\"",
    ])
    result = _run_cts(tmp_path, [("small", 4, 6, 20), ("large", 60, 6, 150)], LIBS, extra)
    assert result.returncode == 0, result.stdout + result.stderr
    decisions = dict(re.findall(r"cts\.tcl: (\w+) from \w+, [\d.]+ fF of 160 fF rated: (no tree|keeps its tree)",
                                result.stdout))
    assert decisions == {"small_gclk": "no tree", "large_gclk": "keeps its tree"}

    # just past the rated load either way, on pins and on the wire estimate
    assert "rating 1 0" in result.stdout
    assert "wire 0 1" in result.stdout


def test_cts_fails_on_a_sink_without_liberty(tmp_path):
    result = _run_cts(tmp_path, [("small", 4, 6, 20)], LIBS[1:])
    assert result.returncode != 0
    assert "no Liberty pin sg13g2_dfrbpq_1/CLK" in result.stdout + result.stderr
    assert "rated: no tree" not in result.stdout


def test_flow_scripts_name_nothing_of_block_central():
    for script in ("clockgate.tcl", "tapcell.tcl", "cts.tcl", "ixfold.mk"):
        text = (FLOW / script).read_text()
        found = [name for name in CENTRAL_NAMES if re.search(rf"\b{name}\b", text)]
        assert found == [], f"{script} names {found}"


def test_clockgate_script_gates_gcd(tmp_path):
    source = Path(os.environ.get("FLOW_HOME", "")) / "designs" / "src" / "gcd" / "gcd.v"
    assert source.is_file(), f"{source} is missing"
    env = dict(os.environ, IXFOLD_TOP="gcd", IXFOLD_RTL=str(source),
               IXFOLD_LIBS=f"{LIBS[0]} {LIBS[1]}", IXFOLD_ICG=str(LIBS[1]), IXFOLD_GATED=str(tmp_path / "gated.v"))
    result = subprocess.run([_tool("yosys"), "-q", "-c", str(FLOW / "clockgate.tcl")], env=env, cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr

    # the enabled register module is instantiated twice, so count after flattening
    count = subprocess.run([_tool("yosys"), "-p", f"read_liberty -lib {LIBS[1]}; read_verilog {tmp_path / 'gated.v'}; "
                            "hierarchy -top gcd; flatten; select -count t:ixf_icg_8"],
                           cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert count.returncode == 0, count.stdout + count.stderr
    assert re.search(r"2 objects", count.stdout), count.stdout[-2000:]


def test_clockgate_script_needs_its_settings(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("IXFOLD_")}
    result = subprocess.run([_tool("yosys"), "-q", "-c", str(FLOW / "clockgate.tcl")], env=env, cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "IXFOLD_TOP is not set" in result.stdout + result.stderr


def _make(tmp_path, cells):
    makefile = tmp_path / "Makefile"
    makefile.write_text(f"export IXFOLD_CELLS = {cells}\ninclude {FLOW / 'ixfold.mk'}\n"
                        "show:\n\t@echo $(ADDITIONAL_LEFS)\n\t@echo $(DONT_USE_CELLS)\n")
    return subprocess.run([_tool("make"), "-s", "-f", str(makefile), "show"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)


def test_ixfold_mk_sets_absolute_paths_and_dont_use(tmp_path):
    result = _make(tmp_path, "ixf_tap_dh ixf_icg_8 ixf_ckmux2_8 ixf_dlh_4")
    assert result.returncode == 0, result.stderr
    lefs, dont_use = result.stdout.splitlines()
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in lefs.split())
    assert sorted(dont_use.split()) == ["ixf_ckmux2_8", "ixf_dlh_4"]


@pytest.mark.parametrize("cells, message", [
    ("ixf_tap_dh ixf_nothing_8", "unknown cell ixf_nothing_8"),
    ("ixf_icg_8", "must hold ixf_tap_dh"),
])
def test_ixfold_mk_refuses_a_bad_cell_list(tmp_path, cells, message):
    result = _make(tmp_path, cells)
    assert result.returncode != 0
    assert message in result.stderr
