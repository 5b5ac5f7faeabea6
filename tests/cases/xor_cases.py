"""Small two-gate transistors for the PCell XOR tests, written with klayout.db."""

import klayout.db as db

from duiprimkit import rules

DBU = 0.001
FINGER = 1.0        # finger width, um
LENGTH = 0.13
GATES = (0.34, 0.85)
END_CAP = 0.18      # GatPoly past Activ
ACTIV_X1 = 1.32


def transistor(moved=(), shift=0.01, drop=(), extra=None, origin=(0.0, 0.0)):
    """Layers of two gates on one Activ, as {layer: [boxes in um]}.

    The gates whose index is in moved are shifted right by shift um. Layers in drop are left out,
    and extra adds boxes by layer. origin moves Activ alone.
    """
    x, y = origin
    gates = [gate + (shift if index in moved else 0.0) for index, gate in enumerate(GATES)]
    layers = {
        rules.ACTIV: [(x, y, x + ACTIV_X1, y + FINGER)],
        rules.GATPOLY: [(gate, -END_CAP, gate + LENGTH, FINGER + END_CAP) for gate in gates],
        rules.CONT: [(0.07, 0.07, 0.23, 0.23), (0.58, 0.07, 0.74, 0.23), (1.09, 0.07, 1.25, 0.23)],
        rules.METAL1: [(0.07, 0.0, 0.23, FINGER), (0.58, 0.0, 0.74, FINGER), (1.09, 0.0, 1.25, FINGER)],
    }
    for layer, boxes in (extra or {}).items():
        layers[layer] = layers.get(layer, []) + boxes
    return {layer: boxes for layer, boxes in layers.items() if layer not in drop}


def write(path, layers, texts=()):
    """One top cell holding the boxes of layers and the texts (layer, string, x, y)."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("TOP")
    for layer, boxes in layers.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    for layer, string, x, y in texts:
        cell.shapes(layout.layer(*layer)).insert(db.DText(string, x, y))
    layout.write(str(path))
    return path
