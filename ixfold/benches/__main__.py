"""Command benches: python3 -m ixfold.benches BENCH CELL."""

import argparse
import os
import sys
from pathlib import Path

from .. import spice
from . import edges, fmax, glitch

BENCHES = {"edges": edges.measure, "fmax": fmax.measure, "glitch": glitch.measure}


def _signoff_vdd():
    text = os.environ.get("SIGNOFF_VDD")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise spice.SpiceError(f"SIGNOFF_VDD is {text!r}, not a voltage")


def setting(args):
    """Corner name, VDD, header, netlist and run folder, from signoff or from our own corner table."""
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise spice.SpiceError("signoff set SIGNOFF_DIR but not SIGNOFF_HEADER and SIGNOFF_NETLIST")
        return os.environ.get("SIGNOFF_CORNER", "signoff"), _signoff_vdd(), Path(header), Path(netlist), folder

    corner = spice.corner(args.corner)
    folder = Path(args.dir or f"build/benches/{args.bench}_{args.cell}/{corner.name}")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.model_header(corner))
    netlist = Path(args.netlist or f"build/extracted/{args.cell}.spice")
    return corner.name, corner.vdd, header, netlist, folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ixfold.benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("cell")
    parser.add_argument("--corner", default="typ", help="our own corner when signoff sets none")
    parser.add_argument("--netlist", help="extracted netlist (default: signoff's, else build/extracted/CELL.spice)")
    parser.add_argument("--dir", help="run folder when signoff sets none")
    args = parser.parse_args(argv)

    try:
        corner_name, vdd, header, netlist, folder = setting(args)
        values = BENCHES[args.bench](args.cell, vdd, header, netlist, folder, corner_name)
    except spice.SpiceError as error:
        print(f"{args.bench} {args.cell}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
