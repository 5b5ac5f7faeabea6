"""Multi-finger sg13_lv_nmos and sg13_hv_nmos arrays with gate, source and drain straps.

The fingers are vertical and share diffusion. Every source and drain line carries Metal1 over its
contacts and Metal2 to Metal5 over stacked Via1 to Via4, and the lines end in a source strap below
and a drain strap above, each of Metal2 to Metal5. A MOS capacitor may stop its lines and straps at a
lower metal. Poly gate straps run at both ends of the fingers
and are joined by a Metal1 bar on the left. Line widths, strap heights and via counts follow from
the array's average drain current. A line may narrow in steps away from its strap, where it carries
less, which leaves more space to the neighbouring lines of the other terminal.
"""

import math

import gdstk

from . import rules
from .primitive import Port, Primitive, format_um
from .shapes import rect, snap, square_array, square_columns, square_row

STRAP_MIN = 1.0         # least strap height, our choice
GATE_BAR = 0.36         # Metal1 bar joining the gate straps
LINE_WMAX = 2.0         # widest finger line we draw before asking for more fingers
LINE_WMIN = 0.21        # least finger line, which holds one Via1 in Metal1 (V1.a and V1.c)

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


def worst_shares(layers, widths=None):
    """Greatest share of a current that each of parallel lines takes.

    Each layer is taken at its least sheet resistance and the others at their greatest. widths gives
    each layer's width, and without it the lines are of one width.
    """
    widths = widths or dict.fromkeys(layers, 1.0)
    shares = {}
    for layer in layers:
        own = widths[layer] / rules.SHEET_RESISTANCE[layer][0]
        others = sum(widths[other] / rules.SHEET_RESISTANCE[other][1] for other in layers if other != layer)
        shares[layer] = own / (own + others)
    return shares


def metal1_share(metal1_width, width):
    """Share of a line's current in Metal1 at the middle of each layer's sheet resistance."""
    conductance = {layer: (metal1_width if layer == rules.METAL1 else width) / (sum(rules.SHEET_RESISTANCE[layer]) / 2)
                   for layer in LINE_SECTIONS[0]}
    return conductance[rules.METAL1] / sum(conductance.values())


def finger_line_capacity_ma(width, metal1_width=None, gap=True):
    """Current that a finger line carries at 125 C, in its weakest layer and section.

    width is that of Metal2 to Metal5, and Metal1 is as wide unless metal1_width is given. Without gap
    the section between the finger and the strap, where Metal2 to Metal5 carry the line alone, is left out.
    """
    widths = dict.fromkeys(LINE_SECTIONS[0], width)
    if metal1_width is not None:
        widths[rules.METAL1] = metal1_width
    sections = LINE_SECTIONS if gap else LINE_SECTIONS[:1]
    return min(rules.line_capacity_ma(layer, widths[layer]) / share
               for section in sections for layer, share in worst_shares(section, widths).items())


def finger_line_width(line_current_ma, metal1_width=None, gap=True):
    """Least width of a finger line that carries line_current_ma at 125 C."""
    width = LINE_WMIN
    while width <= LINE_WMAX + 1e-9:
        if finger_line_capacity_ma(width, metal1_width, gap) >= line_current_ma - 1e-12:
            return round(width, 2)
        width += 0.01
    raise ValueError(f"a finger line would need more than {LINE_WMAX} um for {line_current_ma:.3f} mA; use more fingers")


def strap_height(lateral_current_ma, backed=False):
    """Least height of a strap of Metal2 to Metal5 that carries lateral_current_ma at 125 C.

    A strap backed by TopMetal1 over its whole length shares the current with it, and is at least as
    tall as TopMetal1 is wide.
    """
    per_um = len(STRAP_METALS) * rules.DERATE_125C * rules.JMAXMN
    least = STRAP_MIN
    if backed:
        per_um += rules.DERATE_125C * rules.JMAXTM1
        least = max(least, rules.TM1_A)
    return max(least, _round_up(lateral_current_ma / per_um))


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


def draw_strap(cell, box, vias=True, top_metal=rules.METAL5):
    """Metal2 to top_metal over box, with the vias between them over the whole of it; returns the cut counts."""
    metals = STRAP_METALS[:STRAP_METALS.index(top_metal) + 1]
    for layer in metals:
        rect(cell, layer, *box)
    if not vias:
        return {}
    inside = (box[0] + rules.VN_C1, box[1] + rules.VN_C1, box[2] - rules.VN_C1, box[3] - rules.VN_C1)
    return {kind: square_array(cell, layer, inside, rules.VN_A, rules.VN_B1) for kind, layer in STRAP_CUTS[:len(metals) - 1]}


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


def check_cuts(count, kind, current):
    capacity = count * rules.DERATE_125C * rules.CUT_LIMIT[kind]
    if capacity < current - 1e-9:
        raise ValueError(f"a finger line has {count} {kind} cuts for {current:.3f} mA, which carry "
                         f"{capacity:.3f} mA at 125 C; use wider or more fingers")


def check_lines(taper, metal1_width, pitch):
    if not isinstance(taper, int) or isinstance(taper, bool) or taper < 1:
        raise ValueError(f"taper must be a whole number of steps of at least 1, not {taper!r}")
    if metal1_width is not None and not (metal1_width >= LINE_WMIN - 1e-9 and rules.on_grid(metal1_width / 2)):
        raise ValueError(f"metal1_width must be at least {LINE_WMIN} um with its half on the {rules.GRID} um grid, "
                         f"not {metal1_width}")
    if pitch is not None and not (pitch > 0 and rules.on_grid(pitch)):
        raise ValueError(f"pitch must be positive and on the {rules.GRID} um grid, not {pitch}")


def line_spaces(left, right):
    """Least space of Metal1 and of Metal2 to Metal5 between lines of the given widths of each."""
    metal1 = rules.M1_E if max(left[0], right[0]) > 0.3 else rules.M1_B
    upper = rules.MN_E if max(left[1], right[1]) > 0.39 else rules.MN_B
    return metal1, upper


def runs(widths, bounds):
    """Stretches of a line over which a width does not change, as (y0, y1, width)."""
    stretches = []
    for index, width in enumerate(widths):
        if stretches and abs(stretches[-1][2] - width) < 1e-9:
            stretches[-1] = (stretches[-1][0], bounds[index + 1], width)
        else:
            stretches.append((bounds[index], bounds[index + 1], width))
    return stretches


def nmos_array(device, w, l, ng, current_ma=0.0, name=None, strap=None, strap_vias=("s", "d"), strap_current=None,
               taper=1, metal1_width=None, pitch=None, backed=(), top_metal=rules.METAL5):
    """Draw an array of total width w (um), length l and ng fingers.

    current_ma is the largest average drain current over all corners. The straps are sized for half
    of it flowing along them, so the level above must tap them at their middle, at both ends or
    along their length, and take the current from all four metals. strap_current gives another
    current along a strap as {"s": mA, "d": mA}. strap gives other heights, as one number or in the
    same form, and a height below what the strap's current needs is refused. backed names the straps,
    "s" or "d", that the level above covers with TopMetal1 and TopVia1 along their whole length.

    taper splits each line into that many steps along the finger, each as wide as the largest current
    it carries needs. metal1_width draws Metal1 of one width under every step, and pitch is the least
    finger pitch, which lets a tapered array keep the pitch of a neighbour and turn the narrowing into
    space between its lines.

    top_metal is the highest metal of the lines and straps. The current rules above count on Metal2 to
    Metal5, so an array whose lines stop lower must carry no current, as a MOS capacitor does.
    """
    finger = check_parameters(device, w, l, ng)
    if not current_ma >= 0:
        raise ValueError(f"current must not be negative, not {current_ma}")
    check_lines(taper, metal1_width, pitch)
    if top_metal not in STRAP_METALS:
        raise ValueError(f"top_metal must be one of Metal2 to Metal5, not {top_metal}")
    if top_metal != rules.METAL5 and (current_ma or strap_current or backed):
        raise ValueError("an array whose lines stop below Metal5 carries no current")
    strap_metals = STRAP_METALS[:STRAP_METALS.index(top_metal) + 1]
    line_cuts = LINE_CUTS[:len(strap_metals)]
    name = name or f"{device}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
    cell = gdstk.Cell(name)

    # Metal1 line ends; a line is lengthened past a short finger so that one Via1 fits and the line
    # keeps the least Metal1 area
    finger_current = current_ma / ng
    line_current = 2 * finger_current
    line_width = finger_line_width(line_current, metal1_width)
    if metal1_width:
        least_metal1 = metal1_width
    else:
        least_metal1 = LINE_WMIN if taper > 1 else line_width
    line_y0 = min(rules.CNT_C - rules.M1_C1, finger / 2 - rules.V1_A / 2 - rules.V1_C1,
                  (finger - rules.M1_D / least_metal1) / 2)
    line_y0 = math.floor(line_y0 / rules.GRID + 1e-6) * rules.GRID
    line_y1 = snap(finger - line_y0)

    # Steps of the lines. A source line carries what its finger collects above a height and a drain
    # line what it collects below, so each step is sized for the current at its strap end. The step
    # at the strap end meets the gap to the strap and is as wide as the whole line.
    bounds = [snap(line_y0 + (line_y1 - line_y0) * step / taper) for step in range(taper + 1)]

    def current_at(terminal, height):
        collected = (finger - height if terminal == "s" else height) / finger
        return line_current * min(1.0, max(0.0, collected))

    widths = {}
    for terminal in ("s", "d"):
        strap_end = 0 if terminal == "s" else taper - 1
        strap_side = [bounds[step] if terminal == "s" else bounds[step + 1] for step in range(taper)]
        widths[terminal] = [line_width if step == strap_end
                            else finger_line_width(current_at(terminal, strap_side[step]), metal1_width, gap=False)
                            for step in range(taper)]
    metal1_widths = {terminal: [metal1_width or width for width in widths[terminal]] for terminal in widths}

    # Finger pitch from the widest pair of neighbouring steps, or the caller's. Where the steps change,
    # the corner of one line's step below faces that of its neighbour's step above, so those pairs
    # count as well.
    inner = 2 * rules.CNT_F + rules.CNT_A
    pairs = [(step, step) for step in range(taper)]
    pairs += [pair for step in range(taper - 1) for pair in ((step, step + 1), (step + 1, step))]
    for source_step, drain_step in pairs:
        pair = [(metal1_widths["s"][source_step], widths["s"][source_step]),
                (metal1_widths["d"][drain_step], widths["d"][drain_step])]
        metal1_space, upper_space = line_spaces(*pair)
        inner = max(inner, (pair[0][0] + pair[1][0]) / 2 + metal1_space - l,
                    (pair[0][1] + pair[1][1]) / 2 + upper_space - l)
    inner = _round_up(inner)
    if pitch is not None:
        inner = max(inner, snap(pitch - l))
    outer = _round_up(max(rules.CNT_C + rules.CNT_A + rules.CNT_F, inner / 2 + rules.CNT_A / 2 + rules.CNT_C), rules.GRID)
    pitch = l + inner
    activ_x1 = snap(2 * outer + ng * l + (ng - 1) * inner)
    gates = [snap(outer + i * pitch) for i in range(ng)]
    centres = [snap(gates[0] - inner / 2)]
    centres += [snap(gates[i] + l + inner / 2) for i in range(ng)]

    # Activ and thick oxide
    rect(cell, rules.ACTIV, 0, 0, activ_x1, finger)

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
        needed = strap_height(along[terminal], terminal in backed)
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
        cuts = draw_strap(cell, box, vias=terminal in strap_vias, top_metal=top_metal)
        if cuts:
            strap_cuts[terminal] = cuts

    # Loads and places of the cuts of a line
    def load(terminal, stretch, shifting):
        """Current that the cuts of one stretch pass: what the finger feeds in along it, and where the
        upper metals step with Metal1 kept, the current that moves between Metal1 and them."""
        y0 = 0.0 if stretch[0] == bounds[0] else max(stretch[0], 0.0)
        y1 = finger if stretch[1] == bounds[-1] else min(stretch[1], finger)
        total = line_current * max(0.0, y1 - y0) / finger
        if shifting:
            for height in stretch[:2]:
                if height in bounds[1:-1]:
                    step = bounds.index(height)
                    total += current_at(terminal, height) * abs(
                        metal1_share(metal1_widths[terminal][step - 1], widths[terminal][step - 1])
                        - metal1_share(metal1_widths[terminal][step], widths[terminal][step]))
        return total

    def inside(stretch, endcap, space):
        """Where the cuts of a stretch may lie: an endcap from the line's ends, and half a cut space
        from a step, so that they keep their space to the cuts of the next stretch."""
        y0 = stretch[0] + (endcap if stretch[0] == bounds[0] else max(endcap, space / 2))
        y1 = stretch[1] - (endcap if stretch[1] == bounds[-1] else max(endcap, space / 2))
        return y0, y1

    # contacts, Metal1 and the stacked vias and metals of every line
    lines = []
    for index, x in enumerate(centres):
        terminal = "s" if index % 2 == 0 else "d"
        upper, lower = widths[terminal], metal1_widths[terminal]
        low = rules.CNT_C if index == 0 else gates[index - 1] + l + rules.CNT_F
        high = activ_x1 - rules.CNT_C if index == ng else gates[index] - rules.CNT_F
        counts = dict.fromkeys(["contact"] + [kind for kind, _ in line_cuts], 0)
        for stretch in runs(lower, bounds):
            half = stretch[2] / 2
            y0, y1 = inside(stretch, rules.M1_C1, rules.CNT_B)
            count = square_columns(cell, rules.CONT, max(low, x - half), min(high, x + half),
                                   max(rules.CNT_C, y0), min(finger - rules.CNT_C, y1),
                                   rules.CNT_A, rules.CNT_B, CONTACT_COLUMNS)
            check_cuts(count, "contact", load(terminal, stretch, False))
            counts["contact"] += count
        for kind, layer in line_cuts:
            size, space, side, endcap = (rules.V1_A, rules.V1_B, rules.V1_C, rules.V1_C1) if layer == rules.VIA1 \
                else (rules.VN_A, rules.VN_B, rules.VN_C, rules.VN_C1)
            enclosing = [min(both) for both in zip(lower, upper)] if layer == rules.VIA1 else upper
            for stretch in runs(enclosing, bounds):
                half = stretch[2] / 2
                count = square_columns(cell, layer, x - half + side, x + half - side,
                                       *inside(stretch, endcap, space), size, space, VIA_COLUMNS)
                check_cuts(count, kind, load(terminal, stretch, True))
                counts[kind] += count
        for step in range(taper):
            rect(cell, rules.METAL1, x - lower[step] / 2, bounds[step], x + lower[step] / 2, bounds[step + 1])
            for layer in strap_metals:
                rect(cell, layer, x - upper[step] / 2, bounds[step], x + upper[step] / 2, bounds[step + 1])
        half = line_width / 2
        if terminal == "s":
            gap_box = (x - half, source_box[3] - rules.GRID, x + half, line_y0)
        else:
            gap_box = (x - half, line_y1, x + half, drain_box[1] + rules.GRID)
        for layer in strap_metals:
            rect(cell, layer, *gap_box)
        fingers_on_line = (index > 0) + (index < ng)
        lines.append((x, terminal, fingers_on_line * finger_current))

    thick_oxide = None
    if rules.DEVICES[device]["thick"]:
        grow = max(rules.TGO_A, rules.TGO_C)
        thick_oxide = rect(cell, rules.THICKGATEOX, min(0, poly_x0) - grow, poly_y0 - grow,
                           max(activ_x1, poly_x1) + grow, poly_y1 + grow)

    subcircuit = (f".subckt {name} d g s b\n"
                  f"XM1 d g s b {device} w={format_um(w)} l={format_um(l)} ng={ng}\n"
                  f".ends {name}\n")
    ports = [Port("d", rules.METAL2, drain_box), Port("s", rules.METAL2, source_box),
             Port("g", rules.METAL1, gate_straps[0]), Port("g", rules.METAL1, gate_straps[1]),
             Port("g", rules.METAL1, bar)]
    (x0, y0), (x1, y1) = cell.bounding_box()
    geometry = {"activ": (0.0, 0.0, activ_x1, finger), "drain_strap": drain_box, "source_strap": source_box,
                "gate_bar": bar, "gate_straps": gate_straps, "poly_span": (snap(poly_y0), snap(poly_y1)),
                "thick_oxide": thick_oxide, "bbox": (x0, y0, x1, y1), "line_width": line_width, "pitch": snap(pitch),
                "step_widths": widths, "metal1_widths": metal1_widths, "step_bounds": bounds,
                "finger": finger, "finger_current_ma": finger_current, "strap_heights": heights,
                "line_cuts": counts, "strap_cuts": strap_cuts, "lines": lines}
    return Primitive(cell, ports, subcircuit, geometry)
