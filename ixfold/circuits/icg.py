"""Integrated clock gate: GCLK = CLK & latched GATE, latch transparent while CLK is low."""

from . import NMOS, PMOS, Circuit, Device, pair

DRIVES = (4, 8, 16)

UNIT_N = 0.74
UNIT_P = 1.12

LOGIC_N = 0.50
LOGIC_P = 0.62
NAND_N = 0.50
NAND_P = 0.96


def nand_fingers(drive):
    return max(2, drive // 4)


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
        Device("MNLE", NMOS, "ny", "en", "VSS", LOGIC_N),
        Device("MNLC", NMOS, "m", "CLK", "ny", LOGIC_N),
        Device("MNLCN", NMOS, "m", "clkn", "nx", LOGIC_N),
        Device("MNLG", NMOS, "nx", "GATE", "VSS", LOGIC_N),
        Device("MPLE", PMOS, "p1", "en", "m", LOGIC_P),
        Device("MPLC", PMOS, "m", "CLK", "p1", LOGIC_P),
        Device("MPLCN", PMOS, "p1", "clkn", "VDD", LOGIC_P),
        Device("MPLG", PMOS, "VDD", "GATE", "p1", LOGIC_P),
    )

    # latch output
    c.add(*pair("EN", "en", "m", LOGIC_N, LOGIC_P))

    # nand of clock and enable
    fingers = nand_fingers(drive)
    # one series stack per finger, as drawn
    for stack in range(fingers):
        c.add(
            Device(f"MNNC{stack}", NMOS, f"nz{stack}", "CLK", "VSS", NAND_N),
            Device(f"MNNE{stack}", NMOS, "gclkn", "en", f"nz{stack}", NAND_N),
        )
    c.add(
        Device("MPNC", PMOS, "gclkn", "CLK", "VDD", NAND_P * fingers, fingers),
        Device("MPNE", PMOS, "gclkn", "en", "VDD", NAND_P * fingers, fingers),
    )

    # output stage
    c.add(*pair("OUT", "GCLK", "gclkn", round(UNIT_N * drive, 4), round(UNIT_P * drive, 4), drive, "output"))
    return c
