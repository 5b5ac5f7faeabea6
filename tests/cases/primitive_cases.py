"""Layer regions, label lookup and netlist parsing for the primitive tests."""

import importlib.util
from fractions import Fraction
from pathlib import Path

import klayout.db as db

PA_STAGE = Path(__file__).resolve().parents[2] / "blocks" / "pa_stage"
DBU = 0.001
SCALE = {"": 1, "m": Fraction(1, 10**3), "u": Fraction(1, 10**6), "n": Fraction(1, 10**9), "p": Fraction(1, 10**12)}


def load_power_cells():
    return load_block("power_cells")


def load_block(name):
    """A script of blocks/pa_stage as a module."""
    spec = importlib.util.spec_from_file_location(name, PA_STAGE / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def region(cell, layer):
    """The shapes of a gdstk cell on one layer as a klayout Region in nm."""
    shapes = db.Region()
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        shapes.insert(db.Polygon([db.Point(round(x / DBU), round(y / DBU)) for x, y in polygon.points]))
    return shapes


def box(corners):
    x0, y0, x1, y1 = (round(value / DBU) for value in corners)
    return db.Box(x0, y0, x1, y1)


def box_region(corners):
    return db.Region(box(corners))


def point(xy):
    return db.Point(round(xy[0] / DBU), round(xy[1] / DBU))


def covers(shapes, corners):
    return (box_region(corners) - shapes).is_empty()


def covers_point(shapes, xy):
    spot = point(xy)
    return covers(shapes, ((spot.x - 1) * DBU, (spot.y - 1) * DBU, (spot.x + 1) * DBU, (spot.y + 1) * DBU))


def contact_columns(contacts):
    """Contacts grouped into columns by their centre x, left to right, each as a Region."""
    columns = {}
    for contact in contacts.each():
        columns.setdefault(contact.bbox().center().x, db.Region()).insert(contact)
    return [columns[x] for x in sorted(columns)]


def spice_value(text):
    """A SPICE number such as 437.5u as an exact Fraction."""
    text = text.lower()
    suffix = text[-1] if text[-1] in SCALE else ""
    return Fraction(text[:len(text) - len(suffix)]) * SCALE[suffix]


def devices(netlist):
    """Instance lines of a subcircuit as {name: (nets, model, {parameter: Fraction})}."""
    found = {}
    for line in netlist.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        nets = tuple(word for word in words[1:] if "=" not in word)
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        found[words[0]] = (nets[:-1], nets[-1], {key: spice_value(value) for key, value in parameters.items()})
    return found
