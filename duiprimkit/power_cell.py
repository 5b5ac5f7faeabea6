"""A cascode pair in its own guard ring, with the source strap tied to the ring and labelled pins."""

import gdstk

from . import rules
from .cascode_pair import cascode_pair
from .guard_ring import guard_ring
from .nmos_array import draw_strap
from .primitive import Port, Primitive
from .shapes import centre, label, square_column


def power_cell(name, lv, hv, current_ma, hv_lines=None, match_pitch=False):
    pair = cascode_pair(lv, hv, current_ma, name=f"{name}_pair", hv_lines=hv_lines, match_pitch=match_pitch)
    ring = guard_ring(pair.geometry["bbox"], name=f"{name}_ring")
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pair.cell))
    cell.add(gdstk.Reference(ring.cell))
    cell.flatten()

    # source strap out to both sides of the ring in all its metals, with Via1 in the ring's Metal1
    x0, y0, x1, y1 = ring.geometry["outer"]
    width = ring.geometry["width"]
    source = pair.geometry["source_strap"]
    tie = (x0, source[1], x1, source[3])
    draw_strap(cell, tie, vias=False)
    for x in (x0 + width / 2, x1 - width / 2):
        square_column(cell, rules.VIA1, x, source[1] + rules.MN_C1, source[3] - rules.MN_C1, rules.V1_A, rules.V1_B)

    # pins
    pins = {"IN": (rules.METAL1, pair.geometry["lv_gate_bar"]),
            "MID": (rules.METAL2, pair.geometry["middle_strap"]),
            "CG": (rules.METAL1, pair.geometry["hv_gate_bar"]),
            "OUT": (rules.METAL2, pair.geometry["drain_strap"]),
            "VSS": (rules.METAL2, tie)}
    ports = []
    for pin, (layer, box) in pins.items():
        label(cell, layer, pin, *centre(box))
        ports.append(Port(pin, layer, box))

    subcircuit = pair.subcircuit.replace(f"{name}_pair", name)
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    geometry = dict(pair.geometry, ring=ring.geometry["outer"], bbox=(bx0, by0, bx1, by1),
                    area_um2=(bx1 - bx0) * (by1 - by0))
    return Primitive(cell, ports, subcircuit, geometry)
