"""Current and width of the stage's RFOUT and VSS buses between the power cells and their labels.

Each cell's design current enters its bus evenly along the cell's strap and leaves the stage at the
net's label, where the benches' output and ground nodes stand. A cut across the bus at x thus carries
the design current of the strap lengths that lie beyond x on the side away from the label, and at the
label itself the greater of its two sides. The buses are TopMetal1 and TopMetal2, and a cut holds the
sum of both metals' ratings over their widths on it, with the derating for 125 C.
"""

import klayout.db as db

from blocks.pa_stage import power_cells
from duiprimkit import rules

METALS = (rules.TOPMETAL1, rules.TOPVIA2, rules.TOPMETAL2)

# Cuts lie this far apart along a bus, finer than any piece of it
STEP = 0.05


class BusError(Exception):
    pass


def cell_currents(names=tuple(power_cells.RATIO)):
    """Design current of each power cell in mA, the design density over its LV width."""
    return {name: power_cells.CURRENT_DENSITY_MA_PER_UM * power_cells.cell_sizes(name, 1.0, 2.5)[0][0]
            for name in names}


def cut_current(x, spans, currents, label_x):
    """Current in mA across a cut at x, from cells whose straps span spans[name] = (x0, x1)."""
    def beyond(side):
        total = 0.0
        for name, (x0, x1) in spans.items():
            if x1 <= x0:
                raise BusError(f"cell {name} has an empty strap from {x0} to {x1} um")
            part = (min(x, x1) - min(x, x0)) if side < 0 else (max(x, x1) - max(x, x0))
            total += currents[name] * part / (x1 - x0)
        return total

    if x < label_x:
        return beyond(-1)
    if x > label_x:
        return beyond(+1)
    return max(beyond(-1), beyond(+1))


def capacity_ma(topmetal1, topmetal2):
    """Average current that TopMetal1 and TopMetal2 of these widths in um carry together at 125 C."""
    if topmetal1 < 0 or topmetal2 < 0:
        raise BusError(f"negative width, {topmetal1} um of TopMetal1 and {topmetal2} um of TopMetal2")
    return rules.DERATE_125C * (rules.JMAXTM1 * topmetal1 + rules.JMAXTM2 * topmetal2)


def topmetal2_needed(current, topmetal1):
    """Least TopMetal2 width in um beside topmetal1 um of TopMetal1 for current mA at 125 C."""
    return max(0.0, (current / rules.DERATE_125C - rules.JMAXTM1 * topmetal1) / rules.JMAXTM2)


def cuts(x0, x1, label_x):
    """Positions of the cuts from x0 to x1, both ends and the label included."""
    count = int((x1 - x0) / STEP)
    positions = {round(x0 + STEP * index, 6) for index in range(count + 1)} | {x1}
    if x0 <= label_x <= x1:
        positions.add(label_x)
    return sorted(positions)


def net_metals(layout, cell, net):
    """TopMetal1 and TopMetal2 regions of the net joined to the net's label, and the label's x in um.

    The label must lie on TopMetal1 or TopMetal2 metal, and the last such label found is the one used.
    """
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = [extractor.make_layer(layout.layer(*layer), f"{layer[0]}_{layer[1]}") for layer in METALS]
    extractor.connect(layers[0], layers[1])
    extractor.connect(layers[1], layers[2])
    for layer in layers:
        extractor.connect(layer)
    extractor.extract_netlist()

    found = None
    for index, metal in ((0, rules.TOPMETAL1), (2, rules.TOPMETAL2)):
        for text in db.Texts(cell.begin_shapes_rec(layout.layer(*rules.TEXT_OF[metal]))).each():
            if text.string == net:
                probed = extractor.probe_net(layers[index], text.position())
                if probed is not None:
                    found = probed, text.position().x * layout.dbu
    if found is None:
        raise BusError(f"no {net} label on TopMetal1 or TopMetal2 metal in cell {cell.name}")
    metals = {metal: extractor.shapes_of_net(found[0], layers[index], True)
              for index, metal in ((0, rules.TOPMETAL1), (2, rules.TOPMETAL2))}
    return metals, found[1]


def width_on_cut(region, x, band, dbu):
    """Length in um of the region along the vertical cut at x within band = (y0, y1)."""
    line = db.Region(db.Box(round(x / dbu), round(band[0] / dbu), round(x / dbu) + 1, round(band[1] / dbu)))
    return sum(polygon.bbox().height() for polygon in (region & line).merged().each()) * dbu


def bus_cuts(layout, cell, net, spans, currents, band):
    """Every cut of the net's bus over the cells' straps, as (x, current, TopMetal1, TopMetal2, capacity)."""
    metals, label = net_metals(layout, cell, net)
    x0 = min(span[0] for span in spans.values())
    x1 = max(span[1] for span in spans.values())
    rows = []
    for x in cuts(x0, x1, label):
        topmetal1 = width_on_cut(metals[rules.TOPMETAL1], x, band, layout.dbu)
        topmetal2 = width_on_cut(metals[rules.TOPMETAL2], x, band, layout.dbu)
        rows.append((x, cut_current(x, spans, currents, label), topmetal1, topmetal2, capacity_ma(topmetal1, topmetal2)))
    return rows


def overloaded(rows):
    return [row for row in rows if row[1] > row[4] + 1e-9]
