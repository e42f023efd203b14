from pathlib import Path

import pytest

from ixfold import rows
from ixfold.rows import RowsError

CASES = Path(__file__).parent / "cases"
RECORDED = (CASES / "rows_central.txt").read_text()


def _moved(name, dy):
    """The recorded text with one instance moved up by dy database units."""
    lines = []
    for line in RECORDED.splitlines():
        words = line.split()
        if words[:2] == ["inst", name]:
            words[5] = str(int(words[5]) + dy)
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines)


def test_recorded_block_is_on_even_pairs():
    dbu, found_rows, placed = rows.parse(RECORDED)
    found = rows.check(found_rows, placed)
    assert dbu == 1000
    assert len(found) == 18
    assert {inst.master for inst, _, _ in found} == {"ixf_tap_dh", "ixf_icg_8", "ixf_ckmux2_8", "ixf_dlh_4"}
    assert all(even for _, _, even in found)


@pytest.mark.parametrize("dy, index", [(3780, 9), (-3780, 7), (7560, 10)])
def test_one_row_off_fails_and_two_pass(dy, index):
    found = rows.check(*rows.parse(_moved("lockup", dy))[1:])
    entry = [item for item in found if item[0].name == "lockup"][0]
    assert entry[1] == index
    assert entry[2] is (index % 2 == 0)


def test_off_the_row_grid_fails():
    found = rows.check(*rows.parse(_moved("clock_mux", 5))[1:])
    entry = [item for item in found if item[0].name == "clock_mux"][0]
    assert entry[1] is None and entry[2] is False


def test_even_row_that_is_not_r0_fails():
    text = RECORDED.replace("row ROW_8 CoreSite 3780 49140 R0", "row ROW_8 CoreSite 3780 49140 MX")
    found = rows.check(*rows.parse(text)[1:])
    assert not [item for item in found if item[0].name == "lockup"][0][2]


def test_no_double_height_instance_raises():
    text = "\n".join(line for line in RECORDED.splitlines() if " ixf_" not in line)
    with pytest.raises(RowsError, match="no double-height instance"):
        rows.check(*rows.parse(text)[1:])


@pytest.mark.parametrize("text, message", [
    (RECORDED.replace("dbu 1000", ""), "no dbu"),
    (RECORDED.replace("inst lockup ixf_dlh_4 7560", "inst lockup ixf_dlh_4 seven"), "cannot be read"),
    (RECORDED.replace("row ROW_0 CoreSite 3780 18900 R0", "row ROW_0 CoreSite 3780 18900"), "cannot be read"),
])
def test_garbled_output_raises(text, message):
    with pytest.raises(RowsError, match=message):
        rows.parse(text)


def test_no_kit_row_raises():
    text = "\n".join(line for line in RECORDED.splitlines() if "CoreSite" not in line)
    with pytest.raises(RowsError, match="no CoreSite row"):
        rows.check(*rows.parse(text)[1:])


def test_missing_database_fails(tmp_path, capsys):
    assert rows.main([str(tmp_path / "nokit.odb"), "--out", str(tmp_path / "rows.md")]) == 1
    assert "no database" in capsys.readouterr().err
    assert not (tmp_path / "rows.md").exists()


def test_report_marks_the_odd_instance():
    dbu, found_rows, placed = rows.parse(_moved("lockup", 3780))
    text = rows.report(rows.check(found_rows, placed), dbu, "python3 -m ixfold.rows x.odb", "abc1234")
    assert "| lockup | ixf_dlh_4 | 61.92 | 52.92 | 9 | R0 | no |" in text
    assert text.rstrip().endswith("18 instances, 1 off an even row pair.")


def test_report_is_titled_with_its_block():
    dbu, found_rows, placed = rows.parse(RECORDED)
    text = rows.report(rows.check(found_rows, placed), dbu, "python3 -m ixfold.rows x.odb", "abc1234", "gcd")
    assert text.startswith("# Double-height instances of block/gcd\n")
    assert "R0 or MX" in text
