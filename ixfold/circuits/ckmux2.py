"""Clock mux: X = S ? A1 : A0, two clocked inverters into one node m, then two inverters and the output stage."""

from . import NMOS, PMOS, Circuit, Device, pair

DRIVES = (4, 8)

# clocked inverters, one series stack per finger; each data input sits at the supply end. The two
# heights together fill the logic half, which has no room for more, and their split sets the
# balance of X's rising and falling edges at both corners
TRI_N = 0.46
TRI_P = 0.62
TRI_STACKS = 2

# select inverter between the two clocked inverters, one finger on each side of its output and
# each as tall as theirs
LOGIC_FINGERS = 2
LOGIC_N = round(2 * TRI_N, 4)
LOGIC_P = round(2 * TRI_P, 4)

# The lower half holds the first inverter, the second inverter and the output stage in one pair of
# bands, each finger as tall as the bands allow. Drive 8 gets six output fingers, not eight of the
# kit's unit height, so that both inverters fit beside it in 11 sites; per drive: fingers of the
# first inverter, the second inverter and the output stage
BAND_N = 0.96
BAND_P = 1.24
FINGERS = {4: (1, 2, 4), 8: (1, 2, 6)}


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

    # inverter chain and output stage
    first, second, output = FINGERS[drive]
    for device, out, gate, fingers, role in (("BUF1", "mb", "m", first, "driver"),
                                              ("BUF2", "mx", "mb", second, "driver"),
                                              ("OUT", "X", "mx", output, "output")):
        c.add(*pair(device, out, gate, round(BAND_N * fingers, 4), round(BAND_P * fingers, 4), fingers, role))
    return c
