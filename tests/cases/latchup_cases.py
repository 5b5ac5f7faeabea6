"""Small layouts for the latch-up check tests, drawn with gdstk.

They are written on the 5 nm grid of the cells we draw, so that the check's growth runs in its
scaled space of 1 nm. Lengths are in um.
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


def layer(cell, spec, box):
    (x0, y0), (x1, y1) = box
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=spec[0], datatype=spec[1]))


def n_plus(cell, box):
    """N+Activ: Activ under nSD."""
    layer(cell, rules.ACTIV, box)
    layer(cell, rules.NSD, box)
    return box


def tie(cell, box, contact=True):
    """A pSD-PWell tie: Activ under pSD, with one Cont at its centre unless contact is False."""
    (x0, y0), (x1, y1) = box
    layer(cell, rules.ACTIV, box)
    enclosure = rules.PSD_C1
    layer(cell, rules.PSD, ((x0 - enclosure, y0 - enclosure), (x1 + enclosure, y1 + enclosure)))
    if contact:
        x, y, half = (x0 + x1) / 2, (y0 + y1) / 2, rules.CNT_A / 2
        layer(cell, rules.CONT, ((x - half, y - half), (x + half, y + half)))
    return box


def ring(cell, hole, contact=True):
    """A closed tie ring around the box hole, with one Cont on its left side only."""
    (x0, y0), (x1, y1) = hole
    w = RING_WIDTH
    sides = [((x0 - w, y0 - w), (x1 + w, y0)), ((x0 - w, y1), (x1 + w, y1 + w)),
             ((x0 - w, y0), (x0, y1)), ((x1, y0), (x1 + w, y1))]
    for number, side in enumerate(sides):
        tie(cell, side, contact=contact and number == 2)


def write(path, *cells, precision=PRECISION):
    library = gdstk.Library(unit=1e-6, precision=precision)
    library.add(*cells)
    library.write_gds(path)
    return path


def tie_at(path, reach, contact=True):
    """N+Activ and a tall tie to its right, reach from the N+Activ's far side."""
    top = gdstk.Cell("top")
    n_plus(top, ((0, 0), (NPLUS, NPLUS)))
    tie(top, ((reach, -10.0), (reach + TIE, NPLUS + 10.0)), contact=contact)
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


def passive(path, with_n_plus=False):
    """A ring with no N+Activ inside, or with N+Activ 30 um from it when with_n_plus is True."""
    top = gdstk.Cell("top")
    ring(top, ((0, 0), (10.0, 10.0)))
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
