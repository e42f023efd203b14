"""Layout of the ckmux2 family: not drawn yet."""


def draw(circuit, template):
    raise ValueError(f"{circuit.name}: the ckmux2 layout is not drawn yet")
