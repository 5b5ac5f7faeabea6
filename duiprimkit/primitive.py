"""What every primitive returns."""

from dataclasses import dataclass, field

import gdstk


@dataclass
class Port:
    name: str
    layer: tuple
    box: tuple


@dataclass
class Primitive:
    cell: gdstk.Cell
    ports: list
    subcircuit: str
    geometry: dict = field(default_factory=dict)

    def port(self, name):
        found = [port for port in self.ports if port.name == name]
        if not found:
            raise KeyError(f"{self.cell.name} has no port {name}")
        return found


def format_um(value):
    """A length in um as SPICE text, such as 6.25u."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"
