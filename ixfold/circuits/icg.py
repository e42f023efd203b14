"""Integrated clock gate: GCLK = CLK & latched GATE, latch transparent while CLK is low."""

from . import NMOS, PMOS, Circuit, Device, pair

DRIVES = (4, 8, 16)

# output stage per unit of drive, as the kit's sg13g2_lgcp_1
UNIT_N = 0.74
UNIT_P = 1.12

# latch, clock and enable inverters in the logic half
LOGIC_N = 0.45
LOGIC_P = 0.62

# NAND fingers, NMOS as tall as the output's
NAND_N = 0.74
NAND_P = 0.72
NAND_STACKS = 2


def circuit(drive, style, name=None):
    if drive not in DRIVES:
        raise ValueError(f"icg offers drives {', '.join(map(str, DRIVES))}, not {drive}")
    c = Circuit(
        name=name or f"ixf_icg_{drive}",
        family="icg",
        drive=drive,
        style=style,
        ports=["GCLK", "CLK", "GATE", "VDD", "VSS"],
        directions={"CLK": "INPUT", "GATE": "INPUT", "GCLK": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"},
        function="CLK & GATE_latched",
    )

    # clock inverter
    c.add(*pair("CKN", "clkn", "CLK", LOGIC_N, LOGIC_P))

    # mux latch m = !((clkn & GATE) | (CLK & en))
    c.add(
        Device("MNLG", NMOS, "nx", "GATE", "VSS", LOGIC_N),
        Device("MNLCN", NMOS, "m", "clkn", "nx", LOGIC_N),
        Device("MNLC", NMOS, "m", "CLK", "ny", LOGIC_N),
        Device("MNLE", NMOS, "ny", "en", "VSS", LOGIC_N),
        Device("MPLG", PMOS, "p1", "GATE", "VDD", LOGIC_P),
        Device("MPLCN", PMOS, "VDD", "clkn", "p1", LOGIC_P),
        Device("MPLC", PMOS, "p1", "CLK", "m", LOGIC_P),
        Device("MPLE", PMOS, "m", "en", "p1", LOGIC_P),
    )

    # latch output
    c.add(*pair("EN", "en", "m", LOGIC_N, LOGIC_P))

    # NAND of clock and enable, one series stack per NMOS pair of fingers
    for stack in range(NAND_STACKS):
        c.add(
            Device(f"MNNC{stack}", NMOS, f"nz{stack}", "CLK", "VSS", NAND_N),
            Device(f"MNNE{stack}", NMOS, "gclkn", "en", f"nz{stack}", NAND_N),
        )
    c.add(
        Device("MPNC", PMOS, "gclkn", "CLK", "VDD", NAND_P * NAND_STACKS, NAND_STACKS),
        Device("MPNE", PMOS, "gclkn", "en", "VDD", NAND_P * NAND_STACKS, NAND_STACKS),
    )

    # output stage
    c.add(*pair("OUT", "GCLK", "gclkn", round(UNIT_N * drive, 4), round(UNIT_P * drive, 4), drive, "output"))
    return c
