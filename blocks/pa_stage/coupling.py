"""Coupling between the nets of the power cells, from a capacitance-only extraction.

The cells are extracted by `signoff extract` from a configuration written into build/coupling, which
takes the power cells of signoff/pa_stage.toml with parasitics = "c", so that each net is one node and
every capacitor of the netlist joins two whole nets.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import gdstk

from blocks.pa_stage import power_cells

try:
    import tomllib
except ModuleNotFoundError:
    import tomli as tomllib

ROOT = Path(__file__).resolve().parents[2]
CONFIGURATION = ROOT / "signoff" / "pa_stage.toml"
CELLS = ["pa_cell_400", "pa_cell_300", "pa_cell_175"]
PAIRS = [("MID", "OUT"), ("MID", "VSS"), ("IN", "OUT")]

# The middle strap lies between the LV gates and the HV drain lines and shields them from each other,
# so Magic may extract no capacitor from IN to OUT. That pair alone may be absent, and it is then
# printed as none.
MAY_BE_ABSENT = [("IN", "OUT")]
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpn]?)(?:F)?$")


class CouplingError(Exception):
    pass


def capacitance(text):
    """A capacitor value in farads, as Magic writes it or with a SPICE scale of f, p or n."""
    found = VALUE.match(text)
    if not found:
        raise CouplingError(f"'{text}' is not a capacitance")
    value = float(found.group(1)) * SCALE[found.group(2)]
    if not value >= 0:
        raise CouplingError(f"'{text}' is a negative capacitance")
    return value


def couplings(netlist, cell):
    """The ports of one subcircuit, and the capacitance between each pair of its nets in farads, keyed
    by the sorted pair."""
    lines = netlist.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell])
    except StopIteration:
        raise CouplingError(f"the netlist holds no subcircuit {cell}") from None
    ports = lines[start].split()[2:]
    pairs = {}
    for number, line in enumerate(lines[start + 1:], start=start + 2):
        fields = line.split()
        if fields[:1] == [".ends"]:
            return ports, pairs
        if not fields or not fields[0][0] in "Cc":
            continue
        if len(fields) != 4:
            raise CouplingError(f"line {number} is a capacitor of {len(fields)} fields, not 4: {line.strip()}")
        if fields[1] == fields[2]:
            raise CouplingError(f"line {number} joins {fields[1]} to itself")
        key = tuple(sorted(fields[1:3]))
        try:
            pairs[key] = pairs.get(key, 0.0) + capacitance(fields[3])
        except CouplingError as error:
            raise CouplingError(f"line {number}: {error}") from None
    raise CouplingError(f"the subcircuit {cell} has no .ends")


def wanted(ports, pairs, cell):
    """The capacitance of each pair of PAIRS, or None for an absent pair that MAY_BE_ABSENT names."""
    values = {}
    for pair in PAIRS:
        missing = [net for net in pair if net not in ports]
        if missing:
            raise CouplingError(f"{cell} has no port {', '.join(missing)}")
        key = tuple(sorted(pair))
        if key not in pairs and pair not in MAY_BE_ABSENT:
            raise CouplingError(f"{cell} has no capacitance from {pair[0]} to {pair[1]}")
        values[pair] = pairs.get(key)
    return values


def shown(value):
    return "none" if value is None else f"{value * 1e12:.3f} pF"


def capacitance_configuration(folder, layout=None):
    """The power cells of the stage's configuration, extracted as capacitance only, from their layouts
    or from layout, a path with {cell} in it."""
    with open(CONFIGURATION, "rb") as stream:
        stage = tomllib.load(stream)
    library = stage["library"]
    entries = {entry["name"]: entry for entry in stage.get("cell", [])}
    missing = [cell for cell in CELLS if cell not in entries]
    if missing:
        raise CouplingError(f"{CONFIGURATION.name} lists no cell {', '.join(missing)}")
    text = ['kind = "analog"', 'kit = "ihp-sg13g2"', 'name = "pa_cells_c"', "", "[library]",
            f'layout = "{layout or library["layout"]}"', f'schematic = "{library["schematic"]}"', 'parasitics = "c"']
    for cell in CELLS:
        text += ["", "[[cell]]", f'name = "{cell}"', f'ports = "{entries[cell]["ports"]}"']
    path = folder / "pa_cells_c.toml"
    path.write_text("\n".join(text) + "\n")
    return path


def extract(folder, layout=None, cells=CELLS):
    """The netlist of each of cells from a capacitance-only extraction into folder."""
    paths = {cell: folder / "extracted" / f"{cell}.spice" for cell in cells}
    folder.mkdir(parents=True, exist_ok=True)
    for path in paths.values():
        path.unlink(missing_ok=True)
    configuration = capacitance_configuration(folder, layout)
    result = subprocess.run(["signoff", "extract", str(configuration), *cells, "--to", str(folder / "extracted")],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise CouplingError(f"signoff extract failed:\n{result.stdout}{result.stderr}")
    netlists = {}
    for cell, path in paths.items():
        if not path.is_file():
            raise CouplingError(f"signoff extract wrote no {path}")
        netlists[cell] = path.read_text()
    return netlists


# Drawings of the HV array compared in the design notes, as hv_lines of the power cell, with the
# HV array at the LV array's pitch or at its own
VARIANTS = [
    ("one width", {}, True),
    ("2 steps", {"taper": 2}, True),
    ("4 steps", {"taper": 4}, True),
    ("Metal1 0.21 um, one width", {"metal1_width": 0.21}, True),
    ("Metal1 0.21 um, 2 steps", {"taper": 2, "metal1_width": 0.21}, True),
    ("Metal1 0.21 um, 4 steps", {"taper": 4, "metal1_width": 0.21}, True),
    ("Metal1 0.21 um, 8 steps", {"taper": 8, "metal1_width": 0.21}, True),
    ("Metal1 0.21 um, 4 steps, own pitch", {"taper": 4, "metal1_width": 0.21}, False),
    ("Metal1 0.21 um, 4 steps, pitch 1.3 um", {"taper": 4, "metal1_width": 0.21, "pitch": 1.3}, True),
    ("Metal1 0.21 um, 4 steps, pitch 1.4 um", {"taper": 4, "metal1_width": 0.21, "pitch": 1.4}, True),
]


def drawn_couplings(folder, hv_lines, match_pitch=True, cells=CELLS):
    """Each of cells drawn at s = 1 and k = 2.5 with hv_lines into folder and extracted there, and the
    couplings of each."""
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    drawn = {}
    for cell in cells:
        drawn[cell] = power_cells.build(cell, 1.0, 2.5, hv_lines, match_pitch)
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(drawn[cell].cell)
        library.write_gds(folder / "gds" / f"{cell}.gds")
    netlists = extract(folder, str(folder / "gds" / "{cell}.gds"), cells)
    return drawn, {cell: wanted(*couplings(netlists[cell], cell), cell) for cell in cells}


def compare(folder):
    """MID to OUT, area and the cuts of an HV line of pa_cell_400 in each drawing of VARIANTS."""
    print("| HV lines | HV pitch | MID to OUT | MID to VSS | Area | Contacts, Via1 and Via2 of a line | Middle strap |")
    print("|---|---|---|---|---|---|---|")
    for index, (title, hv_lines, match_pitch) in enumerate(VARIANTS):
        drawn, values = drawn_couplings(folder / f"variant_{index}", hv_lines, match_pitch, ["pa_cell_400"])
        geometry, values = drawn["pa_cell_400"].geometry, values["pa_cell_400"]
        cuts = geometry["hv"]["line_cuts"]
        print(f"| {title} | {geometry['hv']['pitch']:.2f} um | {shown(values[('MID', 'OUT')])} | "
              f"{shown(values[('MID', 'VSS')])} | {geometry['area_um2']:.1f} um2 | "
              f"{cuts['contact']}, {cuts['Via1']} and {cuts['Via2']} | {geometry['strap_heights']['middle']:.2f} um |")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "coupling")
    parser.add_argument("--variants", action="store_true", help="compare the drawings of the HV array in pa_cell_400")
    arguments = parser.parse_args()
    try:
        if arguments.variants:
            compare(arguments.out.resolve() / "variants")
            return
        netlists = extract(arguments.out.resolve())
        table = {cell: wanted(*couplings(netlists[cell], cell), cell) for cell in CELLS}
    except CouplingError as error:
        sys.exit(f"coupling: {error}")
    print("| Cell | " + " | ".join(f"{a} to {b}" for a, b in PAIRS) + " |")
    print("|---|" + "---|" * len(PAIRS))
    for cell, values in table.items():
        print(f"| {cell} | " + " | ".join(shown(values[pair]) for pair in PAIRS) + " |")


if __name__ == "__main__":
    main()
