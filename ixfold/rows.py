"""Row check of a placed block: every double-height instance starts on an even kit row."""

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .library import RevisionError, commit

SCRIPT = Path(__file__).resolve().parent.parent / "block" / "rows.tcl"
KIT_SITE = "CoreSite"


class RowsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    site: str
    height: int
    y: int
    orient: str


@dataclass(frozen=True)
class Placed:
    name: str
    master: str
    height: int
    x: int
    y: int
    orient: str


def parse(text):
    """dbu, rows and instances from the lines that block/rows.tcl prints."""
    dbu, rows, placed = None, [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("dbu", "row", "inst"):
            continue
        try:
            if words[0] == "dbu" and len(words) == 2:
                dbu = int(words[1])
            elif words[0] == "row" and len(words) == 6:
                rows.append(Row(words[1], words[2], int(words[3]), int(words[4]), words[5]))
            elif words[0] == "inst" and len(words) == 7:
                placed.append(Placed(words[1], words[2], int(words[3]), int(words[4]), int(words[5]), words[6]))
            else:
                raise ValueError("wrong number of fields")
        except ValueError as error:
            raise RowsError(f"line {number} cannot be read ({error}): {line!r}") from None
    if dbu is None:
        raise RowsError("no dbu line")
    return dbu, rows, placed


def check(rows, placed):
    """Each double-height instance with the index of its first kit row and whether that is even and R0."""
    kit = sorted((row for row in rows if row.site == KIT_SITE), key=lambda row: row.y)
    if not kit:
        raise RowsError(f"no {KIT_SITE} row")
    height = kit[0].height
    if any(row.height != height for row in kit):
        raise RowsError(f"{KIT_SITE} rows differ in height")
    orient = {row.y: row.orient for row in kit}
    double = [inst for inst in placed if inst.height == 2 * height]
    if not double:
        raise RowsError("no double-height instance in the block")
    found = []
    for inst in sorted(double, key=lambda inst: (inst.y, inst.x, inst.name)):
        offset = inst.y - kit[0].y
        index = offset // height if offset % height == 0 else None
        even = index is not None and index % 2 == 0 and orient.get(inst.y) == "R0"
        found.append((inst, index, even))
    return found


def report(found, dbu, command, revision, block="central"):
    lines = [
        f"# Double-height instances of block/{block}",
        "",
        f"Made by `{command}` at commit {revision}.",
        "",
        "The kit rows of the routed database are 3.78 um high and alternate R0 and MX from the lowest one, so "
        "VDD is shared by rows 0 and 1, 2 and 3, and so on. A double-height cell must start on such an even "
        "row, whose orientation is R0. The instance itself may stand in R0 or MX, both legal because its "
        "rails are symmetric. The table lists every instance whose master is two kit rows high, from the "
        "placed and routed database.",
        "",
        "| instance | master | x (um) | y (um) | first row | orientation | even pair |",
        "|---|---|---|---|---|---|---|",
    ]
    for inst, index, even in found:
        row = "off the rows" if index is None else str(index)
        lines.append(f"| {inst.name} | {inst.master} | {inst.x / dbu:.2f} | {inst.y / dbu:.2f} | {row} | "
                     f"{inst.orient} | {'yes' if even else 'no'} |")
    odd = sum(1 for _, _, even in found if not even)
    lines += ["", f"{len(found)} instances, {odd} off an even row pair."]
    return "\n".join(lines) + "\n"


def read_database(odb):
    if not Path(odb).is_file():
        raise RowsError(f"no database {odb}")
    env = dict(os.environ, IXFOLD_ODB=str(odb))
    process = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True,
                             text=True, env=env, stdin=subprocess.DEVNULL)
    if process.returncode != 0:
        said = (process.stdout + process.stderr).strip().splitlines()
        raise RowsError(f"openroad failed: {said[-1] if said else 'no output'}")
    return process.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ixfold.rows")
    parser.add_argument("odb")
    parser.add_argument("--out", default="reports/central_rows.md")
    parser.add_argument("--block", help="block name for the title (default: the design folder of the database)")
    args = parser.parse_args(argv)
    block = args.block or Path(args.odb).resolve().parent.parent.name
    command = " ".join(["python3 -m ixfold.rows", *(sys.argv[1:] if argv is None else argv)])
    try:
        dbu, rows, placed = parse(read_database(args.odb))
        found = check(rows, placed)
        text = report(found, dbu, command, commit(), block)
    except (RowsError, RevisionError, OSError) as error:
        print(f"rows: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text, end="")
    return 0 if all(even for _, _, even in found) else 1


if __name__ == "__main__":
    sys.exit(main())
