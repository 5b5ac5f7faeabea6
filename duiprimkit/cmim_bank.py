"""A bank of cap_cmim units sharing one Metal5 bottom plate and one TopMetal1 top plate.

The units are MIM squares or rectangles in rows and columns at the least MIM space. Each unit is
contacted by its own Vmim array, drawn as the kit's cmim PCell draws it, and the TopMetal1 plate
covers the whole array so that no TopMetal1 edge faces a MIM inside the bank. The bottom plate
runs out on both sides as a tab for the level above.
"""

import math

import gdstk

from . import rules
from .primitive import Port, Primitive, format_um
from .shapes import centred_starts, rect, snap

# The kit's cap_cmim model at cap_typ: area and perimeter capacitance (fF/um2, fF/um)
AREA_CAPACITANCE = 1.5
PERIMETER_CAPACITANCE = 0.040

# Largest unit of the kit's cmim PCell (pF)
UNIT_CMAX = 8.0

# Vmim space of the kit's cmim PCell, twice TV1.b
VMIM_SPACE = 0.84

# Bottom plate tab on each side, our choice, wide enough for a via stack from the level above
TAB = 2.0


def unit_capacitance_ff(w, l):
    """Capacitance of one unit from the kit's area and perimeter terms, at cap_typ."""
    return AREA_CAPACITANCE * w * l + PERIMETER_CAPACITANCE * 2 * (w + l)


def check_parameters(w, l, columns, rows):
    for name, count in (("columns", columns), ("rows", rows)):
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise ValueError(f"{name} must be a whole number of at least 1, not {count!r}")
    for name, value in (("w", w), ("l", l)):
        if not value >= rules.MIM_A - 1e-9:
            raise ValueError(f"unit {name} = {value} um is below {rules.MIM_A} um, the least of MIM.a and the kit's cmim")
        if not rules.on_grid(value):
            raise ValueError(f"unit {name} = {value} um is off the {rules.GRID} um grid")
    if w * l < rules.MIM_F - 1e-9:
        raise ValueError(f"unit area {w * l:.6g} um2 is below {rules.MIM_F} um2 (MIM.f)")
    if w * l > rules.MIM_G + 1e-9:
        raise ValueError(f"unit area {w * l:.6g} um2 is above {rules.MIM_G} um2 (MIM.g)")
    if unit_capacitance_ff(w, l) > UNIT_CMAX * 1000 + 1e-6:
        raise ValueError(f"unit of {unit_capacitance_ff(w, l) / 1000:.3f} pF is above the kit's cmim limit of "
                         f"{UNIT_CMAX} pF")


def cmim_bank(w, l, columns, rows, name=None):
    """Draw columns x rows units of w x l um; the subcircuit repeats one cap_cmim per unit."""
    check_parameters(w, l, columns, rows)
    name = name or f"cmim_bank_w{w:g}_l{l:g}_{columns}x{rows}".replace(".", "p")
    cell = gdstk.Cell(name)

    # units and their Vmim arrays
    units = []
    vias = 0
    for row in range(rows):
        for column in range(columns):
            x0 = snap(column * (w + rules.MIM_B))
            y0 = snap(row * (l + rules.MIM_B))
            units.append(rect(cell, rules.MIM, x0, y0, x0 + w, y0 + l))
            xs = centred_starts(x0 + rules.MIM_D, x0 + w - rules.MIM_D, rules.TV1_A, VMIM_SPACE)
            ys = centred_starts(y0 + rules.MIM_D, y0 + l - rules.MIM_D, rules.TV1_A, VMIM_SPACE)
            for x in xs:
                for y in ys:
                    rect(cell, rules.VMIM, x, y, x + rules.TV1_A, y + rules.TV1_A)
            vias += len(xs) * len(ys)
    array = (0.0, 0.0, units[-1][2], units[-1][3])

    # plates; TopMetal1 reaches TV1.d past the vias nearest the MIM edge, and at least TM1.a across
    grow = [rules.TV1_D - rules.MIM_D] * 2
    widened = False
    for axis in (0, 1):
        short = rules.TM1_A - (array[axis + 2] - array[axis] + 2 * grow[axis])
        if short > 0:
            grow[axis] += math.ceil(short / 2 / rules.GRID - 1e-6) * rules.GRID
            widened = True
    top = rect(cell, rules.TOPMETAL1, array[0] - grow[0], array[1] - grow[1], array[2] + grow[0], array[3] + grow[1])
    bottom = rect(cell, rules.METAL5, array[0] - rules.MIM_C - TAB, array[1] - rules.MIM_C,
                  array[2] + rules.MIM_C + TAB, array[3] + rules.MIM_C)
    tabs = [(bottom[0], bottom[1], bottom[0] + TAB, bottom[3]), (bottom[2] - TAB, bottom[1], bottom[2], bottom[3])]

    lines = [f".subckt {name} top bottom"]
    lines += [f"XC{index} top bottom cap_cmim w={format_um(w)} l={format_um(l)}" for index in range(1, len(units) + 1)]
    lines.append(f".ends {name}")
    ports = [Port("top", rules.TOPMETAL1, top)] + [Port("bottom", rules.METAL5, tab) for tab in tabs]
    (x0, y0), (x1, y1) = cell.bounding_box()
    geometry = {"units": units, "top_plate": top, "bottom_plate": bottom, "tabs": tabs, "vias_per_unit": vias // len(units),
                "top_plate_widened": widened, "capacitance_ff": len(units) * unit_capacitance_ff(w, l), "bbox": (x0, y0, x1, y1)}
    return Primitive(cell, ports, "\n".join(lines) + "\n", geometry)
