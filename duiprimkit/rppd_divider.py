"""A string of equal, straight rppd bodies in series with a tap at any node between them.

The bodies stand side by side and are joined head to head in Metal1, alternately at the top and
at the bottom. Each body is drawn with the layers of the kit's rppd PCell: the GatPoly body and
heads, the PolyRes marker over the body, SalBlock over the body and pSD and EXTBlock over the
whole string. Since every body is equal, a tap at node k of n bodies sits at k/n of the voltage
from the bottom, whatever the sheet and head resistance.
"""

from fractions import Fraction

import gdstk

from . import rules
from .primitive import Port, Primitive, format_um
from .shapes import rect, snap, square_row

# The kit's rppd model at res_typ: sheet resistance (ohm/sq), head resistance (ohm um) and the
# width it adds to every body (um). The subcircuit adds 0.006 um to w and its model card's xw adds
# 0.006 um more.
SHEET_RESISTANCE = 260.0
HEAD_RESISTANCE = 35.0

# Sheet resistance of the kit's resistor corners (ohm/sq)
SHEET_AT_CORNER = {"res_typ": 260.0, "res_bcs": 234.0, "res_wcs": 286.0}
WIDTH_GAIN = 0.012

# GatPoly head past the body: the SalBlock space to Cont, the Cont and its GatPoly enclosure
HEAD = rules.RPPD_C + rules.CNT_A + rules.CNT_D

# Space between neighbouring bodies, which leaves M1.e between unjoined heads
GAP = rules.GAT_B

# Metal1 of a head is set in from the body's sides by this much, as in the kit's PCell
HEAD_INSET = 0.02


def body_resistance(w, l, sheet=SHEET_RESISTANCE):
    """Resistance of one body with both heads from the kit's sheet and head terms."""
    return sheet * l / (w + WIDTH_GAIN) + 2 * HEAD_RESISTANCE / w


def tap_nodes(bodies, taps):
    """Node of each tap, counted in bodies from the bottom, for taps given as ratios of the top."""
    nodes = {}
    for name, ratio in taps.items():
        if isinstance(ratio, bool) or not isinstance(ratio, (int, float, Fraction)):
            raise ValueError(f"tap {name}: the ratio must be a number, not {ratio!r}")
        if not 0 < ratio < 1:
            raise ValueError(f"tap {name}: the ratio must lie between 0 and 1, not {ratio}")
        node = round(ratio * bodies)
        if abs(node - ratio * bodies) > 1e-9:
            raise ValueError(f"tap {name}: no whole number of the {bodies} bodies makes the ratio {ratio}; "
                             f"the nearest is {node}/{bodies}")
        nodes[name] = node
    return nodes


def check_parameters(w, l, bodies, taps):
    if not isinstance(bodies, int) or isinstance(bodies, bool) or bodies < 1:
        raise ValueError(f"the body count must be a whole number of at least 1, not {bodies!r}")
    if not w >= rules.RPPD_A - 1e-9:
        raise ValueError(f"body w = {w} um is below {rules.RPPD_A} um (Rppd.a)")
    if not l >= rules.RPPD_E - 1e-9:
        raise ValueError(f"body l = {l} um is below {rules.RPPD_E} um (Rppd.e)")
    for name, value in (("w", w), ("l", l)):
        if not rules.on_grid(value):
            raise ValueError(f"body {name} = {value} um is off the {rules.GRID} um grid")
    reserved = {"top", "bottom", "b"} | {internal_net(node) for node in range(bodies + 1)}
    for name in taps:
        if not isinstance(name, str) or name in reserved or not name.isidentifier():
            raise ValueError(f"tap name {name!r} is taken or is not a plain name")
    nodes = tap_nodes(bodies, taps)
    if len(set(nodes.values())) < len(nodes):
        raise ValueError(f"two taps name the same node: {nodes}")
    return nodes


def internal_net(node):
    return f"n{node}"


def rppd_divider(w, l, bodies, taps=None, name=None):
    """Draw bodies of w x l um in series; taps maps a port name to its ratio of the top voltage."""
    taps = dict(taps or {})
    tap_at = check_parameters(w, l, bodies, taps)
    name = name or f"rppd_divider_w{w:g}_l{l:g}_{bodies}".replace(".", "p")
    cell = gdstk.Cell(name)
    pitch = snap(w + GAP)
    x_end = snap((bodies - 1) * pitch + w)

    # bodies, heads and contacts
    for index in range(bodies):
        x0 = snap(index * pitch)
        rect(cell, rules.GATPOLY, x0, -HEAD, x0 + w, l + HEAD)
        rect(cell, rules.POLYRES, x0, 0, x0 + w, l)
        for contact_y in (-HEAD + rules.CNT_D, l + rules.RPPD_C):
            square_row(cell, rules.CONT, contact_y + rules.CNT_A / 2, x0 + rules.CNT_D, x0 + w - rules.CNT_D,
                       rules.CNT_A, rules.CNT_B)

    # implant and blocking layers over the whole string
    rect(cell, rules.SALBLOCK, -rules.SAL_C, 0, x_end + rules.SAL_C, l)
    implant = (-rules.RPPD_B, -HEAD - rules.RPPD_B, x_end + rules.RPPD_B, l + HEAD + rules.RPPD_B)
    rect(cell, rules.PSD, *implant)
    rect(cell, rules.EXTBLOCK, -rules.SAL_C, implant[1], x_end + rules.SAL_C, implant[3])

    # Metal1 of each node. Node k joins body k - 1 and body k, at the top for odd k and at the
    # bottom for even k, and its pin lies midway, GAP / 2 past each head.
    pad = rules.CNT_D + rules.CNT_A + rules.CNT_D

    def head_metal(first, last, side):
        y0 = -HEAD if side == "bottom" else l + HEAD - pad
        return rect(cell, rules.METAL1, first * pitch + HEAD_INSET, y0, last * pitch + w - HEAD_INSET, y0 + pad)

    # An end node runs on past its head to a pin GAP / 2 out, as far as a tap's pin lies from each
    # head. Every segment from pin to pin then holds one body and the Metal1 of two half joins, so
    # a tap keeps its ratio where the joins are not small beside the bodies.
    def end_metal(body, side, outward):
        y0 = -HEAD if side == "bottom" else l + HEAD - pad
        pin = snap(body * pitch - GAP / 2) if outward < 0 else snap(body * pitch + w + GAP / 2)
        x0, x1 = (pin - pad / 2, body * pitch + w - HEAD_INSET) if outward < 0 else \
            (body * pitch + HEAD_INSET, pin + pad / 2)
        rect(cell, rules.METAL1, x0, y0, x1, y0 + pad)
        return (snap(pin - pad / 2), snap(y0), snap(pin + pad / 2), snap(y0 + pad))

    nodes = [end_metal(0, "bottom", -1)]
    for node in range(1, bodies):
        nodes.append(head_metal(node - 1, node, "top" if node % 2 else "bottom"))
    nodes.append(end_metal(bodies - 1, "bottom" if bodies % 2 == 0 else "top", +1))

    # subcircuit, one rppd per body from the bottom up
    names = {0: "bottom", bodies: "top"}
    names.update({node: tap for tap, node in tap_at.items()})
    net = [names.get(node, internal_net(node)) for node in range(bodies + 1)]
    ports_line = " ".join(["top"] + list(taps) + ["bottom", "b"])
    lines = [f".subckt {name} {ports_line}"]
    lines += [f"XR{index + 1} {net[index + 1]} {net[index]} b rppd w={format_um(w)} l={format_um(l)}"
              for index in range(bodies)]
    lines.append(f".ends {name}")

    ports = [Port(net[node], rules.METAL1, nodes[node]) for node in sorted(names)]
    (x0, y0), (x1, y1) = cell.bounding_box()
    geometry = {"nodes": nodes, "tap_nodes": tap_at, "pitch": pitch, "bbox": (x0, y0, x1, y1),
                "body_resistance": body_resistance(w, l), "resistance": bodies * body_resistance(w, l)}
    return Primitive(cell, ports, "\n".join(lines) + "\n", geometry)
