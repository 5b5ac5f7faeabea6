"""Draws each size of the primitive sweep with its generated schematic.

Every entry of the sizes file is an NMOS array of one kit device alone in a ring, with pins D G S B,
a cascode pair drawn by the power cell code, with pins IN MID CG OUT VSS, a cap_cmim bank with pins
TOP BOTTOM, or an rppd divider in a ring with pins TOP, its taps, BOTTOM and B. All cells are built
in memory first, and nothing is written when any entry is refused.
"""

import argparse
import pathlib
import re
import sys

import gdstk

from duiprimkit import rules
from duiprimkit.guard_ring import ringed
from duiprimkit.nmos_array import nmos_array
from duiprimkit.passive_cell import bank_cell, divider_cell
from duiprimkit.power_cell import power_cell
from duiprimkit.primitive import Port, Primitive, format_um
from duiprimkit.shapes import centre, label
from duiprimkit.tables import check_keys, number, read_tables, repeated

SCRIPT = "blocks/primitives/sizes.py"
PAIR = "cascode_pair"
BANK = "cmim_bank"
DIVIDER = "rppd_divider"
KINDS = list(rules.DEVICES) + [PAIR]
KNOWN_KINDS = KINDS + [BANK, DIVIDER]
PORTS = {"array": "D G S B", "pair": "IN MID CG OUT VSS"}
ARRAY_KEYS = ("name", "kind", "w", "l", "ng", "current_ma")
PAIR_KEYS = ("name", "kind", "lv", "hv", "current_ma")
LINE_KEYS = ("taper", "metal1_width", "pitch")
OPTIONAL_KEYS = {"array": ("lines",), "pair": ("hv_lines", "match_pitch")}
BANK_KEYS = ("name", "kind", "w", "l", "columns", "rows")
DIVIDER_KEYS = ("name", "kind", "w", "l", "bodies", "taps")
SIZE_KEYS = ("w", "l", "ng")
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")


class Refused(ValueError):
    pass


def ports_of(kind, taps=None):
    if kind == BANK:
        return "TOP BOTTOM"
    if kind == DIVIDER:
        return " ".join(["TOP"] + [tap.upper() for tap in taps or {}] + ["BOTTOM", "B"])
    return PORTS["pair"] if kind == PAIR else PORTS["array"]


def _number(entry, where, key, whole=False):
    return number(entry, where, key, Refused, whole)


def _keys(entry, where, keys):
    check_keys(entry, where, keys, Refused)


def optional(entry, kind):
    return tuple(key for key in OPTIONAL_KEYS[kind] if key in entry)


def check_lines(entry, name, key):
    """The line options of nmos_array that an entry gives, as a table of some of LINE_KEYS."""
    lines = entry.get(key, {})
    if not isinstance(lines, dict):
        raise Refused(f"{name}: {key} must be a table of some of {', '.join(LINE_KEYS)}")
    unknown = [option for option in lines if option not in LINE_KEYS]
    if unknown:
        raise Refused(f"{name} {key}: unknown key {', '.join(unknown)}")
    return {option: _number(lines, f"{name} {key}", option, whole=option == "taper") for option in lines}


def check_entry(entry, index):
    """The entry with its keys and types checked. The ranges of the sizes are left to the library."""
    if not isinstance(entry, dict):
        raise Refused(f"entry {index}: not a table")
    name = entry.get("name")
    if not isinstance(name, str) or not NAME.match(name):
        raise Refused(f"entry {index}: name must be letters, digits and underscores starting with a letter, "
                      f"not {name!r}")
    kind = entry.get("kind")
    if kind not in KNOWN_KINDS:
        raise Refused(f"{name}: unknown kind {kind!r}; known: {', '.join(KNOWN_KINDS)}")
    if kind == PAIR:
        _keys(entry, name, PAIR_KEYS + optional(entry, "pair"))
        match_pitch = entry.get("match_pitch", False)
        if not isinstance(match_pitch, bool):
            raise Refused(f"{name}: match_pitch must be true or false, not {match_pitch!r}")
        sizes = {}
        for device in ("lv", "hv"):
            if not isinstance(entry[device], dict):
                raise Refused(f"{name}: {device} must be a table of {', '.join(SIZE_KEYS)}")
            _keys(entry[device], f"{name} {device}", SIZE_KEYS)
            sizes[device] = tuple(_number(entry[device], f"{name} {device}", key, whole=key == "ng")
                                  for key in SIZE_KEYS)
        return {"name": name, "kind": kind, **sizes, "current_ma": _number(entry, name, "current_ma"),
                "hv_lines": check_lines(entry, name, "hv_lines"), "match_pitch": match_pitch}
    if kind == BANK:
        _keys(entry, name, BANK_KEYS)
        return {"name": name, "kind": kind,
                **{key: _number(entry, name, key, whole=key in ("columns", "rows")) for key in BANK_KEYS[2:]}}
    if kind == DIVIDER:
        _keys(entry, name, DIVIDER_KEYS)
        taps = entry["taps"]
        if not isinstance(taps, dict):
            raise Refused(f"{name}: taps must be a table of tap names and ratios")
        checked = {key: _number(entry, name, key, whole=key == "bodies") for key in DIVIDER_KEYS[2:5]}
        return {"name": name, "kind": kind, **checked,
                "taps": {tap: _number(taps, f"{name} taps", tap) for tap in taps}}
    _keys(entry, name, ARRAY_KEYS + optional(entry, "array"))
    checked = {key: _number(entry, name, key, whole=key == "ng") for key in ARRAY_KEYS[2:]}
    return {"name": name, "kind": kind, **checked, "lines": check_lines(entry, name, "lines")}


def load(path):
    """The checked entries of a sizes file."""
    entries = read_tables(path, "cell", Refused)
    checked = [check_entry(entry, index) for index, entry in enumerate(entries, 1)]
    twice = repeated([entry["name"] for entry in checked])
    if twice:
        raise Refused(f"{path}: cell name given twice: {', '.join(twice)}")
    return checked


def array_cell(name, device, w, l, ng, current_ma, lines=None):
    """An NMOS array alone in a guard ring whose Metal1 is the bulk."""
    array = nmos_array(device, w, l, ng, current_ma=current_ma, name=f"{name}_array", **(lines or {}))
    cell, ring, left_side = ringed(name, array)

    # pins, the gate on its bar and the bulk on the ring's left side
    gate_bar = max(array.port("g"), key=lambda port: port.box[3] - port.box[1])
    pins = {"D": array.port("d")[0], "G": gate_bar, "S": array.port("s")[0], "B": left_side}
    ports = []
    for pin, port in pins.items():
        label(cell, port.layer, pin, *centre(port.box))
        ports.append(Port(pin, port.layer, port.box))

    (x0, y0), (x1, y1) = cell.bounding_box()
    geometry = {"array": array.geometry, "ring": ring.geometry["outer"], "bbox": (x0, y0, x1, y1),
                "area_um2": (x1 - x0) * (y1 - y0)}
    return Primitive(cell, ports, array.subcircuit, geometry)


def schematic(name, subcircuit):
    """The primitive's device lines under the cell's name, its ports in capitals."""
    header, *body, _ = subcircuit.strip().splitlines()
    ports = header.split()[2:]
    nets = {port: port.upper() for port in ports}
    lines = [f"* Generated by {SCRIPT} from the sizes of {name}",
             f".subckt {name} {' '.join(nets[port] for port in ports)}"]
    for line in body:
        words = line.split()
        lines.append(" ".join(words[:1] + [nets.get(word, word) for word in words[1:]]))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def describe(entry):
    """The entry's sizes on one line."""
    def array_text(device, w, l, ng):
        return f"{device} w={format_um(w)} l={format_um(l)} ng={ng}"

    if entry["kind"] == BANK:
        return f"{entry['columns']} x {entry['rows']} cap_cmim w={format_um(entry['w'])} l={format_um(entry['l'])}"
    if entry["kind"] == DIVIDER:
        taps = ", ".join(f"{tap} at {ratio:g}" for tap, ratio in entry["taps"].items())
        return (f"{entry['bodies']} rppd w={format_um(entry['w'])} l={format_um(entry['l'])}"
                + (f", taps {taps}" if taps else ""))

    def lines_text(lines, match_pitch=False):
        words = [f"{option} {value:g}" for option, value in lines.items()]
        return "".join(f", {word}" for word in words + (["pitch of the LV array"] if match_pitch else []))

    if entry["kind"] == PAIR:
        text = f"{array_text('sg13_lv_nmos', *entry['lv'])} under {array_text('sg13_hv_nmos', *entry['hv'])}"
        options = lines_text(entry.get("hv_lines", {}), entry.get("match_pitch", False))
    else:
        text = array_text(entry["kind"], entry["w"], entry["l"], entry["ng"])
        options = lines_text(entry.get("lines", {}))
    return f"{text}, {entry['current_ma']:g} mA{options}"


def build(entry):
    """The cell of one checked entry, with its schematic as the subcircuit."""
    name = entry["name"]
    try:
        if entry["kind"] == BANK:
            cell = bank_cell(name, entry["w"], entry["l"], entry["columns"], entry["rows"])
        elif entry["kind"] == DIVIDER:
            cell = divider_cell(name, entry["w"], entry["l"], entry["bodies"], entry["taps"])
        elif entry["kind"] == PAIR:
            cell = power_cell(name, entry["lv"], entry["hv"], entry["current_ma"], hv_lines=entry.get("hv_lines"),
                              match_pitch=entry.get("match_pitch", False))
        else:
            cell = array_cell(name, entry["kind"], entry["w"], entry["l"], entry["ng"], entry["current_ma"],
                              entry.get("lines"))
    except ValueError as error:
        raise Refused(f"{name}: {error}") from None
    cell.subcircuit = schematic(name, cell.subcircuit)
    return cell


def write(cells, out):
    gds_folder = pathlib.Path(out) / "gds"
    spice_folder = pathlib.Path(out) / "spice"
    gds_folder.mkdir(parents=True, exist_ok=True)
    spice_folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(cell.cell)
        library.write_gds(gds_folder / f"{cell.cell.name}.gds")
        (spice_folder / f"{cell.cell.name}.spice").write_text(cell.subcircuit)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the primitive sweep.")
    parser.add_argument("--sizes", default="tests/cases/primitive_sizes.toml")
    parser.add_argument("--out", default="build/primitives")
    parser.add_argument("--names", metavar="KIND", help="print the names of the entries of one kind and stop")
    arguments = parser.parse_args(argv)

    try:
        entries = load(arguments.sizes)
    except Refused as error:
        print(f"{SCRIPT}: {error}", file=sys.stderr)
        print(f"{SCRIPT}: nothing written", file=sys.stderr)
        return 1
    if arguments.names:
        if arguments.names not in KNOWN_KINDS:
            print(f"{SCRIPT}: unknown kind {arguments.names!r}; known: {', '.join(KNOWN_KINDS)}", file=sys.stderr)
            return 1
        print("\n".join(entry["name"] for entry in entries if entry["kind"] == arguments.names))
        return 0

    # every cell in memory before any file is written
    cells, refusals = [], []
    for entry in entries:
        try:
            cells.append(build(entry))
        except Refused as error:
            refusals.append(str(error))
    if refusals:
        for refusal in refusals:
            print(f"{SCRIPT}: refused {refusal}", file=sys.stderr)
        print(f"{SCRIPT}: nothing written, {len(refusals)} of {len(entries)} entries refused", file=sys.stderr)
        return 1

    write(cells, arguments.out)
    for entry, cell in zip(entries, cells):
        x0, y0, x1, y1 = cell.geometry["bbox"]
        print(f"{entry['name']}: {describe(entry)}, {x1 - x0:.3f} x {y1 - y0:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
