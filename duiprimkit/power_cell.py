"""A cascode pair in its own guard ring, with a substrate tie between its arrays and labelled pins."""

import math

import gdstk

from . import rules
from .cascode_pair import cascode_pair
from .guard_ring import guard_ring
from .nmos_array import draw_strap
from .primitive import Port, Primitive
from .shapes import centre, label, rect, row_count, snap_down, square_array, square_column, square_row


def middle_tie(cell, pair, ring):
    """A p+ strip with contacts and Metal1 between the two arrays, joined to both sides of the ring.

    Without it the middle of a wide HV array lies more than LU.b from the ring, its only tie. The strip
    fits between the gate straps below and above the middle strap, so the cell keeps its outline.
    """
    lower, upper = pair.geometry["lv"], pair.geometry["hv"]
    dy = pair.geometry["hv_offset"][1]
    lower_metal = lower["gate_straps"][1][3]
    lower_poly = lower["poly_span"][1]
    upper_metal = upper["gate_straps"][0][1] + dy
    upper_poly = upper["poly_span"][0] + dy
    floor = lower_poly + rules.GAT_D if lower["thick_oxide"] is None else lower["thick_oxide"][3] + rules.TGO_B
    ceiling = upper_poly - rules.GAT_D if upper["thick_oxide"] is None else upper["thick_oxide"][1] + dy - rules.TGO_B

    # contact row, spaced from the gate bars by M1.e since they are wider than 0.3 um
    size = rules.CNT_A
    low = max(lower_metal + rules.M1_E + rules.M1_C1, floor + rules.CNT_C, lower_poly + rules.CNT_F)
    high = min(upper_metal - rules.M1_E - rules.M1_C1, ceiling - rules.CNT_C, upper_poly - rules.CNT_F) - size
    if high < low - 1e-9:
        raise ValueError(f"no substrate tie fits between the arrays of {cell.name}, from y = {low:.3f} to {high + size:.3f} um")
    row = snap_down((low + high) / 2)

    x0, _, x1, _ = ring.geometry["outer"]
    width = ring.geometry["width"]
    activ = rect(cell, rules.ACTIV, x0, row - rules.CNT_C, x1, row + size + rules.CNT_C)
    rect(cell, rules.PSD, x0 - rules.PSD_C1, activ[1] - rules.PSD_C1, x1 + rules.PSD_C1, activ[3] + rules.PSD_C1)
    rect(cell, rules.METAL1, x0, row - rules.M1_C1, x1, row + size + rules.M1_C1)
    square_row(cell, rules.CONT, row + size / 2, x0 + width + rules.CNT_B, x1 - width - rules.CNT_B, size, rules.CNT_B)
    return activ


def top_metal_strap(cell, box, current_ma):
    """TopMetal1 over a strap with TopVia1 over its whole length; returns the via count.

    backed_pair has already made the strap tall enough for the cuts that its current needs.
    """
    rect(cell, rules.TOPMETAL1, *box)
    return square_array(cell, rules.TOPVIA1, top_via_box(box), rules.TV1_A, rules.TV1_B)


def top_via_box(box):
    return (box[0] + rules.TV1_D, box[1] + rules.TV1_D, box[2] - rules.TV1_D, box[3] - rules.TV1_D)


def top_vias_fit(box):
    x0, y0, x1, y1 = top_via_box(box)
    return row_count(x1 - x0, rules.TV1_A, rules.TV1_B) * row_count(y1 - y0, rules.TV1_A, rules.TV1_B)


def backed_pair(name, lv, hv, current_ma, hv_lines, match_pitch):
    """The pair with outer straps tall enough for TopVia1 rows that pass the whole current at 125 C."""
    needed = math.ceil(current_ma / (rules.DERATE_125C * rules.JMAXTV1) - 1e-9)
    outer = None
    for _ in range(40):
        pair = cascode_pair(lv, hv, current_ma, name=f"{name}_pair", hv_lines=hv_lines, match_pitch=match_pitch,
                            backed=True, outer_strap=outer)
        straps = [pair.geometry["source_strap"], pair.geometry["drain_strap"]]
        if min(top_vias_fit(box) for box in straps) >= needed:
            return pair
        outer = round(max(box[3] - box[1] for box in straps) + 0.1, 2)
    raise ValueError(f"no outer strap of {name} up to {outer:.2f} um holds the {needed} TopVia1 of {current_ma:.2f} mA")


def power_cell(name, lv, hv, current_ma, hv_lines=None, match_pitch=False, backed=False):
    """A cascode pair in its ring. backed covers the source and drain straps with TopMetal1, where the
    supply and output currents leave the cell, and lets the straps shrink to what both carry."""
    if backed:
        pair = backed_pair(name, lv, hv, current_ma, hv_lines, match_pitch)
    else:
        pair = cascode_pair(lv, hv, current_ma, name=f"{name}_pair", hv_lines=hv_lines, match_pitch=match_pitch)
    ring = guard_ring(pair.geometry["bbox"], name=f"{name}_ring")
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pair.cell))
    cell.add(gdstk.Reference(ring.cell))
    cell.flatten()
    substrate_tie = middle_tie(cell, pair, ring)

    # source strap out to both sides of the ring in all its metals, with Via1 in the ring's Metal1
    x0, y0, x1, y1 = ring.geometry["outer"]
    width = ring.geometry["width"]
    source = pair.geometry["source_strap"]
    tie = (x0, source[1], x1, source[3])
    draw_strap(cell, tie, vias=False)
    for x in (x0 + width / 2, x1 - width / 2):
        square_column(cell, rules.VIA1, x, source[1] + rules.MN_C1, source[3] - rules.MN_C1, rules.V1_A, rules.V1_B)

    top_vias = {}
    if backed:
        top_vias = {"source": top_metal_strap(cell, tie, current_ma),
                    "drain": top_metal_strap(cell, pair.geometry["drain_strap"], current_ma)}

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
    geometry = dict(pair.geometry, ring=ring.geometry["outer"], middle_tie=substrate_tie, top_vias=top_vias, tie=tie,
                    bbox=(bx0, by0, bx1, by1),
                    area_um2=(bx1 - bx0) * (by1 - by0))
    return Primitive(cell, ports, subcircuit, geometry)
