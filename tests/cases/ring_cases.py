"""Small layouts for the ring check tests, drawn with gdstk."""

import gdstk

from cases import sweep_cases
from duiprimkit import rules, wiring

FINGER_PITCH = 0.8
RING_WIDTH = 0.3
RING_SPACE = 1.0


def layer(cell, spec, box):
    (x0, y0), (x1, y1) = box
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=spec[0], datatype=spec[1]))


def array(cell, x, y, fingers=4, width=2.0, thick=False):
    """NMOS fingers with their lower left Activ corner at (x, y); returns the Activ box."""
    length = rules.GAT_A3 if thick else rules.GAT_A1
    right = x + fingers * FINGER_PITCH + 0.4
    active = ((x, y), (right, y + width))
    layer(cell, rules.ACTIV, active)
    layer(cell, rules.NSD, active)
    for finger in range(fingers):
        gate = x + 0.4 + finger * FINGER_PITCH
        layer(cell, rules.GATPOLY, ((gate, y - rules.GAT_C), (gate + length, y + width + rules.GAT_C)))
    if thick:
        layer(cell, rules.THICKGATEOX, ((x - 0.5, y - 0.5), (right + 0.5, y + width + 0.5)))
    return active


def ring_sides(box, width):
    """The four sides of a ring of the given width around a box, as boxes."""
    (x0, y0), (x1, y1) = box
    return [((x0 - width, y0 - width), (x1 + width, y0)),
            ((x0 - width, y1), (x1 + width, y1 + width)),
            ((x0 - width, y0), (x0, y1)),
            ((x1, y0), (x1 + width, y1))]


def ring(cell, inside, p_plus=True, gap=False, contacts=True, metal=True, label="VSS",
         label_layer=rules.METAL1_TEXT, keyhole=False, contact_count=None, via_strap=None):
    """A substrate ring around the box inside, with contacts, Metal1 and a label on its left side.

    via_strap draws a Metal2 strap left of the ring carrying the label on Metal2 text, joined to
    the ring's Metal1 by a Via1 when via_strap is "joined".
    """
    (x0, y0), (x1, y1) = inside
    hole = ((x0 - RING_SPACE, y0 - RING_SPACE), (x1 + RING_SPACE, y1 + RING_SPACE))
    sides = ring_sides(hole, RING_WIDTH)
    if gap:
        (bx0, by0), (bx1, by1) = sides[3]
        middle = (by0 + by1) / 2
        sides[3:] = [((bx0, by0), (bx1, middle - 0.5)), ((bx0, middle + 0.5), (bx1, by1))]

    # Activ, pSD and Metal1
    if keyhole:
        (hx0, hy0), (hx1, hy1) = hole
        outer = gdstk.rectangle((hx0 - RING_WIDTH, hy0 - RING_WIDTH), (hx1 + RING_WIDTH, hy1 + RING_WIDTH))
        cell.add(*gdstk.boolean(outer, gdstk.rectangle(*hole), "not", layer=rules.ACTIV[0], datatype=0))
    else:
        for side in sides:
            layer(cell, rules.ACTIV, side)
    for side in sides:
        (sx0, sy0), (sx1, sy1) = side
        enclosure = rules.PSD_C1
        if p_plus:
            layer(cell, rules.PSD, ((sx0 - enclosure, sy0 - enclosure), (sx1 + enclosure, sy1 + enclosure)))
        if metal:
            layer(cell, rules.METAL1, side)

    # Contacts along the left and right sides
    if contacts:
        count = 0
        for (sx0, sy0), (sx1, sy1) in sides[2:]:
            y = sy0 + 0.2
            while y + rules.CNT_A <= sy1 - 0.2 and (contact_count is None or count < contact_count):
                x = (sx0 + sx1 - rules.CNT_A) / 2
                layer(cell, rules.CONT, ((x, y), (x + rules.CNT_A, y + rules.CNT_A)))
                y += rules.CNT_A + rules.CNT_B
                count += 1

    # Label, on Metal1 or on a Metal2 strap
    (lx0, ly0), (lx1, ly1) = sides[2]
    label_x, label_y = (lx0 + lx1) / 2, (ly0 + ly1) / 2
    if via_strap:
        layer(cell, rules.METAL2, ((label_x - 5.0, label_y - 0.15), (label_x + 0.15, label_y + 0.15)))
        if via_strap == "joined":
            half = rules.V1_A / 2
            layer(cell, rules.VIA1, ((label_x - half, label_y - half), (label_x + half, label_y + half)))
        label_x -= 4.0
    if label:
        cell.add(gdstk.Label(label, (label_x, label_y), layer=label_layer[0], texttype=label_layer[1]))


def top_metal_ring(path, joined=True):
    """A good ring whose VSS label lies on TopMetal2, over a stack from a Metal1 tab on the ring's left
    side; without joined the stack lacks its TopVia2."""
    top = gdstk.Cell("top")
    inside = array(top, 0, 0)
    ring(top, inside, label=None)
    (x0, y0), (_, y1) = inside
    left = x0 - RING_SPACE - RING_WIDTH
    middle = (y0 + y1) / 2
    tab = (left - 2.5, middle - 1.25, left + 0.1, middle + 1.25)
    layer(top, rules.METAL1, ((tab[0], tab[1]), (tab[2], tab[3])))
    wiring.stack(top, tab, rules.METAL1, rules.TOPMETAL2 if joined else rules.TOPMETAL1)
    if not joined:
        wiring.wire(top, rules.TOPMETAL2, tab)
    text = rules.TOPMETAL2_TEXT
    top.add(gdstk.Label("VSS", ((tab[0] + tab[2]) / 2, middle), layer=text[0], texttype=text[1]))
    return write(path, top)


def write(path, *cells):
    library = gdstk.Library()
    library.add(*cells)
    library.write_gds(path)
    return path


def good_ring(path, **ring_options):
    top = gdstk.Cell("top")
    ring(top, array(top, 0, 0), **ring_options)
    return write(path, top)


def thick_ring(path):
    top = gdstk.Cell("top")
    ring(top, array(top, 0, 0, thick=True))
    return write(path, top)


def thick_unringed(path):
    top = gdstk.Cell("top")
    array(top, 0, 0, thick=True)
    return write(path, top)


def two_arrays(path, ringed=(True, True), space=6.0):
    """Two arrays side by side; one ring around both, or a ring around each ringed one."""
    top = gdstk.Cell("top")
    first = array(top, 0, 0)
    second = array(top, first[1][0] + space, 0)
    if all(ringed):
        ring(top, (first[0], second[1]))
    else:
        for box, wanted in zip((first, second), ringed):
            if wanted:
                ring(top, box)
    return write(path, top)


def spaced_channels(path, space):
    """Two single fingers whose channels are space apart, inside one ring."""
    top = gdstk.Cell("top")
    first = array(top, 0, 0, fingers=1)
    channel_right = 0.4 + rules.GAT_A1
    second = array(top, channel_right + space - 0.4, 0, fingers=1)
    ring(top, (first[0], second[1]))
    return write(path, top)


def hierarchy(path, both_ringed=True):
    """The array in a child cell placed twice; the ring encloses the first or both."""
    child = gdstk.Cell("nmos")
    box = array(child, 0, 0)
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(child, (0, 0)), gdstk.Reference(child, (10.0, 0)))
    if both_ringed:
        ring(top, (box[0], (box[1][0] + 10.0, box[1][1])))
    else:
        ring(top, box)
    return write(path, top, child)


def lone_array(path, device, w, l, ng, current_ma=0.1):
    """A lone array of the sweep, drawn by blocks/primitives/sizes.py with its ring on the bulk pin B."""
    sizes = sweep_cases.load("sizes")
    return write(path, sizes.array_cell("lone", device, w, l, ng, current_ma).cell)


def no_array(path):
    top = gdstk.Cell("top")
    ring(top, ((0, 0), (3.6, 2.0)))
    return write(path, top)


def two_tops(path):
    first = gdstk.Cell("top")
    ring(first, array(first, 0, 0))
    second = gdstk.Cell("other")
    array(second, 0, 0)
    return write(path, first, second)


def no_cell(path):
    return write(path)


def garbled(path):
    with open(path, "wb") as stream:
        stream.write(bytes(range(256)) * 4)
    return path


def truncated(path):
    """A good ring cut off half way through its stream."""
    good_ring(path)
    data = open(path, "rb").read()
    with open(path, "wb") as stream:
        stream.write(data[:len(data) // 2])
    return path
