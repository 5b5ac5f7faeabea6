"""XOR of our NMOS arrays against the nmos and nmosHV PCells of the kit's SG13_dev library.

Each size of a list is drawn by nmos_array at zero current, which is its least pitch, and by the
kit's PCell, each into its own GDS file. The two files are read back and XORed layer by layer, and
the channels, Activ AND GatPoly, must agree exactly. The table of XOR areas goes into a generated
report, which --check recomputes and compares.
"""

import argparse
import importlib
import os
import pathlib
import sys
from dataclasses import dataclass, field

import gdstk
import klayout.db as db

from duiprimkit import rules
from duiprimkit.nmos_array import nmos_array
from duiprimkit.primitive import format_um
from duiprimkit.tables import check_keys, number, read_tables, repeated

SCRIPT = "duiprimkit/pcell_xor.py"
KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmosHV"}
SHORT = {"sg13_lv_nmos": "lv", "sg13_hv_nmos": "hv"}
SIZE_KEYS = ("device", "w", "l", "ng")

# Layer names of the SG13G2 layer table
LAYER_NAMES = {
    (1, 0): "Activ",
    (5, 0): "GatPoly",
    (5, 2): "GatPoly.pin",
    (6, 0): "Cont",
    (7, 0): "nSD",
    (8, 0): "Metal1",
    (8, 2): "Metal1.pin",
    (8, 25): "Metal1.text",
    (10, 0): "Metal2",
    (10, 2): "Metal2.pin",
    (10, 25): "Metal2.text",
    (14, 0): "pSD",
    (19, 0): "Via1",
    (29, 0): "Via2",
    (30, 0): "Metal3",
    (44, 0): "ThickGateOx",
    (49, 0): "Via3",
    (50, 0): "Metal4",
    (51, 0): "HeatTrans",
    (63, 0): "TEXT",
    (66, 0): "Via4",
    (67, 0): "Metal5",
}

# Why each layer differs, found by overlaying the two cells. A layer that differs and is missing
# here stops the report, so that no new difference goes unexplained.
REASONS = {
    "Metal1": "The kit's source and drain lines are 0.16 um wide and span Activ. Ours are 0.21 um wide, end "
              "0.02 um inside Activ on long fingers, and run past it on short ones to keep the least Metal1 "
              "area. Ours add the gate straps at both ends of the fingers and the bar that joins them.",
    "Metal2": "The kit draws no metal above Metal1. Each of our lines carries Metal2 to Metal5 over its finger "
              "and on to its source or drain strap, and the straps are drawn on Metal2 to Metal5.",
    "Metal3": "As Metal2.",
    "Metal4": "As Metal2.",
    "Metal5": "As Metal2.",
    "Via1": "The kit draws no via. Ours stack Via1 to Via4 along every line.",
    "Via2": "The kit draws no via. Ours stack Via2 along every line and fill the source and drain straps with it.",
    "Via3": "As Via2.",
    "Via4": "As Via2.",
    "GatPoly": "The kit's gates end 0.18 um past Activ. Ours run on to a poly gate strap at each end.",
    "Cont": "Each line takes the same number of contacts in both, but the kit spreads them along the finger "
            "and ours sit at the least space, centred. Ours add the contact rows of the gate straps.",
    "GatPoly.pin": "The kit marks its first gate as a pin. We draw no pin shapes.",
    "Metal1.pin": "The kit marks its first source line and first drain line as pins. We draw no pin shapes.",
    "HeatTrans": "The kit covers every gate with a HeatTrans marker. We do not draw this layer.",
    "ThickGateOx": "The kit encloses Activ by 0.27 um and its gates by 0.34 um. Ours encloses both by 0.34 um, "
                   "and our gates reach on to the gate straps.",
}


class XorError(RuntimeError):
    pass


def layer_name(layer):
    return LAYER_NAMES.get(layer, f"{layer[0]}/{layer[1]}")


def format_area(value):
    """An area in um2 as table text, exact to 1e-6 um2 so that no difference prints as zero."""
    if value == 0:
        return "0"
    return f"{value:.6f}".rstrip("0").rstrip(".")


# Sizes

def size_name(size):
    return f"{SHORT[size['device']]}_w{size['w']:g}_l{size['l']:g}_ng{size['ng']}".replace(".", "p")


def check_size(entry, index):
    where = f"size {index}"
    if not isinstance(entry, dict):
        raise XorError(f"{where}: not a table")
    check_keys(entry, where, SIZE_KEYS, XorError)
    if entry["device"] not in PCELLS:
        raise XorError(f"{where}: unknown device {entry['device']!r}; known: {', '.join(PCELLS)}")
    for key in ("w", "l", "ng"):
        number(entry, where, key, XorError, whole=key == "ng")
    return dict(entry)


def load_sizes(path):
    entries = read_tables(path, "size", XorError)
    sizes = [check_size(entry, index) for index, entry in enumerate(entries, 1)]
    twice = repeated([size_name(size) for size in sizes])
    if twice:
        raise XorError(f"{path}: size given twice: {', '.join(twice)}")
    return sizes


# Drawing

def kit_folder(kit=KIT):
    """The kit's KLayout folder under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise XorError(f"PDK_ROOT is not set; it must name the folder that holds the {kit} kit")
    folder = pathlib.Path(root) / kit / "libs.tech" / "klayout"
    if not folder.is_dir():
        raise XorError(f"the {kit} kit is not under PDK_ROOT: {folder} is not a folder")
    return folder


def load_kit(kit=KIT):
    """Registers the kit's SG13_dev library with the klayout module."""
    folder = kit_folder(kit)
    if LIBRARY in db.Library.library_names():
        return
    for path in (folder / "python" / "pycell4klayout-api" / "source" / "python", folder / "python"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    try:
        importlib.import_module("sg13g2_pycell_lib")
    except ImportError as error:
        raise XorError(f"cannot load the PCells of {folder}: {error}") from None
    if LIBRARY not in db.Library.library_names():
        raise XorError(f"loading the PCells of {folder} did not register the library {LIBRARY}")


def draw_ours(size, path):
    """Our array at zero current, written with gdstk."""
    array = nmos_array(size["device"], size["w"], size["l"], size["ng"], name=size_name(size))
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(array.cell)
    library.write_gds(path)


def draw_kit(size, path, kit=KIT):
    """The kit's PCell at the same size, flattened into a plain cell."""
    load_kit(kit)
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    parameters = {"w": format_um(size["w"]), "l": format_um(size["l"]), "ng": str(size["ng"])}
    pcell = layout.create_cell(PCELLS[size["device"]], LIBRARY, parameters)
    if pcell is None:
        raise XorError(f"the library {LIBRARY} has no PCell {PCELLS[size['device']]}")
    cell = layout.create_cell(size_name(size))
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    cell.flatten(True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)


# Comparison

@dataclass
class Drawing:
    path: pathlib.Path
    layout: db.Layout
    regions: dict                                 # (layer, datatype) to its polygons
    labelled: set = field(default_factory=set)    # layers that hold texts


def read(path):
    """Every layer of a GDS file's one top cell, through its hierarchy."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise XorError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise XorError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise XorError(f"{path} must hold one top cell, not {len(tops)}")
    # A region made from a shape iterator reads the layout lazily, so the drawing keeps the layout.
    drawing = Drawing(path, layout, {})
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = (info.layer, info.datatype)
        if tops[0].begin_shapes_rec(index).at_end():
            continue
        drawing.regions[layer] = db.Region(tops[0].begin_shapes_rec(index))
        shapes = tops[0].begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                drawing.labelled.add(layer)
                break
            shapes.next()
    return drawing


def scaled(drawing, dbu):
    """The drawing's regions in database units of dbu, which must divide its own."""
    ratio = drawing.layout.dbu / dbu
    if abs(ratio - round(ratio)) > 1e-6:
        raise XorError(f"the database unit of {drawing.path}, {drawing.layout.dbu} um, is not a multiple of {dbu} um")
    magnify = db.ICplxTrans(round(ratio))
    return {layer: region.transformed(magnify) for layer, region in drawing.regions.items()}


@dataclass
class Comparison:
    areas: dict            # (layer, datatype) to XOR area in um2
    channel: float         # XOR area of Activ AND GatPoly in um2
    channel_area: float    # area of our channel in um2
    labelled: dict         # file role to layers that hold texts


def compare(ours_path, kit_path):
    """XOR of two GDS files layer by layer and of their channels, overlaid at the origin."""
    ours, kit = read(ours_path), read(kit_path)
    dbu = min(ours.layout.dbu, kit.layout.dbu)
    regions = {"ours": scaled(ours, dbu), "kit": scaled(kit, dbu)}
    paths = {"ours": ours.path, "kit": kit.path}

    # Activ and GatPoly in both
    for role, layers in regions.items():
        for layer in (rules.ACTIV, rules.GATPOLY):
            if layers.get(layer, db.Region()).is_empty():
                raise XorError(f"{paths[role]} has no {layer_name(layer)} ({layer[0]}/{layer[1]}), "
                               f"which the channel needs")

    # No shift: the two cells are overlaid as drawn, so Activ must start at the origin in both.
    for role, layers in regions.items():
        corner = layers[rules.ACTIV].bbox().p1
        if corner != db.Point(0, 0):
            raise XorError(f"Activ of {paths[role]} starts at ({corner.x * dbu:g}, {corner.y * dbu:g}) um, "
                           f"not at the origin, so the cells cannot be overlaid without a shift")

    area = dbu * dbu
    union = sorted(set(regions["ours"]) | set(regions["kit"]))
    areas = {layer: (regions["ours"].get(layer, db.Region()) ^ regions["kit"].get(layer, db.Region())).area() * area
             for layer in union}
    channels = {role: layers[rules.ACTIV] & layers[rules.GATPOLY] for role, layers in regions.items()}
    return Comparison(areas, (channels["ours"] ^ channels["kit"]).area() * area, channels["ours"].area() * area,
                      {"ours": ours.labelled, "kit": kit.labelled})


def rank(areas):
    """Layers by XOR area, greatest first, and by layer then datatype number where areas are equal."""
    return sorted(areas, key=lambda layer: (-areas[layer], layer))


@dataclass
class Row:
    size: dict
    comparison: Comparison


def run(sizes, out, kit=KIT):
    """Draws and compares every size, the GDS files going to out/ours and out/kit."""
    out = pathlib.Path(out)
    (out / "ours").mkdir(parents=True, exist_ok=True)
    (out / "kit").mkdir(parents=True, exist_ok=True)
    rows = []
    for size in sizes:
        name = size_name(size)
        try:
            draw_ours(size, out / "ours" / f"{name}.gds")
        except ValueError as error:
            raise XorError(f"{name}: our array refuses the size: {error}") from None
        draw_kit(size, out / "kit" / f"{name}.gds", kit)
        rows.append(Row(size, compare(out / "ours" / f"{name}.gds", out / "kit" / f"{name}.gds")))
    return rows


# Report

def largest_areas(rows):
    """The largest XOR area of each layer that differs at some size."""
    largest = {}
    for row in rows:
        for layer, area in row.comparison.areas.items():
            if area > 0:
                largest[layer] = max(largest.get(layer, 0.0), area)
    return largest


def table_lines(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(cells) + " |" for cells in body]
    return lines


def tables(rows, reasons=REASONS):
    """The size table and the layer table as markdown lines."""
    largest = largest_areas(rows)
    layers = rank(largest)
    unexplained = [layer for layer in layers if layer_name(layer) not in reasons]
    if unexplained:
        names = ", ".join(f"{layer_name(layer)} ({layer[0]}/{layer[1]})" for layer in unexplained)
        raise XorError(f"no reason is given for the difference on {names}; add one to REASONS in {SCRIPT}")

    header = ["device", "w (um)", "l (um)", "ng", "finger (um)", "channel"] + [layer_name(layer) for layer in layers]
    body = []
    for row in rows:
        size, areas = row.size, row.comparison.areas
        cells = [size["device"], f"{size['w']:g}", f"{size['l']:g}", str(size["ng"]),
                 f"{size['w'] / size['ng']:g}", format_area(row.comparison.channel)]
        body.append(cells + [format_area(areas.get(layer, 0.0)) for layer in layers])
    sizes = table_lines(header, body)

    layer_rows = [[layer_name(layer), f"{layer[0]}/{layer[1]}", format_area(largest[layer]), reasons[layer_name(layer)]]
                  for layer in layers]
    return sizes, table_lines(["layer", "GDS", "largest XOR (um2)", "reason"], layer_rows)


def spoken_list(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def labels_sentence(rows):
    """Which layers carry labels in each side's cells."""
    subjects = {"kit": "The kit's cells", "ours": "Ours"}
    sentences = ["Labels carry no area and are not compared."]
    for role, subject in subjects.items():
        layers = sorted(set().union(*(row.comparison.labelled[role] for row in rows)))
        if layers:
            sentences.append(f"{subject} carry labels on {spoken_list([layer_name(layer) for layer in layers])}.")
        else:
            sentences.append(f"{subject} carry none.")
    return " ".join(sentences)


def report(rows, command, reasons=REASONS):
    """The whole report as markdown text."""
    sizes, layers = tables(rows, reasons)
    version = getattr(db, "__version__", "of unknown version")
    lines = [
        f"This report is generated by `make pcell-xor` from {SCRIPT} and blocks/primitives/pcell_xor.toml, "
        "and is not edited by hand.",
        "",
        "# Our NMOS arrays against the kit's PCells",
        "",
        f"The tables were made by `{command}` with KLayout {version} and the kit {KIT} under PDK_ROOT.",
        "",
        "## What is compared",
        "",
        "Each size is drawn twice. Our array is drawn by nmos_array at zero current, where its finger lines "
        "are at their least width and its pitch is the contacted pitch of the kit, gate length plus 0.38 um. "
        f"The kit's cell is the nmos PCell for sg13_lv_nmos or the nmosHV PCell for sg13_hv_nmos from the "
        f"{LIBRARY} library, with the same total width, length and finger count, flattened into a plain cell. "
        "Each is written to its own GDS file, and the comparison reads both files back. The power cells draw "
        "the same fingers at their design current, where the source and drain lines are wider and the gates "
        "stand further apart. Each gate keeps the width and length compared here, and signoff's lvs compares "
        "those of every device in the cells it signs off.",
        "",
        "Both cells put the lower-left corner of Activ at the origin, so they are overlaid without a shift, "
        "and the comparison stops if either does not. The two are XORed on every layer that holds shapes in "
        "either file. The channel, Activ AND GatPoly, is formed in each file and XORed as well, and its XOR "
        "area must be zero at every size. A file that cannot be read, or that lacks Activ or GatPoly, stops "
        "the comparison.",
        "",
        "## Results",
        "",
        "All areas are in um2. The channel column is the XOR area of the channels, and each further column "
        "is the XOR area of one layer that differs at some size, the greatest first. Layers that do "
        "not appear are identical at every size.",
        "",
        *sizes,
        "",
        labels_sentence(rows),
        "",
        "The kit gives 0.15 um as the least width of nmos and 0.30 um as that of nmosHV. Below 0.30 um the "
        "nmos PCell widens Activ to 0.30 um under each contact and sets the gate 0.03 um further from it. "
        "Our array refuses a finger narrower than 0.30 um, the least that takes a contact inside Activ, so "
        "no finger below 0.30 um is compared.",
        "",
        "## Layers that differ",
        "",
        "The largest XOR area of each layer is taken over all sizes.",
        "",
        *layers,
        "",
        "`make pcell-xor-check` recomputes both tables and fails if either differs from this report or if "
        "any channel XOR area is not zero.",
    ]
    return "\n".join(lines) + "\n"


def committed_tables(path):
    """The table lines of a committed report."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise XorError(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if not lines:
        raise XorError(f"{path} holds no table")
    return lines


def table_differences(rows, path):
    """The first line where the tables of a committed report differ from the recomputed ones."""
    sizes, layers = tables(rows)
    committed, recomputed = committed_tables(path), sizes + layers
    if committed == recomputed:
        return []
    first = next((index for index, (old, new) in enumerate(zip(committed, recomputed)) if old != new),
                 min(len(committed), len(recomputed)))
    old = committed[first] if first < len(committed) else "(no line)"
    new = recomputed[first] if first < len(recomputed) else "(no line)"
    return [f"the tables of {path} differ from the recomputed ones at table line {first + 1}:\n"
            f"  committed:  {old}\n  recomputed: {new}\nrun make pcell-xor and look at the change"]


def channel_failures(rows):
    return [f"{size_name(row.size)}: channel XOR area {format_area(row.comparison.channel)} um2"
            for row in rows if row.comparison.channel != 0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="XOR of our NMOS arrays against the kit's PCells.")
    parser.add_argument("--sizes", default="blocks/primitives/pcell_xor.toml")
    parser.add_argument("--out", default="build/pcell_xor")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--report", metavar="FILE", help="write the report")
    action.add_argument("--check", metavar="FILE", help="recompute and compare with a committed report")
    arguments = parser.parse_args(argv)

    try:
        rows = run(load_sizes(arguments.sizes), arguments.out)
        if arguments.report:
            command = (f"python -m duiprimkit.pcell_xor --sizes {arguments.sizes} --out {arguments.out} "
                       f"--report {arguments.report}")
            pathlib.Path(arguments.report).write_text(report(rows, command))
            print(f"{SCRIPT}: wrote {arguments.report}, {len(rows)} sizes")
        failures = channel_failures(rows)
        if arguments.check:
            failures += table_differences(rows, arguments.check)
    except XorError as error:
        print(f"{SCRIPT}: FAIL, {error}", file=sys.stderr)
        return 1

    for failure in failures:
        print(f"{SCRIPT}: FAIL, {failure}", file=sys.stderr)
    if failures:
        return 1
    if arguments.check:
        print(f"{SCRIPT}: PASS, {len(rows)} sizes, every channel XOR is zero and the tables match {arguments.check}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
