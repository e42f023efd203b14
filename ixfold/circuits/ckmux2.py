"""Clock mux: X = S ? A1 : A0, two clocked inverters into one node and an output inverter."""

from . import NMOS, PMOS, Circuit, Device, pair

DRIVES = (4, 8)

# output stage per unit of drive, as the kit's sg13g2_lgcp_1
UNIT_N = 0.74
UNIT_P = 1.12

# clocked inverters, one series stack per finger; each data input sits at the supply end. The two
# heights together fill the logic half, which has no room for more, and their split sets the
# balance of the A0 and A1 edges at both corners
TRI_N = 0.38
TRI_P = 0.7
TRI_STACKS = 2

# select inverter between the two clocked inverters, one finger on each side of its output and
# each as tall as theirs
LOGIC_FINGERS = 2
LOGIC_N = 0.76
LOGIC_P = 1.4


def circuit(drive, style, name=None):
    if drive not in DRIVES:
        raise ValueError(f"ckmux2 offers drives {', '.join(map(str, DRIVES))}, not {drive}")
    c = Circuit(
        name=name or f"ixf_ckmux2_{drive}",
        family="ckmux2",
        drive=drive,
        style=style,
        ports=["X", "A0", "A1", "S", "VDD", "VSS"],
        directions={"A0": "INPUT", "A1": "INPUT", "S": "INPUT", "X": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"},
        function="S ? A1 : A0",
    )

    # select inverter
    c.add(*pair("SEL", "sn", "S", LOGIC_N, LOGIC_P, LOGIC_FINGERS))

    # A0 enabled while S is low, A1 while S is high; m = !X
    for data, on_n, on_p, tag in (("A0", "sn", "S", "0"), ("A1", "S", "sn", "1")):
        for stack in range(TRI_STACKS):
            c.add(
                Device(f"MN{tag}D{stack}", NMOS, f"n{tag}{stack}", data, "VSS", TRI_N),
                Device(f"MN{tag}E{stack}", NMOS, "m", on_n, f"n{tag}{stack}", TRI_N),
                Device(f"MP{tag}D{stack}", PMOS, f"p{tag}{stack}", data, "VDD", TRI_P),
                Device(f"MP{tag}E{stack}", PMOS, "m", on_p, f"p{tag}{stack}", TRI_P),
            )

    # output stage
    c.add(*pair("OUT", "X", "m", round(UNIT_N * drive, 4), round(UNIT_P * drive, 4), drive, "output"))
    return c
