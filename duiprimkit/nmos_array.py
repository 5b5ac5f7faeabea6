"""Multi-finger sg13_lv_nmos and sg13_hv_nmos arrays with gate, source and drain straps.

The fingers are vertical and share diffusion. Every source and drain line carries Metal1 over its
contacts and Metal2 to Metal5 over stacked Via1 to Via4, and the lines end in a source strap below
and a drain strap above, each of Metal2 to Metal5. Poly gate straps run at both ends of the fingers
and are joined by a Metal1 bar on the left. Line widths, strap heights and via counts follow from
the array's average drain current.
"""

import math

import gdstk

from . import rules
from .primitive import Port, Primitive, format_um
from .shapes import rect, snap, square_array, square_columns, square_row

STRAP_MIN = 1.0         # least strap height, our choice
GATE_BAR = 0.36         # Metal1 bar joining the gate straps
LINE_WMAX = 2.0         # widest finger line we draw before asking for more fingers

# Cut columns of a finger line, as many as fit up to these counts. More would need the wider
# spacing of Cnt.b1 and V1.b1, which hold in arrays of more than 4 and 3 columns.
CONTACT_COLUMNS = 4
VIA_COLUMNS = 3


def _round_up(value, step=0.01):
    return math.ceil(value / step - 1e-6) * step


# Metals of a strap and of a finger line above Metal1, with the cut under each
STRAP_METALS = (rules.METAL2, rules.METAL3, rules.METAL4, rules.METAL5)
LINE_CUTS = (("Via1", rules.VIA1), ("Via2", rules.VIA2), ("Via3", rules.VIA3), ("Via4", rules.VIA4))
STRAP_CUTS = LINE_CUTS[1:]

# A finger line is Metal1 to Metal5 in parallel over the finger. Metal1 stops short of the strap,
# where the gate strap lies between them, so Metal2 to Metal5 alone carry the gap.
LINE_SECTIONS = ((rules.METAL1,) + STRAP_METALS, STRAP_METALS)


def worst_shares(layers):
    """Greatest share of a current that each of parallel lines of one width takes.

    Each layer is taken at its least sheet resistance and the others at their greatest.
    """
    shares = {}
    for layer in layers:
        own = 1 / rules.SHEET_RESISTANCE[layer][0]
        others = sum(1 / rules.SHEET_RESISTANCE[other][1] for other in layers if other != layer)
        shares[layer] = own / (own + others)
    return shares


def finger_line_capacity_ma(width):
    """Current that a finger line of this width carries at 125 C, in its weakest layer and section."""
    return min(rules.line_capacity_ma(layer, width) / share
               for section in LINE_SECTIONS for layer, share in worst_shares(section).items())


def finger_line_width(line_current_ma):
    """Least width of a finger line that carries line_current_ma at 125 C."""
    width = 0.21
    while width <= LINE_WMAX + 1e-9:
        if finger_line_capacity_ma(width) >= line_current_ma - 1e-12:
            return round(width, 2)
        width += 0.01
    raise ValueError(f"a finger line would need more than {LINE_WMAX} um for {line_current_ma:.3f} mA; use more fingers")


def strap_height(lateral_current_ma):
    """Least height of a strap of Metal2 to Metal5 that carries lateral_current_ma at 125 C."""
    per_um = len(STRAP_METALS) * rules.DERATE_125C * rules.JMAXMN
    return max(STRAP_MIN, _round_up(lateral_current_ma / per_um))


def lateral_current(feeds):
    """Largest current along a strap fed at points (x, current in) whose sum is zero."""
    if not feeds:
        raise ValueError("a strap needs at least one feed")
    total = 0.0
    largest = 0.0
    for x, current in sorted(feeds):
        total += current
        largest = max(largest, abs(total))
    if abs(total) > 1e-9 * max(1.0, largest):
        raise ValueError(f"the feeds of a strap must sum to zero, not {total:.6g} mA")
    return largest


def draw_strap(cell, box, vias=True):
    """Metal2 to Metal5 over box, with Via2 to Via4 over the whole of it; returns the cut counts."""
    for layer in STRAP_METALS:
        rect(cell, layer, *box)
    if not vias:
        return {}
    inside = (box[0] + rules.VN_C1, box[1] + rules.VN_C1, box[2] - rules.VN_C1, box[3] - rules.VN_C1)
    return {kind: square_array(cell, layer, inside, rules.VN_A, rules.VN_B1) for kind, layer in STRAP_CUTS}


def check_parameters(device, w, l, ng):
    if device not in rules.DEVICES:
        raise ValueError(f"unknown device kind {device!r}; known: {', '.join(rules.DEVICES)}")
    if not isinstance(ng, int) or isinstance(ng, bool) or ng < 1:
        raise ValueError(f"finger count ng must be a whole number of at least 1, not {ng!r}")
    lmin = rules.DEVICES[device]["lmin"]
    if not l >= lmin - 1e-9:
        raise ValueError(f"{device} needs l of at least {lmin} um, not {l}")
    if not rules.on_grid(l):
        raise ValueError(f"l = {l} um is off the {rules.GRID} um grid")
    finger = w / ng
    least = rules.CNT_A + 2 * rules.CNT_C
    if not finger >= least - 1e-9:
        raise ValueError(f"finger width {finger:.4f} um is below {least:.2f} um, the least that takes a contact")
    if not rules.on_grid(finger):
        raise ValueError(f"finger width w/ng = {finger:.6g} um is off the {rules.GRID} um grid")
    if finger > rules.FINGER_WMAX + 1e-9:
        raise ValueError(f"finger width {finger:.6g} um is above our bound of {rules.FINGER_WMAX} um")
    return finger


def nmos_array(device, w, l, ng, current_ma=0.0, name=None, strap=None, strap_vias=("s", "d"), strap_current=None):
    """Draw an array of total width w (um), length l and ng fingers.

    current_ma is the largest average drain current over all corners. The straps are sized for half
    of it flowing along them, so the level above must tap them at their middle, at both ends or
    along their length, and take the current from all four metals. strap_current gives another
    current along a strap as {"s": mA, "d": mA}. strap gives other heights, as one number or in the
    same form, and a height below what the strap's current needs is refused.
    """
    finger = check_parameters(device, w, l, ng)
    if not current_ma >= 0:
        raise ValueError(f"current must not be negative, not {current_ma}")
    name = name or f"{device}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
    cell = gdstk.Cell(name)

    # finger lines
    finger_current = current_ma / ng
    line_current = 2 * finger_current
    line_width = finger_line_width(line_current)
    m1_space = rules.M1_E if line_width > 0.3 else rules.M1_B
    m2_space = rules.MN_E if line_width > 0.39 else rules.MN_B
    inner = max(2 * rules.CNT_F + rules.CNT_A, line_width + max(m1_space, m2_space) - l)
    inner = _round_up(inner)
    outer = _round_up(max(rules.CNT_C + rules.CNT_A + rules.CNT_F, inner / 2 + rules.CNT_A / 2 + rules.CNT_C), rules.GRID)
    pitch = l + inner
    activ_x1 = snap(2 * outer + ng * l + (ng - 1) * inner)
    gates = [snap(outer + i * pitch) for i in range(ng)]
    centres = [snap(gates[0] - inner / 2)]
    centres += [snap(gates[i] + l + inner / 2) for i in range(ng)]

    # Activ and thick oxide
    rect(cell, rules.ACTIV, 0, 0, activ_x1, finger)

    # Metal1 line ends; a line is lengthened past a short finger so that one Via1 fits and the line
    # keeps the least Metal1 area
    line_y0 = min(rules.CNT_C - rules.M1_C1, finger / 2 - rules.V1_A / 2 - rules.V1_C1,
                  (finger - rules.M1_D / line_width) / 2)
    line_y0 = math.floor(line_y0 / rules.GRID + 1e-6) * rules.GRID
    line_y1 = snap(finger - line_y0)

    # gate straps above and below
    contact_offset = max(rules.M1_E + rules.M1_C1, rules.CNT_E + (finger - line_y1))
    top_contact = snap(line_y1 + contact_offset)
    bottom_contact = snap(line_y0 - contact_offset - rules.CNT_A)
    poly_x0 = gates[0]
    poly_x1 = gates[-1] + l
    least_strap = rules.CNT_A + 2 * rules.CNT_D
    if poly_x1 - poly_x0 < least_strap:
        middle = (poly_x0 + poly_x1) / 2
        poly_x0, poly_x1 = snap(middle - least_strap / 2), snap(middle + least_strap / 2)
    bar_x1 = snap(min(0.0, centres[0] - line_width / 2, poly_x0) - rules.M1_E)
    bar_x0 = snap(bar_x1 - GATE_BAR)
    gate_straps = []
    for contact_y in (bottom_contact, top_contact):
        rect(cell, rules.GATPOLY, poly_x0, contact_y - rules.CNT_D, poly_x1, contact_y + rules.CNT_A + rules.CNT_D)
        square_row(cell, rules.CONT, contact_y + rules.CNT_A / 2, poly_x0 + rules.CNT_D, poly_x1 - rules.CNT_D,
                   rules.CNT_A, rules.CNT_B)
        gate_straps.append(rect(cell, rules.METAL1, bar_x0, contact_y - rules.M1_C1, poly_x1,
                                contact_y + rules.CNT_A + rules.M1_C1))
    poly_y0 = bottom_contact - rules.CNT_D
    poly_y1 = top_contact + rules.CNT_A + rules.CNT_D
    for x in gates:
        rect(cell, rules.GATPOLY, x, poly_y0, x + l, poly_y1)
    bar = rect(cell, rules.METAL1, bar_x0, gate_straps[0][1], bar_x1, gate_straps[1][3])

    # source and drain straps
    along = {"s": current_ma / 2, "d": current_ma / 2}
    along.update(strap_current or {})
    heights = dict(strap) if isinstance(strap, dict) else {"s": strap, "d": strap}
    for terminal in ("s", "d"):
        needed = strap_height(along[terminal])
        if heights.get(terminal) is None:
            heights[terminal] = needed
        elif heights[terminal] < needed - 1e-9:
            raise ValueError(f"strap of {heights[terminal]} um is below the {needed} um that its "
                             f"{along[terminal]:.3f} mA needs")
    x_low = bar_x0
    x_high = max(activ_x1, centres[-1] + line_width / 2, poly_x1)
    drain_y0 = gate_straps[1][3] + rules.MN_E
    source_y1 = gate_straps[0][1] - rules.MN_E
    drain_box = (snap(x_low), snap(drain_y0), snap(x_high), snap(drain_y0 + heights["d"]))
    source_box = (snap(x_low), snap(source_y1 - heights["s"]), snap(x_high), snap(source_y1))
    strap_cuts = {}
    for terminal, box in (("d", drain_box), ("s", source_box)):
        cuts = draw_strap(cell, box, vias=terminal in strap_vias)
        if cuts:
            strap_cuts[terminal] = cuts

    # contacts, Metal1 and the stacked vias and metals of every line
    lines = []
    for index, x in enumerate(centres):
        half = line_width / 2
        low = rules.CNT_C if index == 0 else gates[index - 1] + l + rules.CNT_F
        high = activ_x1 - rules.CNT_C if index == ng else gates[index] - rules.CNT_F
        counts = {"contact": square_columns(cell, rules.CONT, max(low, x - half), min(high, x + half), rules.CNT_C,
                                            finger - rules.CNT_C, rules.CNT_A, rules.CNT_B, CONTACT_COLUMNS)}
        for kind, layer in LINE_CUTS:
            size, space, side, endcap = (rules.V1_A, rules.V1_B, rules.V1_C, rules.V1_C1) if layer == rules.VIA1 \
                else (rules.VN_A, rules.VN_B, rules.VN_C, rules.VN_C1)
            counts[kind] = square_columns(cell, layer, x - half + side, x + half - side, line_y0 + endcap,
                                          line_y1 - endcap, size, space, VIA_COLUMNS)
        for kind, count in counts.items():
            capacity = count * rules.DERATE_125C * rules.CUT_LIMIT[kind]
            if capacity < line_current - 1e-9:
                raise ValueError(f"a finger line has {count} {kind} cuts for {line_current:.3f} mA, which carry "
                                 f"{capacity:.3f} mA at 125 C; use wider or more fingers")
        rect(cell, rules.METAL1, x - half, line_y0, x + half, line_y1)
        terminal = "s" if index % 2 == 0 else "d"
        if terminal == "s":
            line_box = (x - half, source_box[3] - rules.GRID, x + half, line_y1)
        else:
            line_box = (x - half, line_y0, x + half, drain_box[1] + rules.GRID)
        for layer in STRAP_METALS:
            rect(cell, layer, *line_box)
        fingers_on_line = (index > 0) + (index < ng)
        lines.append((x, terminal, fingers_on_line * finger_current))

    if rules.DEVICES[device]["thick"]:
        grow = max(rules.TGO_A, rules.TGO_C)
        rect(cell, rules.THICKGATEOX, min(0, poly_x0) - grow, poly_y0 - grow,
             max(activ_x1, poly_x1) + grow, poly_y1 + grow)

    subcircuit = (f".subckt {name} d g s b\n"
                  f"XM1 d g s b {device} w={format_um(w)} l={format_um(l)} ng={ng}\n"
                  f".ends {name}\n")
    ports = [Port("d", rules.METAL2, drain_box), Port("s", rules.METAL2, source_box),
             Port("g", rules.METAL1, gate_straps[0]), Port("g", rules.METAL1, gate_straps[1]),
             Port("g", rules.METAL1, bar)]
    (x0, y0), (x1, y1) = cell.bounding_box()
    geometry = {"activ": (0.0, 0.0, activ_x1, finger), "drain_strap": drain_box, "source_strap": source_box,
                "gate_bar": bar, "bbox": (x0, y0, x1, y1), "line_width": line_width, "pitch": snap(pitch),
                "finger": finger, "finger_current_ma": finger_current, "strap_heights": heights,
                "line_cuts": counts, "strap_cuts": strap_cuts, "lines": lines}
    return Primitive(cell, ports, subcircuit, geometry)
