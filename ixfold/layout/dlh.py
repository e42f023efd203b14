"""Layout of the dlh family: not drawn yet."""


def draw(circuit, template):
    raise ValueError(f"{circuit.name}: the dlh layout is not drawn yet")
