"""Grid-snapped rectangles, contact rows and via arrays shared by the primitives."""

import math

import gdstk

from . import rules


def snap(value):
    return round(value / rules.GRID) * rules.GRID


def snap_down(value):
    return math.floor(value / rules.GRID + 1e-6) * rules.GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty rectangle on layer {layer}: ({x0}, {y0}) to ({x1}, {y1})")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def row_count(length, size, space):
    """How many squares of size fit in length at the given space."""
    return max(0, int(math.floor((length + space) / (size + space) + 1e-9)))


def centred_starts(low, high, size, space, most=None):
    """Lower edges of as many squares as fit between low and high, up to most, centred, on grid."""
    count = row_count(high - low, size, space)
    if most is not None:
        count = min(count, most)
    if count == 0:
        return []
    used = count * size + (count - 1) * space
    first = snap_down(low + (high - low - used) / 2)
    return [snap(first + i * (size + space)) for i in range(count)]


def square_column(cell, layer, x_centre, y_low, y_high, size, space):
    """A column of squares centred on x_centre between y_low and y_high; returns the count."""
    x0 = snap_down(x_centre - size / 2)
    starts = centred_starts(y_low, y_high, size, space)
    for y in starts:
        rect(cell, layer, x0, y, x0 + size, y + size)
    return len(starts)


def square_columns(cell, layer, x_low, x_high, y_low, y_high, size, space, most):
    """Up to most columns of squares centred between x_low and x_high; returns the count."""
    columns = centred_starts(x_low, x_high, size, space, most)
    if not columns:
        raise ValueError(f"no column of {size} um squares fits between x = {x_low:.3f} and {x_high:.3f} um")
    rows = centred_starts(y_low, y_high, size, space)
    for x in columns:
        for y in rows:
            rect(cell, layer, x, y, x + size, y + size)
    return len(columns) * len(rows)


def square_row(cell, layer, y_centre, x_low, x_high, size, space):
    y0 = snap_down(y_centre - size / 2)
    starts = centred_starts(x_low, x_high, size, space)
    for x in starts:
        rect(cell, layer, x, y0, x + size, y0 + size)
    return len(starts)


def square_array(cell, layer, box, size, space):
    """Fill box with squares; returns the count."""
    x0, y0, x1, y1 = box
    xs = centred_starts(x0, x1, size, space)
    ys = centred_starts(y0, y1, size, space)
    for x in xs:
        for y in ys:
            rect(cell, layer, x, y, x + size, y + size)
    return len(xs) * len(ys)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def label(cell, layer, text, x, y):
    text_layer = rules.TEXT_OF[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=text_layer[0], texttype=text_layer[1]))
