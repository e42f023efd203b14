"""D latch, transparent while GATE is high: Q = D while GATE, held while !GATE."""

from . import NMOS, PMOS, Circuit, Device, pair

DRIVES = (4,)

# output stage per unit of drive: the kit's PMOS unit, and an NMOS as tall as the band allows so
# that Q falls from an opening GATE edge as fast as it rises
UNIT_N = 0.96
UNIT_P = 1.12

# gate inverter, feedback inverter and feedback clocked inverter; the PMOS band is 0.6 um so
# that the f pad on the channel track beside it keeps Gat.d from its Activ
LOGIC_N = 0.45
LOGIC_P = 0.6

# input clocked inverter, which drives the output stage: one stack with the output's PMOS
# height. Q falls at an opening edge only once gn has fallen, so the NMOS is narrowed until the
# GATE to Q edges match at both corners; D to Q then rises about 35 ps later than it falls
INPUT_N = 0.52
INPUT_P = 1.12
INPUT_STACKS = 1


def circuit(drive, style, name=None):
    if drive not in DRIVES:
        raise ValueError(f"dlh offers drives {', '.join(map(str, DRIVES))}, not {drive}")
    c = Circuit(
        name=name or f"ixf_dlh_{drive}",
        family="dlh",
        drive=drive,
        style=style,
        ports=["Q", "D", "GATE", "VDD", "VSS"],
        directions={"D": "INPUT", "GATE": "INPUT", "Q": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"},
        function="D latched while GATE",
    )

    # gate inverter
    c.add(*pair("GN", "gn", "GATE", LOGIC_N, LOGIC_P))

    # input clocked inverter, m = !D while GATE
    for stack in range(INPUT_STACKS):
        c.add(
            Device(f"MNDD{stack}", NMOS, f"nd{stack}", "D", "VSS", INPUT_N),
            Device(f"MNDE{stack}", NMOS, "m", "GATE", f"nd{stack}", INPUT_N),
            Device(f"MPDD{stack}", PMOS, f"pd{stack}", "D", "VDD", INPUT_P),
            Device(f"MPDE{stack}", PMOS, "m", "gn", f"pd{stack}", INPUT_P),
        )

    # storage: feedback inverter and clocked inverter back onto m while !GATE
    c.add(*pair("FB", "f", "m", LOGIC_N, LOGIC_P))
    c.add(
        Device("MNFD", NMOS, "nf", "f", "VSS", LOGIC_N),
        Device("MNFE", NMOS, "m", "gn", "nf", LOGIC_N),
        Device("MPFD", PMOS, "pf", "f", "VDD", LOGIC_P),
        Device("MPFE", PMOS, "m", "GATE", "pf", LOGIC_P),
    )

    # output stage
    c.add(*pair("OUT", "Q", "m", round(UNIT_N * drive, 4), round(UNIT_P * drive, 4), drive, "output"))
    return c
