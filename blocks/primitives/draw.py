"""Draws primitives of random legal sizes from a fixed seed and scores them with signoff's DRC and LVS.

The draw is a score and gates nothing. It exits 0 whatever the verdicts, and non-zero only when it
cannot run, as for a missing tool, a crash or a report that cannot be read.
"""

import argparse
import json
import math
import pathlib
import random
import shutil
import subprocess
import sys

import sizes
from duiprimkit import rules
from duiprimkit.cmim_bank import check_parameters as check_bank
from duiprimkit.nmos_array import nmos_array

CHECKS = ("drc", "lvs")
PASSIVE_KINDS = [sizes.BANK, sizes.DIVIDER]
DRAWN_KINDS = sizes.KINDS + PASSIVE_KINDS
FINGERS_MAX = 16        # our bound, as the library sets none
LENGTH_MAX = 2.0        # um, our bound, as the library sets none
CURRENT_CEILING = 1e4   # mA, surely above what any array takes
FINGER_LEAST = rules.CNT_A + 2 * rules.CNT_C

# Our bounds for the passive kinds, well inside the library's own
UNIT_MAX = 40.0         # um, a side of one cap_cmim unit
UNITS_MAX = 4           # columns and rows of a bank
BODY_WIDTH_MAX = 5.0    # um
BODY_LENGTH_MAX = 40.0  # um
BODIES_MAX = 12
TAPS_MAX = 2


def on_grid(value):
    return round(round(value / rules.GRID) * rules.GRID, 4)


def log_uniform(chance, low, high):
    """A value on grid between low and high, evenly spread in its logarithm."""
    return min(high, max(low, on_grid(math.exp(chance.uniform(math.log(low), math.log(high))))))


def draw_size(chance, device):
    ng = chance.randint(1, FINGERS_MAX)
    finger = log_uniform(chance, FINGER_LEAST, rules.FINGER_WMAX)
    l = log_uniform(chance, rules.DEVICES[device]["lmin"], LENGTH_MAX)
    return on_grid(finger * ng), l, ng


def accepts(device, size, current_ma):
    try:
        nmos_array(device, *size, current_ma=current_ma)
    except ValueError:
        return False
    return True


def largest_current(device, size):
    """Largest current the library accepts for one array, to 0.01 mA, found by bisection.

    The refusals are the finger line's width and its cuts, both of which grow with the current.
    """
    low, high = 0.0, CURRENT_CEILING
    if not accepts(device, size, low) or accepts(device, size, high):
        return None
    while high - low > 0.005:
        middle = (low + high) / 2
        low, high = (middle, high) if accepts(device, size, middle) else (low, middle)
    return math.floor(low * 100) / 100


def draw_bank(chance, name):
    # The unit is drawn again until the library takes it, as a clamp would pile sizes on one edge.
    # Within our bounds only MIM.f refuses, for units near the least side of 1.14 um in both w and l.
    while True:
        w = log_uniform(chance, rules.MIM_A, UNIT_MAX)
        l = log_uniform(chance, rules.MIM_A, UNIT_MAX)
        try:
            check_bank(w, l, 1, 1)
        except ValueError:
            continue
        break
    return {"name": name, "kind": sizes.BANK, "w": w, "l": l,
            "columns": chance.randint(1, UNITS_MAX), "rows": chance.randint(1, UNITS_MAX)}


def draw_divider(chance, name):
    w = log_uniform(chance, rules.RPPD_A, BODY_WIDTH_MAX)
    l = log_uniform(chance, rules.RPPD_E, BODY_LENGTH_MAX)
    bodies = chance.randint(1, BODIES_MAX)
    count = min(chance.randint(0, TAPS_MAX), bodies - 1)
    nodes = sorted(chance.sample(range(1, bodies), count))
    taps = {f"tap{index}": node / bodies for index, node in enumerate(nodes, 1)}
    return {"name": name, "kind": sizes.DIVIDER, "w": w, "l": l, "bodies": bodies, "taps": taps}


def draw_entry(chance, name):
    kind = chance.choice(DRAWN_KINDS)
    if kind == sizes.BANK:
        return draw_bank(chance, name)
    if kind == sizes.DIVIDER:
        return draw_divider(chance, name)
    if kind == sizes.PAIR:
        arrays = {"lv": ("sg13_lv_nmos", draw_size(chance, "sg13_lv_nmos")),
                  "hv": ("sg13_hv_nmos", draw_size(chance, "sg13_hv_nmos"))}
    else:
        arrays = {"array": (kind, draw_size(chance, kind))}
    ceilings = [largest_current(device, size) for device, size in arrays.values()]
    ceiling = 0.0 if None in ceilings else min(ceilings)
    current = math.floor(chance.uniform(0.0, ceiling) * 100) / 100
    entry = {"name": name, "kind": kind, "current_ma": current}
    for key, (device, (w, l, ng)) in arrays.items():
        if key == "array":
            entry.update(w=w, l=l, ng=ng)
        else:
            entry[key] = {"w": w, "l": l, "ng": ng}
    return entry


def sizes_text(entries):
    lines = []
    for entry in entries:
        lines += ["[[cell]]", f'name = "{entry["name"]}"', f'kind = "{entry["kind"]}"']
        for key in ("w", "l", "ng", "columns", "rows", "bodies"):
            if key in entry:
                lines.append(f"{key} = {entry[key]}")
        if "taps" in entry:
            # Ratios are written in full, as the library takes k/bodies only to within 1e-9
            taps = ", ".join(f"{tap} = {ratio!r}" for tap, ratio in entry["taps"].items())
            lines.append(f"taps = {{{taps}}}")
        for key in ("lv", "hv"):
            if key in entry:
                w, l, ng = entry[key]
                lines.append(f"{key} = {{w = {w}, l = {l}, ng = {ng}}}")
        if "current_ma" in entry:
            lines.append(f"current_ma = {entry['current_ma']}")
        lines.append("")
    return "\n".join(lines)


def configuration(seed, out, cells):
    lines = [f"# Random draw of seed {seed}, written by blocks/primitives/draw.py", 'kind = "analog"', 'kit = "ihp-sg13g2"',
             "", "[library]", f'layout = "{out}/gds/{{cell}}.gds"', f'schematic = "{out}/spice/{{cell}}.spice"']
    for cell in cells:
        lines += ["", "[[cell]]", f'name = "{cell["name"]}"',
                  f'ports = "{sizes.ports_of(cell["kind"], cell.get("taps"))}"']

        # passive cells hold no MOS, so their wiring is extracted as capacitance only
        if cell["kind"] in PASSIVE_KINDS:
            lines.append('parasitics = "c"')
    return "\n".join(lines) + "\n"


def verdicts(report, names):
    """Each cell's verdict in each check, with the items that did not pass, from report.json."""
    found = {}
    for check in CHECKS:
        items = report["checks"][check]["items"]
        for name in names:
            own = [item for item in items if item["name"] == name or item["name"].startswith(name + "/")]
            if not own:
                raise KeyError(f"{check} has no item for {name}")
            failed = [item["name"].partition("/")[2] or item["status"] for item in own if item["status"] != "pass"]
            found[name, check] = f"fail ({', '.join(failed)})" if failed else "pass"
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws primitives of random legal sizes and scores them.")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--out", default="build/draw")
    arguments = parser.parse_args(argv)
    if arguments.count < 1:
        parser.error("--count must be at least 1")
    if shutil.which("signoff") is None:
        print("draw: signoff is not on PATH", file=sys.stderr)
        return 2

    # sizes, each built alone so that a refusal is counted and not drawn
    chance = random.Random(arguments.seed)
    entries, cells, refused = [], [], []
    for index in range(1, arguments.count + 1):
        entry = sizes.check_entry(draw_entry(chance, f"draw_{index:02d}"), index)
        try:
            cells.append(sizes.build(entry))
            entries.append(entry)
        except sizes.Refused as error:
            refused.append(entry)
            print(f"{entry['name']}: {sizes.describe(entry)}: refused, {error}")
    if not cells:
        print(f"seed {arguments.seed}: all {arguments.count} sizes refused, nothing drawn")
        return 0

    # cells, sizes and configuration
    out = pathlib.Path(arguments.out)
    name = out.name
    sizes.write(cells, out)
    (out / "sizes.toml").write_text(f"# Sizes of draw seed {arguments.seed}, for blocks/primitives/sizes.py\n\n"
                                    + sizes_text(entries))
    config = out / f"{name}.toml"
    config.write_text(configuration(arguments.seed, out.as_posix(), entries))

    # signoff, with the old report removed so that a run that writes none cannot be read as this one
    report_path = pathlib.Path("build/signoff") / name / "report.json"
    report_path.unlink(missing_ok=True)
    run = subprocess.run(["signoff", "run", str(config), "--only", ",".join(CHECKS)], capture_output=True, text=True)
    try:
        report = json.loads(report_path.read_text())
        found = verdicts(report, [entry["name"] for entry in entries])
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(run.stdout + run.stderr, file=sys.stderr)
        print(f"draw: cannot read {report_path}: {error}", file=sys.stderr)
        return 2

    # sizes and verdicts
    missed = 0
    for entry in entries:
        marks = ", ".join(f"{check} {found[entry['name'], check]}" for check in CHECKS)
        miss = any(found[entry["name"], check] != "pass" for check in CHECKS)
        missed += miss
        print(f"{entry['name']}: {sizes.describe(entry)}: {marks}{', missed' if miss else ''}")
    print(f"seed {arguments.seed}: {len(entries)} drawn, {len(entries) - missed} clean, {missed} missed, "
          f"{len(refused)} refused")
    return 0


if __name__ == "__main__":
    sys.exit(main())
