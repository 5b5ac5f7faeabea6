"""Latch-up check, rule LU.b of the SG13G2 Layout Rules, section 7.2.

Every portion of N+Activ in PWell of the flattened top cell must lie within 20 um of a pSD-PWell tie
that holds a contact whose Metal1 is on the net labelled VSS, or the net that --net names. The kit's
deck flags only N+Activ polygons that touch no grown tie at all; this check judges every point.
Layers are derived as the kit's deck derives them: N+Activ is Activ not pSD, a tie is Activ and pSD,
both inside PWell, which is everywhere outside NWell. Run as
python3 -m duiprimkit.latchup_check FILE.gds [CELL] [--net NAME] [--passive].
"""

import argparse
import math
import sys

import klayout.db as db

from duiprimkit import rules
from duiprimkit.layout_input import LayoutError, flat_top
from duiprimkit.nets import labelled_nets, on_net

NWELL = (31, 0)

# Coarsest unit the growth is drawn in, 1 nm
UNIT = 0.001


def fail(message):
    sys.exit(f"latchup check: FAIL, {message}")


def load(path, cell_name):
    try:
        return flat_top(path, cell_name)
    except LayoutError as error:
        fail(str(error))


def counted(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def scale_of(dbu):
    """Whole factor that takes the file's database unit to one of 1 nm or finer."""
    return max(1, math.ceil(dbu / UNIT - 1e-9))


def circle(radius):
    """Polygon inscribed in a circle of radius, in whole units. Its count of vertices keeps each edge
    within a unit of the arc, and each coordinate is cut towards zero, so that no vertex lies outside
    the circle and none lies more than 1.5 units inside it."""
    count = 8 * math.ceil(math.pi / math.acos(1 - 1 / radius) / 8) if radius > 1 else 8
    points = []
    for step in range(count):
        angle = 2 * math.pi * step / count
        points.append(db.Point(math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle))))
    return db.Polygon(points)


def grown(ties, radius):
    """Minkowski sum of the ties with the circle of radius. It is the ties and the sum of each edge
    with the circle, which KLayout forms far faster than the sum of a whole polygon."""
    disc = db.Region(circle(radius))
    result = ties.dup()
    for polygon in ties.each():
        for edge in polygon.each_edge():
            result.insert(disc.minkowski_sum(edge))
    return result.merged()


def distance(point, edges):
    """Distance from a point outside the ties to their nearest edge."""
    x, y = point
    best = math.inf
    for (x0, y0), (x1, y1) in edges:
        dx, dy = x1 - x0, y1 - y0
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((x - x0) * dx + (y - y0) * dy) / length))
        best = min(best, math.hypot(x - x0 - t * dx, y - y0 - t * dy))
    return best


def edges_of(region):
    return [((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)) for polygon in region.each() for e in polygon.each_edge()]


def greatest_distance(area, ties):
    """Greatest distance from a point of the polygon area to the ties, in units. It is the least growth
    that covers the area, found to a unit, so it is never less than the distance and exceeds it by no
    more than a unit and the circle's shortfall, about 3 units in all.

    The area's corners are beyond any growth smaller than their distances, and a growth by the distance
    of its box's centre plus half the box's diagonal, and the shortfall, covers it. Between the two the
    growth is halved.
    """
    box = area.bbox()
    centre = box.center()
    reach = distance((centre.x, centre.y), edges_of(ties)) + math.hypot(box.width(), box.height()) / 2
    upper = math.ceil(reach) + 3
    # Every tie point that is nearest to a point of the area lies within upper of the area's box
    near = ties & db.Region(box.enlarged(upper + 1, upper + 1))
    edges = edges_of(near)
    lower = math.ceil(max(distance((edge.p1.x, edge.p1.y), edges) for edge in area.each_edge())) - 1
    area = db.Region(area)
    while upper - lower > 1:
        middle = (lower + upper) // 2
        if (area - grown(near, middle)).is_empty():
            upper = middle
        else:
            lower = middle
    return upper


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m duiprimkit.latchup_check",
                                     description=f"Checks that all N+Activ in PWell lies within {rules.LU_B:g} um "
                                                 f"of a contacted pSD-PWell tie (rule LU.b).")
    parser.add_argument("file", metavar="FILE.gds")
    parser.add_argument("cell", metavar="CELL", nargs="?", help="cell to check, the only top cell by default")
    parser.add_argument("--net", default="VSS", metavar="NAME", help="label of the ties' net, VSS by default")
    parser.add_argument("--passive", action="store_true",
                        help="pass a cell that holds no N+Activ, such as a passive test cell")
    arguments = parser.parse_args(argv)
    if not arguments.net.strip():
        fail("empty net name, give the ties' net label with --net NAME")
    net = arguments.net
    layout, top = load(arguments.file, arguments.cell)
    if top.bbox().empty():
        fail(f"cell {top.name} is empty")

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    # The deck also takes nSD:block out of N+Activ and PWell:block out of PWell, which this check leaves out
    nwell = region(NWELL)
    activ = region(rules.ACTIV)
    psd = region(rules.PSD)
    n_plus = ((activ - psd) - nwell).merged()
    if n_plus.is_empty():
        if arguments.passive:
            print(f"{top.name}: no N+Activ in PWell, nothing to judge")
            print("latchup check: PASS")
            return 0
        fail(f"no N+Activ in PWell in cell {top.name}, nothing to judge; give --passive for a cell without NMOS")

    # A tie without a contact leaves its Activ unconnected, so it ties nothing and does not count
    all_ties = ((activ & psd) - nwell).merged()
    contacts = region(rules.CONT)
    contacted = all_ties.overlapping(contacts)
    uncontacted = all_ties.count() - contacted.count()

    def summary(tie_count, off_net):
        print(f"{top.name}: {counted(n_plus.count(), 'N+Activ polygon')} in PWell, "
              f"{counted(tie_count, 'pSD-PWell tie')} with a contact on {net}"
              + (f", {uncontacted} without, not counted" if uncontacted else "")
              + (f", {off_net} contacted but off {net}, not counted" if off_net else ""))

    if contacted.is_empty():
        summary(0, 0)
        fail(f"N+Activ in PWell but no pSD-PWell tie with a contact in cell {top.name}")

    # A contacted tie whose Metal1 joins nothing passes LVS, since its Activ is on the substrate net, so
    # it counts only where the Metal1 over a contact is on the net. Its Activ joins all its contacts,
    # so one contact on the net ties the whole tie.
    extractor, metal1_layer, labelled = labelled_nets(layout, top, net)
    if not labelled:
        fail(f"no {net} label on a metal in cell {top.name}, so no tie can be judged; "
             f"give the ties' net label with --net NAME")
    tie_contacts = contacts.overlapping(contacted)
    ties = db.Region()
    for tie in contacted.each():
        held = tie_contacts.overlapping(db.Region(tie)).each()
        if any(on_net(extractor, metal1_layer, labelled, contact.bbox().center()) for contact in held):
            ties.insert(tie)
    summary(ties.count(), contacted.count() - ties.count())
    if ties.is_empty():
        fail(f"N+Activ in PWell but no pSD-PWell tie with a contact on {net} in cell {top.name}")

    # Growth in a unit of 1 nm or finer, so that the circle's vertices round by a nanometre at most
    scale = scale_of(layout.dbu)
    unit = layout.dbu / scale
    n_plus = n_plus.transformed(db.ICplxTrans(scale))
    ties = ties.transformed(db.ICplxTrans(scale))

    radius = math.floor(rules.LU_B / unit + 1e-6)
    beyond = (n_plus - grown(ties, radius)).merged()
    areas = sorted(beyond.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    for polygon in areas:
        box = polygon.bbox()
        far = greatest_distance(polygon, ties) * unit
        print(f"N+Activ beyond {rules.LU_B:g} um of a tie: x {box.left * unit:.3f} to {box.right * unit:.3f}, "
              f"y {box.bottom * unit:.3f} to {box.top * unit:.3f} um, up to {far:.3f} um from a tie")

    if areas:
        print(f"latchup check: FAIL ({counted(len(areas), 'area')} of N+Activ beyond {rules.LU_B:g} um of a tie)")
        return 1
    print("latchup check: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
