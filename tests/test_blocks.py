from pathlib import Path

import pytest

from ixfold import blocks

CASES = Path(__file__).parent / "cases"
RECORDED = (CASES / "blocks_gcd.txt").read_text()


def _figures(latency=(("gated", 0.30), ("ungated", 0.25)), setup=0.1, clock=1e-4, buffers=0):
    lines = ["cell ixf_icg_8 1", f"gate g ixf_icg_8 {buffers} 4" + " sg13g2_buf_2" * buffers]
    lines += [f"latency {kind} {value} r{index}/CLK" for index, (kind, value) in enumerate(latency)]
    lines += [f"slack setup {setup}", "slack hold 0.2", "power total 1e-3", f"power clock {clock}", "done"]
    return blocks.parse("\n".join(lines))


def test_recorded_gcd_figures():
    figures = blocks.parse(RECORDED)
    assert figures.cells["ixf_icg_8"] == 2
    assert [(gate.buffers, gate.sinks) for gate in figures.gates] == [(0, 16), (0, 16)]
    assert len(figures.latency["gated"]) == 32
    assert figures.power["clock"] < figures.power["total"]


def test_skews_against_hand_values():
    figures = _figures(latency=(("gated", 0.30), ("gated", 0.32), ("ungated", 0.25), ("ungated", 0.26)))
    assert figures.skew == pytest.approx(0.07)
    assert figures.gated_skew == pytest.approx(0.07)
    flipped = _figures(latency=(("gated", 0.25), ("gated", 0.26), ("ungated", 0.30), ("ungated", 0.32)))
    assert flipped.gated_skew == pytest.approx(0.07)


def test_gated_skew_needs_both_kinds():
    with pytest.raises(blocks.BlockError, match="no gated or no ungated"):
        _ = _figures(latency=(("gated", 0.3),)).gated_skew


@pytest.mark.parametrize("ours, kit, missed", [
    ({"clock": 1.01e-4}, {"clock": 1e-4}, ["clock power (uW)"]),
    ({"clock": 0.99e-4}, {"clock": 1e-4}, []),
    ({"setup": 0.099}, {"setup": 0.1}, ["worst setup slack (ns)"]),
    ({"setup": 0.101}, {"setup": 0.1}, []),
    ({"buffers": 1}, {"buffers": 0}, ["buffers under gated nets"]),
    ({"buffers": 0}, {"buffers": 1}, []),
])
def test_misses_just_past_each_side(ours, kit, missed):
    found = [heading for heading, _, _ in blocks.misses(_figures(**ours), _figures(**kit))]
    assert found == missed


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("done", ""), "stop before"),
    (lambda text: text.replace("slack hold", "slack"), "cannot read"),
    (lambda text: text.replace("power clock 0", "power clock x"), "cannot read a number"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("gate ")), "no clock gate"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("slack setup")), "no slack setup"),
])
def test_garbled_or_missing_figures_fail(change, message):
    with pytest.raises(blocks.BlockError, match=message):
        blocks.parse(change(RECORDED))


def test_missing_database_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="is missing"):
        blocks.measure(tmp_path, "gcd")


def test_command_fails_in_one_line(tmp_path, capsys):
    assert blocks.main([f"gcd={tmp_path}", "--out", str(tmp_path / "out.md")]) == 1
    assert capsys.readouterr().err.count("\n") == 1
    assert not (tmp_path / "out.md").exists()
