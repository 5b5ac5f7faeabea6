"""Guard ring check for NMOS arrays.

Every NMOS array of the flattened top cell must lie in the hole of a closed p+ ring whose contacts
are covered by Metal1 on a net with a given label, VSS unless --net names another. Run as
python3 -m duiprimkit.ring_check FILE.gds [CELL] [--net NAME].
"""

import argparse
import sys

import klayout.db as db

from duiprimkit import rules
from duiprimkit.layout_input import LayoutError, flat_top
from duiprimkit.nets import labelled_nets, on_net

# Channels closer than twice this distance belong to one array
ARRAY_MERGE = 1.0


def fail(message):
    sys.exit(f"ring check: FAIL, {message}")


def load(path, cell_name):
    try:
        return flat_top(path, cell_name)
    except LayoutError as error:
        fail(str(error))


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


def ring_fault(ring, contacts, metal1, extractor, metal1_layer, labelled, net):
    """Reason why a ring is not tied to the net, or None when it is."""
    ring_contacts = contacts.interacting(ring)
    if ring_contacts.is_empty():
        return "ring has no contact"
    if not (ring_contacts - metal1).is_empty():
        return "ring contacts not covered by Metal1"
    for contact in ring_contacts.each():
        if not on_net(extractor, metal1_layer, labelled, contact.bbox().center()):
            return f"ring Metal1 not connected to a {net} label"
    return None


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m duiprimkit.ring_check",
                                     description="Checks that every NMOS array lies in a tied p+ ring.")
    parser.add_argument("file", metavar="FILE.gds")
    parser.add_argument("cell", metavar="CELL", nargs="?", help="cell to check, the only top cell by default")
    parser.add_argument("--net", default="VSS", metavar="NAME", help="label of the ring's net, VSS by default")
    arguments = parser.parse_args(argv)
    if not arguments.net.strip():
        fail("empty net name, give the ring's net label with --net NAME")
    layout, top = load(arguments.file, arguments.cell)

    # NMOS channels and their arrays
    channels = (region(layout, top, rules.GATPOLY) & region(layout, top, rules.ACTIV)) - region(layout, top, rules.PSD)
    merge = round(ARRAY_MERGE / layout.dbu)
    clusters = sorted(channels.sized(merge).merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    if not clusters:
        fail(f"no NMOS array in cell {top.name}, nothing to judge")
    arrays = [channels.interacting(db.Region(cluster)) for cluster in clusters]

    # p+ rings, smallest first so that the innermost ring is judged first
    p_plus = (region(layout, top, rules.ACTIV) & region(layout, top, rules.PSD)).merged()
    rings = sorted((p for p in p_plus.each() if p.holes() > 0), key=lambda p: p.area())
    contacts = region(layout, top, rules.CONT)
    metal1 = region(layout, top, rules.METAL1)
    extractor, metal1_layer, labelled = labelled_nets(layout, top, arguments.net)

    failures = 0
    for number, array in enumerate(arrays, 1):
        reason = "no closed p+ ring around it"
        for ring in rings:
            holes = [db.Region(db.Polygon(list(ring.each_point_hole(h)))) for h in range(ring.holes())]
            if not any((array - hole).is_empty() for hole in holes):
                continue
            reason = ring_fault(db.Region(ring), contacts, metal1, extractor, metal1_layer, labelled,
                                arguments.net)
            if reason is None:
                break
        centre = array.bbox().center().to_dtype(layout.dbu)
        print(f"array {number} at ({centre.x:.3f}, {centre.y:.3f}): {reason or 'ring ok'}")
        failures += reason is not None

    if failures:
        print(f"ring check: FAIL ({failures} of {len(arrays)} arrays)")
        return 1
    print("ring check: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
