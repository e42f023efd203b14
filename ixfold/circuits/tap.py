"""Double-height tie cell: no devices, only VDD and VSS."""

from . import Circuit

DRIVES = (1,)


def circuit(drive=1, style="none", name=None):
    return Circuit(
        name=name or "ixf_tap_dh",
        family="tap",
        drive=drive,
        style=style,
        ports=["VDD", "VSS"],
        directions={"VDD": "INOUT", "VSS": "INOUT"},
    )
