# Numbers as in the kit's KLayout layer properties for SG13G2
LAYERS: dict[str, tuple[int, int]] = {
    "Activ.drawing": (1, 0),
    "GatPoly.drawing": (5, 0),
    "Cont.drawing": (6, 0),
    "nSD.drawing": (7, 0),
    "pSD.drawing": (14, 0),
    "NWell.drawing": (31, 0),
    "Metal1.drawing": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1.drawing": (19, 0),
    "Metal2.drawing": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "prBoundary.drawing": (189, 0),
    "prBoundary.boundary": (189, 4),
}


def gds_layer(name: str) -> tuple[int, int]:
    try:
        return LAYERS[name]
    except KeyError:
        raise ValueError(f"unknown layer {name!r}, known layers are {', '.join(LAYERS)}") from None
