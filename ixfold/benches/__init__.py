"""Benches that signoff runs as commands on the extracted netlists."""

from .. import spice
from ..library import RELEASE


def release_family(cell, families, bench):
    """The bench's entry for a release cell's family, and the cell's drive."""
    if cell not in RELEASE:
        raise spice.SpiceError(f"unknown cell {cell}")
    family, drive, _ = RELEASE[cell]
    if family not in families:
        raise spice.SpiceError(f"{cell} is a {family}, which has no {bench} bench")
    return families[family], drive
