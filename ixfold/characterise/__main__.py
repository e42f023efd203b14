"""python3 -m ixfold.characterise CELL --corner typ [--netlist F] [--out DIR] [-j N]."""

import argparse
import dataclasses
import json
import os
import sys
import time
from pathlib import Path

from .. import spice
from ..lef import LefError, lef_area
from ..library import RELEASE
from . import engine
from .trials import CharacteriseError

# kit cells that the study characterises beside ours, with family and drive
KIT_CELLS = {"sg13g2_lgcp_1": ("icg", 1)}
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def family_drive(cell):
    if cell in RELEASE:
        family, drive, _ = RELEASE[cell]
        return family, drive
    if cell in KIT_CELLS:
        return KIT_CELLS[cell]
    raise CharacteriseError(f"unknown cell {cell}")


def area_of(cell):
    if cell in KIT_CELLS:
        return lef_area(spice.kit_root() / KIT_LEF, cell)
    return lef_area(Path("build/lef") / f"{cell}.lef", cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ixfold.characterise")
    parser.add_argument("cell")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--netlist", help="extracted netlist (default: build/extracted/CELL.spice)")
    parser.add_argument("--out", default="build/char", help="folder that gets CORNER/CELL/ (default: build/char)")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="worker processes (default: all cores)")
    args = parser.parse_args(argv)

    netlist = Path(args.netlist or f"build/extracted/{args.cell}.spice")
    folder = Path(args.out) / args.corner / args.cell
    start_wall, start_cpu = time.monotonic(), engine.cpu_seconds()
    try:
        family, drive = family_drive(args.cell)
        area = area_of(args.cell)
        result = engine.characterise(args.cell, family, drive, args.corner, netlist, folder,
                                     jobs=args.jobs or os.cpu_count(), area=area,
                                     progress=lambda text: print(f"{args.cell} {args.corner}: {text}", flush=True))
    except (CharacteriseError, LefError, spice.SpiceError) as error:
        print(f"characterise {args.cell}: {error}", file=sys.stderr)
        return 1

    dump = folder / "characterised.json"
    dump.write_text(json.dumps(dataclasses.asdict(result), indent=1) + "\n")
    print(f"{args.cell} {args.corner}: wrote {dump}")
    print(f"{args.cell} {args.corner}: {result.analyses} transient analyses, "
          f"{engine.cpu_seconds() - start_cpu:.1f} s CPU, {time.monotonic() - start_wall:.1f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
