# rule values from the SG13G2 layout rules, in um and um2, as the kit's DRC deck uses them
RULES = {
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Act.c": 0.23,
    "Act.d": 0.122,
    "Gat.a": 0.13,
    "Gat.b": 0.18,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "Gat.e": 0.09,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,
    "M1.d": 0.09,
    "M1.e": 0.22,
    "M1.e_w": 0.30,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "M2.a": 0.20,
    "M2.b": 0.21,
    "M2.c": 0.005,
    "M2.c1": 0.05,
    "M2.d": 0.144,
    "NW.a": 0.62,
    "NW.b": 0.62,
    "NW.c": 0.31,
    "NW.d": 0.31,
    "NW.e": 0.24,
    "NW.f": 0.24,
    "pSD.a": 0.31,
    "pSD.c": 0.18,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
    "pSD.d1": 0.03,
    "pSD.i": 0.30,
    "pSD.j": 0.30,
    "pSD.k": 0.25,
}

# GDS layer and datatype of each drawn layer of the kit
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)
