"""Benches and sign-off configuration of the primitive sweep.

Each bench deck holds every sweep cell of one kind beside the bare kit devices of the same sizes,
so that a row reads what the drawn wiring changes: the drain current of an array or a pair, the
capacitance of a bank, and the resistance and tap ratios of a divider. The configuration
signoff/primitives.toml is written here from the sizes file and the locked corners, so that its
cells, benches and rows always follow the sweep.
"""

import argparse
import pathlib
import sys

import sizes as sweep
from duiprimkit.cmim_bank import cmim_bank
from duiprimkit.primitive import format_um
from duiprimkit.rppd_divider import tap_nodes
from duiprimkit.tables import tomllib

SCRIPT = "blocks/primitives/benches.py"
LIMITS_FILE = "signoff/pa_stage.limits.toml"
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap")
DECKS = "build/primitives/benches"

# Limits of the sweep's rows, with their reasons in Design notes for the power cells and the
# primitives, section Primitive rows
CURRENT_FRACTION = (0.95, 1.01)
CAPACITANCE_RATIO = (0.95, 1.05)
RESISTANCE_RATIO = (0.95, 1.05)
TAP_ERROR = (-0.001, 0.001)

# Bias of the array bench, the nominal supply of each device (IHP Open Source PDK, section SG13G2
# Process Node)
NOMINAL_SUPPLY = {"sg13_lv_nmos": 1.2, "sg13_hv_nmos": 3.3}

# Common-source gate bias of the stage (duiprimkit architecture, section 1, Switching and bias)
PAIR_GATE = 0.5

BANK_FREQUENCY = "1meg"

BENCHES = {
    "arrays": ("Drain current of each NMOS array against the bare kit device", list(sweep.rules.DEVICES)),
    "pairs": ("Drain current of each cascode pair against two bare kit devices", [sweep.PAIR]),
    "banks": ("Capacitance between the plates of each cap_cmim bank against bare kit units", [sweep.BANK]),
    "dividers": ("Resistance and tap ratios of each rppd divider against bare kit bodies", [sweep.DIVIDER]),
}


def device_line(name, nodes, device, w, l, ng):
    return f"{name} {nodes} {device} w={format_um(w)} l={format_um(l)} ng={ng}"


def array_lines(entry):
    name = entry["name"]
    supply = NOMINAL_SUPPLY[entry["kind"]]
    gate = f"gate_{entry['kind']}"
    return ([f"* {name}",
             f"V{name}_drawn {name}_drawn 0 {supply:g}",
             f"X{name}_drawn {name}_drawn {gate} 0 0 {name}",
             f"V{name}_bare {name}_bare 0 {supply:g}",
             device_line(f"X{name}_bare", f"{name}_bare {gate} 0 0", entry["kind"], entry["w"], entry["l"],
                         entry["ng"])],
            [f"let {name}_current_fraction = i(V{name}_drawn) / i(V{name}_bare)",
             f"print {name}_current_fraction"])


def pair_lines(entry):
    name = entry["name"]
    return ([f"* {name}",
             f"V{name}_drawn {name}_drawn 0 {{vdd}}",
             f"X{name}_drawn pair_gate {name}_drawn_middle vdd {name}_drawn 0 {name}",
             f"V{name}_bare {name}_bare 0 {{vdd}}",
             device_line(f"X{name}_bare_lv", f"{name}_bare_middle pair_gate 0 0", "sg13_lv_nmos", *entry["lv"]),
             device_line(f"X{name}_bare_hv", f"{name}_bare vdd {name}_bare_middle 0", "sg13_hv_nmos", *entry["hv"])],
            [f"let {name}_current_fraction = i(V{name}_drawn) / i(V{name}_bare)",
             f"print {name}_current_fraction"])


def bank_lines(entry):
    name = entry["name"]
    size = f"w={format_um(entry['w'])} l={format_um(entry['l'])}"
    units = entry["columns"] * entry["rows"]
    lines = [f"* {name}",
             f"V{name}_drawn {name}_drawn 0 0",
             f"X{name}_drawn top {name}_drawn {name}",
             f"V{name}_bare {name}_bare 0 0"]
    lines += [f"X{name}_bare_{unit} top {name}_bare cap_cmim {size}" for unit in range(1, units + 1)]
    return (lines,
            [f"let {name}_capacitance_ratio = imag(i(V{name}_drawn)) / imag(i(V{name}_bare))",
             f"print {name}_capacitance_ratio"])


def divider_lines(entry):
    name = entry["name"]
    bodies = entry["bodies"]
    size = f"w={format_um(entry['w'])} l={format_um(entry['l'])}"
    taps = list(entry["taps"])
    lines = [f"* {name}",
             f"V{name}_drawn {name}_drawn 0 {{vdd}}",
             f"X{name}_drawn {' '.join([f'{name}_drawn'] + [f'{name}_{tap}' for tap in taps])} 0 0 {name}",
             f"V{name}_bare {name}_bare 0 {{vdd}}"]
    nodes = [f"{name}_bare"] + [f"{name}_bare_{node}" for node in range(bodies - 1, 0, -1)] + ["0"]
    lines += [f"X{name}_bare_{body} {nodes[body - 1]} {nodes[body]} 0 rppd {size}" for body in range(1, bodies + 1)]
    measures = [f"let {name}_resistance_ratio = i(V{name}_bare) / i(V{name}_drawn)",
                f"print {name}_resistance_ratio"]
    for tap, node in tap_nodes(bodies, entry["taps"]).items():
        figure = f"{name}_{tap}_ratio_error"
        measures += [f"let {figure} = v({name}_{tap}) / v({name}_drawn) - {node} / {bodies}",
                     f"print {figure}"]
    return lines, measures


LINES = {"arrays": array_lines, "pairs": pair_lines, "banks": bank_lines, "dividers": divider_lines}


def deck(bench, entries):
    """The ngspice deck of one bench over the sweep cells of its kinds."""
    title, kinds = BENCHES[bench]
    chosen = [entry for entry in entries if entry["kind"] in kinds]
    if not chosen:
        raise sweep.Refused(f"bench {bench} has no cell of kind {', '.join(kinds)} in the sweep")
    lines = [title, f"* Generated by {SCRIPT} from the sizes of the primitive sweep", ""]
    if bench == "arrays":
        lines += [f"Vgate_{device} gate_{device} 0 {supply:g}" for device, supply in NOMINAL_SUPPLY.items()]
    elif bench == "pairs":
        lines += [f"Vpair_gate pair_gate 0 {PAIR_GATE:g}", "Vcascode_gate vdd 0 {vdd}"]
    elif bench == "banks":
        lines += ["Vtop top 0 dc 0 ac 1"]
    measures = []
    for entry in chosen:
        circuit, figures = LINES[bench](entry)
        lines += [""] + circuit
        measures += figures
    analysis = f"ac lin 1 {BANK_FREQUENCY} {BANK_FREQUENCY}" if bench == "banks" else "op"
    lines += ["", ".control", analysis] + measures + [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Reasons of the rows whose bench has no VDD, which signoff asks for
NO_SUPPLY = {
    "arrays": "the bench biases each device at its nominal supply, not at the stage's VDD",
    "banks": "a bank has no supply, and the bench drives its top plate with 1 V of AC alone",
}


def row(name, bench, figure, limits, about, stretch=False):
    return {"name": name, "bench": bench, "figure": figure, "limits": limits, "about": about, "stretch": stretch}


def rows(entry):
    """The sweep's [[spec]] rows of one cell."""
    name = entry["name"]
    kind = entry["kind"]
    if kind == sweep.BANK:
        # A plate widened to TM1.a is sized by the rule and not by our drawing, so its row is printed
        # and gates nothing.
        widened = cmim_bank(entry["w"], entry["l"], entry["columns"], entry["rows"]).geometry["top_plate_widened"]
        about = "capacitance between the plates over that of the bare kit units"
        if widened:
            about += ", with the top plate widened to TM1.a"
        return [row(f"{name}_capacitance", "banks", f"{name}_capacitance_ratio", CAPACITANCE_RATIO, about,
                    stretch=widened)]
    if kind == sweep.DIVIDER:
        found = [row(f"{name}_resistance", "dividers", f"{name}_resistance_ratio", RESISTANCE_RATIO,
                     "resistance from TOP to BOTTOM over that of the bare kit bodies in series")]
        for tap, node in tap_nodes(entry["bodies"], entry["taps"]).items():
            found.append(row(f"{name}_{tap}", "dividers", f"{name}_{tap}_ratio_error", TAP_ERROR,
                             f"tap {tap.upper()} over TOP less {node}/{entry['bodies']}"))
        return found
    if kind == sweep.PAIR:
        return [row(f"{name}_current", "pairs", f"{name}_current_fraction", CURRENT_FRACTION,
                    f"drain current over that of two bare kit devices, IN at {PAIR_GATE:g} V, CG and OUT at VDD")]
    supply = NOMINAL_SUPPLY[kind]
    return [row(f"{name}_current", "arrays", f"{name}_current_fraction", CURRENT_FRACTION,
                f"drain current over that of the bare kit device, gate and drain at {supply:g} V")]


def locked_corners(path):
    with open(path, "rb") as stream:
        corners = tomllib.load(stream).get("corner")
    if not corners:
        raise sweep.Refused(f"{path} has no [[corner]]")
    return corners


def toml_value(value):
    return f'"{value}"' if isinstance(value, str) else f"{value:g}"


def configuration(entries, corners):
    """The text of signoff/primitives.toml."""
    lines = [f"# Generated by {SCRIPT} from tests/cases/primitive_sizes.toml and the corners of",
             f"# {LIMITS_FILE}; run make primitives-config after changing either.",
             'kind = "analog"', 'kit = "ihp-sg13g2"', "",
             "[library]", 'layout = "build/primitives/gds/{cell}.gds"',
             'schematic = "build/primitives/spice/{cell}.spice"', 'parasitics = "rc"']
    for corner in corners:
        lines += ["", "[[corner]]"]
        lines += [f"{key} = {toml_value(corner[key])}" for key in CORNER_KEYS if key in corner]
    for entry in entries:
        lines += ["", "[[cell]]", f'name = "{entry["name"]}"',
                  f'ports = "{sweep.ports_of(entry["kind"], entry.get("taps"))}"']
    for bench in BENCHES:
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "{DECKS}/{bench}.sp"']
    for entry in entries:
        for spec in rows(entry):
            low, high = spec["limits"]
            lines += ["", "[[spec]]", f'name = "{spec["name"]}"', f'figure = "{spec["bench"]}.{spec["figure"]}"',
                      f"min = {low:g}", f"max = {high:g}", f'cell = "{entry["name"]}"',
                      f'about = "{entry["name"]}, {spec["about"]}"']
            if spec["bench"] in NO_SUPPLY:
                lines.append(f'reason = "{NO_SUPPLY[spec["bench"]]}"')
            if spec["stretch"]:
                lines.append("stretch = true")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the benches and configuration of the primitive sweep.")
    parser.add_argument("--sizes", default="tests/cases/primitive_sizes.toml")
    parser.add_argument("--limits", default=LIMITS_FILE)
    parser.add_argument("--out", default=DECKS, help="folder of the bench decks")
    parser.add_argument("--config", help="write the configuration here")
    parser.add_argument("--check", metavar="CONFIG", help="fail if this configuration is not the one written now")
    arguments = parser.parse_args(argv)

    try:
        entries = sweep.load(arguments.sizes)
        decks = {bench: deck(bench, entries) for bench in BENCHES}
        text = configuration(entries, locked_corners(arguments.limits))
    except (sweep.Refused, OSError, tomllib.TOMLDecodeError, ValueError) as error:
        print(f"{SCRIPT}: {error}", file=sys.stderr)
        return 1

    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for bench, text_of_deck in decks.items():
        (out / f"{bench}.sp").write_text(text_of_deck)

    if arguments.config:
        pathlib.Path(arguments.config).write_text(text)
    if arguments.check:
        path = pathlib.Path(arguments.check)
        if not path.is_file() or path.read_text() != text:
            print(f"{SCRIPT}: {path} is not the configuration of the sweep; run make primitives-config",
                  file=sys.stderr)
            return 1
    return 0

if __name__ == "__main__":
    sys.exit(main())
