"""The drawn stage read back by KLayout, and small bus layouts for the bus current check."""

import gdstk
import klayout.db as db

from duiprimkit import rules


def drawn_stage(stage, path):
    """The stage that stage.draw() gives, written to path and read back, as (top, layout, places)."""
    top, places = stage.draw()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(path)
    layout = db.Layout()
    layout.read(str(path))
    return top, layout, places


def bus(path, boxes, labels):
    """A top cell of boxes [(layer, (x0, y0, x1, y1))] and labels [(layer, text, x, y)], read back by KLayout."""
    cell = gdstk.Cell("top")
    for layer, (x0, y0, x1, y1) in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    for layer, text, x, y in labels:
        text_layer = rules.TEXT_OF[layer]
        cell.add(gdstk.Label(text, (x, y), layer=text_layer[0], texttype=text_layer[1]))
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(cell)
    library.write_gds(path)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell("top")


def two_cells(path, width, label_x=50.0, topmetal1=None):
    """Two cells' straps from x 0 to 40 and 60 to 100 under one TopMetal2 bus of width um, the label at label_x."""
    boxes = [(rules.TOPMETAL2, (0.0, 0.0, 100.0, width))]
    if topmetal1:
        boxes.append((rules.TOPMETAL1, (0.0, 0.0, 100.0, topmetal1)))
        boxes.append((rules.TOPVIA2, (1.0, 0.3, 1.9, 1.2)))
    return bus(path, boxes, [(rules.TOPMETAL2, "RFOUT", label_x, width / 2)])
