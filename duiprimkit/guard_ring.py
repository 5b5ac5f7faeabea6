"""Closed p+ substrate ring with contacts and Metal1 around a box."""

import gdstk

from . import rules
from .primitive import Port, Primitive
from .shapes import centred_starts, rect, snap

RING_WIDTH = 0.36
# Clearance from the content's bounding box to the ring's Activ. It covers pSD.j1 plus pSD.c1 to a
# thick gate, TGO.b, Act.b and M1.e, since the content's box may hold any of those layers at its edge.
CLEARANCE = 0.45


def guard_ring(inner_box, name="guard_ring"):
    """Ring whose Activ starts CLEARANCE outside inner_box (x0, y0, x1, y1)."""
    x0, y0, x1, y1 = (snap(inner_box[0] - CLEARANCE - RING_WIDTH), snap(inner_box[1] - CLEARANCE - RING_WIDTH),
                      snap(inner_box[2] + CLEARANCE + RING_WIDTH), snap(inner_box[3] + CLEARANCE + RING_WIDTH))
    if x1 - x0 < 2 * RING_WIDTH + rules.ACT_B or y1 - y0 < 2 * RING_WIDTH + rules.ACT_B:
        raise ValueError(f"ring box {inner_box} is too small")
    cell = gdstk.Cell(name)
    width = RING_WIDTH
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]

    # Activ and Metal1 as one closed polygon each, pSD over the Activ
    outer = gdstk.rectangle((x0, y0), (x1, y1))
    hole = gdstk.rectangle((x0 + width, y0 + width), (x1 - width, y1 - width))
    for layer, grow in ((rules.ACTIV, 0.0), (rules.METAL1, 0.0), (rules.PSD, rules.PSD_C1)):
        ring = gdstk.boolean(gdstk.offset(outer, grow, join="miter"), gdstk.offset(hole, -grow, join="miter"),
                             "not", layer=layer[0], datatype=layer[1])
        cell.add(*ring)

    # Contacts. The bottom and top rows run into the corners; the side columns stop Cnt.b short of
    # those rows, so no two contacts meet at a corner closer than the rule.
    size, space = rules.CNT_A, rules.CNT_B
    offset = (width - size) / 2
    row_low, row_high = x0 + offset, x1 - offset
    for y in (y0 + offset, y1 - width + offset):
        for x in centred_starts(row_low, row_high, size, space):
            rect(cell, rules.CONT, x, y, x + size, y + size)
    bottom_row_top = snap(y0 + offset + size)
    top_row_bottom = snap(y1 - width + offset)
    for x in (x0 + offset, x1 - width + offset):
        for y in centred_starts(bottom_row_top + space, top_row_bottom - space, size, space):
            rect(cell, rules.CONT, x, y, x + size, y + size)

    ports = [Port("VSS", rules.METAL1, side) for side in sides]
    return Primitive(cell, ports, "", {"outer": (x0, y0, x1, y1), "width": width, "sides": sides})


def ringed(name, inner):
    """A flat cell of the primitive inner in its own ring, with the ring's left side for the bulk pin."""
    ring = guard_ring(inner.geometry["bbox"], name=f"{name}_ring")
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(inner.cell))
    cell.add(gdstk.Reference(ring.cell))
    cell.flatten()
    left_side = min(ring.port("VSS"), key=lambda port: (port.box[0], -(port.box[3] - port.box[1])))
    return cell, ring, left_side
