"""Design rule values used by the generator, under the kit deck's rule names."""

RULES = {
    # Activ
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Act.c": 0.23,
    "Act.d": 0.122,
    # GatPoly
    "Gat.a": 0.13,
    "Gat.b": 0.18,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "Gat.e": 0.09,
    # pSD
    "pSD.a": 0.31,
    "pSD.b": 0.31,
    "pSD.c": 0.18,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
    "pSD.e": 0.3,
    "pSD.f": 0.3,
    "pSD.i": 0.3,
    "pSD.j": 0.3,
    # NWell
    "NW.a": 0.62,
    "NW.c": 0.31,
    "NW.d": 0.31,
    "NW.e": 0.24,
    "NW.f": 0.24,
    # Cont
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "Cnt.g1": 0.09,
    "Cnt.g2": 0.09,
    # Metal1
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,
    "M1.d": 0.09,
    "M1.e": 0.22,
}


def rule(name):
    """Value of one rule in um (um² for areas)."""
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"rule {name} is not in the rule table") from None
