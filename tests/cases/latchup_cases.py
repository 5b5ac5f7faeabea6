"""Small layouts for the latch-up check tests, drawn with gdstk.

They are written on the 5 nm grid of the cells we draw, so that the check's growth runs in its
scaled space of 1 nm. Each tie carries Metal1 with a VSS label unless a case says otherwise. Lengths
are in um.
"""

import gdstk

from cases import primitive_cases
from duiprimkit import rules

NWELL = (31, 0)
PRECISION = 5e-9

# Side of an N+Activ box and of a tie box, and width of a ring's side
NPLUS = 2.0
TIE = 1.0
RING_WIDTH = 0.5

# Blocks of case L3 of the Sixth review and their space from each other and from the ring
BLOCK_WIDTH = 104.0
BLOCK_HEIGHT = 33.5
BLOCK_SPACE = 7.0
BLOCK_MARGIN = 2.0


def layer(cell, spec, box):
    (x0, y0), (x1, y1) = box
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=spec[0], datatype=spec[1]))


def n_plus(cell, box):
    """N+Activ: Activ under nSD."""
    layer(cell, rules.ACTIV, box)
    layer(cell, rules.NSD, box)
    return box


def label(cell, net, point, text_layer=rules.METAL1_TEXT):
    cell.add(gdstk.Label(net, point, layer=text_layer[0], texttype=text_layer[1]))


def contact_at(cell, point):
    x, y, half = *point, rules.CNT_A / 2
    layer(cell, rules.CONT, ((x - half, y - half), (x + half, y + half)))


def tie(cell, box, contact=True, metal=True, net="VSS"):
    """A pSD-PWell tie: Activ under pSD, with one Cont at its centre unless contact is False, and
    Metal1 over the whole tie unless metal is False, labelled net at its centre unless net is None."""
    (x0, y0), (x1, y1) = box
    layer(cell, rules.ACTIV, box)
    enclosure = rules.PSD_C1
    layer(cell, rules.PSD, ((x0 - enclosure, y0 - enclosure), (x1 + enclosure, y1 + enclosure)))
    centre = ((x0 + x1) / 2, (y0 + y1) / 2)
    if contact:
        contact_at(cell, centre)
    if metal:
        layer(cell, rules.METAL1, box)
        if net:
            label(cell, net, centre)
    return box


def ring(cell, hole, contact=True, net="VSS"):
    """A closed tie ring around the box hole, with one Cont on its left side only."""
    (x0, y0), (x1, y1) = hole
    w = RING_WIDTH
    sides = [((x0 - w, y0 - w), (x1 + w, y0)), ((x0 - w, y1), (x1 + w, y1 + w)),
             ((x0 - w, y0), (x0, y1)), ((x1, y0), (x1 + w, y1))]
    for number, side in enumerate(sides):
        tie(cell, side, contact=contact and number == 2, net=net)


def write(path, *cells, precision=PRECISION):
    library = gdstk.Library(unit=1e-6, precision=precision)
    library.add(*cells)
    library.write_gds(path)
    return path


def tie_at(path, reach, contact=True, net="VSS", vss_line=False):
    """N+Activ and a tall tie to its right, reach from the N+Activ's far side, whose Metal1 is labelled
    net. A Metal1 line labelled VSS that joins nothing lies 10 um left of the N+Activ when vss_line is
    True."""
    top = gdstk.Cell("top")
    n_plus(top, ((0, 0), (NPLUS, NPLUS)))
    tie(top, ((reach, -10.0), (reach + TIE, NPLUS + 10.0)), contact=contact, net=net)
    if vss_line:
        layer(top, rules.METAL1, ((-10.0 - TIE, 0), (-10.0, NPLUS)))
        label(top, "VSS", (-10.0 - TIE / 2, NPLUS / 2))
    return write(path, top)


def in_ring(path, half_height, width=70.0, strip=1.6):
    """A horizontal strip of N+Activ along the middle of a ring's hole, which is width wide and twice
    half_height high. The strip runs from 1 um inside the hole's left side to 1 um inside its right."""
    top = gdstk.Cell("top")
    height = 2 * half_height
    ring(top, ((0, 0), (width, height)))
    n_plus(top, ((1.0, half_height - strip / 2), (width - 1.0, half_height + strip / 2)))
    return write(path, top)


def diagonal(path, offset, side=0.5):
    """A tie whose upper right corner is at the origin and a square of N+Activ of the given side whose
    upper right corner is at (offset, offset), so that the tie point nearest to all of it is the tie's
    corner."""
    top = gdstk.Cell("top")
    tie(top, ((-TIE, -TIE), (0, 0)))
    n_plus(top, ((offset - side, offset - side), (offset, offset)))
    return write(path, top)


def no_tie(path):
    top = gdstk.Cell("top")
    n_plus(top, ((0, 0), (NPLUS, NPLUS)))
    return write(path, top)


def uncontacted_near_tie(path, contact=False):
    """A tie 5 um left of the N+Activ, contacted only when contact is True, and a contacted tie 25 um
    right of it."""
    top = gdstk.Cell("top")
    n_plus(top, ((0, 0), (NPLUS, NPLUS)))
    tie(top, ((-5.0 - TIE, 0), (-5.0, NPLUS)), contact=contact)
    tie(top, ((NPLUS + 25.0, 0), (NPLUS + 25.0 + TIE, NPLUS)))
    return write(path, top)


def nwell_n_plus(path, nwell=True):
    """N+Activ 5 um from a tie, and N+Activ 40 um from it, inside an NWell when nwell is True."""
    top = gdstk.Cell("top")
    tie(top, ((-5.0 - TIE, 0), (-5.0, NPLUS)))
    n_plus(top, ((0, 0), (NPLUS, NPLUS)))
    far = n_plus(top, ((40.0, 0), (40.0 + NPLUS, NPLUS)))
    if nwell:
        (x0, y0), (x1, y1) = far
        layer(top, NWELL, ((x0 - 1.0, y0 - 1.0), (x1 + 1.0, y1 + 1.0)))
    return write(path, top)


def nwell_tie(path, nwell=True):
    """N+Activ with pSD Activ 5 um from it, inside an NWell when nwell is True, and a tie 25 um from it."""
    top = gdstk.Cell("top")
    n_plus(top, ((0, 0), (NPLUS, NPLUS)))
    near = tie(top, ((-5.0 - TIE, 0), (-5.0, NPLUS)))
    tie(top, ((NPLUS + 25.0, 0), (NPLUS + 25.0 + TIE, NPLUS)))
    if nwell:
        (x0, y0), (x1, y1) = near
        layer(top, NWELL, ((x0 - 1.0, y0 - 1.0), (x1 + 1.0, y1 + 1.0)))
    return write(path, top)


def two_ties(path, left, right):
    """N+Activ with a tie left distance left of it and one right distance right of it."""
    top = gdstk.Cell("top")
    n_plus(top, ((0, 0), (NPLUS, NPLUS)))
    tie(top, ((-left - TIE, -10.0), (-left, NPLUS + 10.0)))
    tie(top, ((NPLUS + right, -10.0), (NPLUS + right + TIE, NPLUS + 10.0)))
    return write(path, top)


def passive(path, with_n_plus=False, net="VSS"):
    """A ring with no N+Activ inside, or with N+Activ 30 um from it when with_n_plus is True."""
    top = gdstk.Cell("top")
    ring(top, ((0, 0), (10.0, 10.0)), net=net)
    if with_n_plus:
        n_plus(top, ((40.0, 0), (40.0 + NPLUS, NPLUS)))
    return write(path, top)


def empty_cell(path):
    return write(path, gdstk.Cell("top"))


def hierarchy(path, second=15.0):
    """N+Activ in a child cell placed at the tie and second um right of it."""
    child = gdstk.Cell("nplus")
    n_plus(child, ((0, 0), (NPLUS, NPLUS)))
    top = gdstk.Cell("top")
    tie(top, ((-1.0 - TIE, -10.0), (-1.0, NPLUS + 10.0)))
    top.add(gdstk.Reference(child, (0, 0)), gdstk.Reference(child, (second, 0)))
    return write(path, top, child)


def two_tops(path):
    """A cell that passes and one without a tie."""
    first = gdstk.Cell("top")
    n_plus(first, ((0, 0), (NPLUS, NPLUS)))
    tie(first, ((NPLUS + 5.0, 0), (NPLUS + 5.0 + TIE, NPLUS)))
    second = gdstk.Cell("other")
    n_plus(second, ((0, 0), (NPLUS, NPLUS)))
    return write(path, first, second)


def no_cell(path):
    return write(path)


def two_blocks(path, strip=None):
    """Case L3 of the Sixth review: two N+Activ blocks, BLOCK_WIDTH by BLOCK_HEIGHT and BLOCK_SPACE
    apart one above the other, BLOCK_MARGIN inside a ring tied to VSS. strip draws a contacted tie along
    the middle of the space between them, of the blocks' width so that its Activ stays clear of the
    ring. Its Metal1 is a line that joins nothing for "floating", runs on to the ring's left side for
    "wired", and is left out for "bare"."""
    top = gdstk.Cell("top")
    width = BLOCK_WIDTH + 2 * BLOCK_MARGIN
    height = 2 * (BLOCK_HEIGHT + BLOCK_MARGIN) + BLOCK_SPACE
    ring(top, ((0, 0), (width, height)))
    low = n_plus(top, ((BLOCK_MARGIN, BLOCK_MARGIN), (width - BLOCK_MARGIN, BLOCK_MARGIN + BLOCK_HEIGHT)))
    n_plus(top, ((BLOCK_MARGIN, height - BLOCK_MARGIN - BLOCK_HEIGHT), (width - BLOCK_MARGIN, height - BLOCK_MARGIN)))
    if strip:
        middle = height / 2
        (x0, _), (x1, _) = low
        tie(top, ((x0, middle - TIE / 2), (x1, middle + TIE / 2)), metal=strip != "bare", net=None)
        if strip == "wired":
            layer(top, rules.METAL1, ((0, middle - TIE / 2), (x0, middle + TIE / 2)))
    return write(path, top)


def two_contacts(path, wired):
    """A tie 5 um left of the N+Activ with two contacts, 8 um apart, each under a Metal1 piece of its
    own. Only the piece of the contact that wired names, "lower" or "upper", carries a VSS label."""
    top = gdstk.Cell("top")
    n_plus(top, ((0, 0), (NPLUS, NPLUS)))
    x0, x1 = -5.0 - TIE, -5.0
    tie(top, ((x0, 0), (x1, 10 * TIE)), contact=False, metal=False)
    for name, y in [("lower", TIE), ("upper", 9 * TIE)]:
        centre = ((x0 + x1) / 2, y)
        contact_at(top, centre)
        layer(top, rules.METAL1, ((x0, y - TIE / 2), (x1, y + TIE / 2)))
        if name == wired:
            label(top, "VSS", centre)
    return write(path, top)


def power_cell(path, name):
    """A power cell drawn by blocks/pa_stage/power_cells.py at its default sizes."""
    power_cells = primitive_cases.load_power_cells()
    return write(path, power_cells.build(name, 1.0, 2.5).cell)


def garbled(path):
    with open(path, "wb") as stream:
        stream.write(bytes(range(256)) * 4)
    return path


def zero_bytes(path):
    open(path, "wb").close()
    return path
