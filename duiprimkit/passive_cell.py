"""The passive primitives as cells with labelled pins, the rppd divider in its own guard ring."""

from .cmim_bank import cmim_bank
from .guard_ring import ringed
from .primitive import Port, Primitive
from .rppd_divider import rppd_divider
from .shapes import centre, label


def bank_cell(name, w, l, columns, rows):
    """A cap_cmim bank with pins TOP on the top plate and BOTTOM on the left tab of the bottom plate."""
    bank = cmim_bank(w, l, columns, rows, name=name)
    pins = {"TOP": bank.port("top")[0], "BOTTOM": bank.port("bottom")[0]}
    for pin, port in pins.items():
        label(bank.cell, port.layer, pin, *centre(port.box))
    x0, y0, x1, y1 = bank.geometry["bbox"]
    bank.geometry["area_um2"] = (x1 - x0) * (y1 - y0)
    bank.ports = [Port(pin, port.layer, port.box) for pin, port in pins.items()]
    return bank


def divider_cell(name, w, l, bodies, taps, bulk="B"):
    """An rppd divider with its node pins in capitals, in a p+ ring that is the bodies' substrate pin."""
    divider = rppd_divider(w, l, bodies, taps, name=f"{name}_string")
    cell, ring, left_side = ringed(name, divider)
    ports = [Port(port.name.upper(), port.layer, port.box) for port in divider.ports]
    ports.append(Port(bulk, left_side.layer, left_side.box))
    for port in ports:
        label(cell, port.layer, port.name, *centre(port.box))

    (x0, y0), (x1, y1) = cell.bounding_box()
    geometry = dict(divider.geometry, ring=ring.geometry["outer"], bbox=(x0, y0, x1, y1),
                    area_um2=(x1 - x0) * (y1 - y0))
    return Primitive(cell, ports, divider.subcircuit, geometry)
