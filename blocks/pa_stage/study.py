"""Runs of the sizing study that signoff's benches do not make, on the stage's schematic or the hybrid.

The hybrid is the stage's schematic with the power cells as `signoff extract` writes them. Each study
takes a bench deck of benches/ or a small deck of its own, changes only the parameters it names, and
runs it in ngspice with the kit's models at the study's points, one thread a run and one folder a run
under build/study. The post scripts of the benches read the runs, so the figures are
those that signoff would print for the same deck.
"""

import argparse
import math
import os
import re
import shlex
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

try:
    import tomllib
except ModuleNotFoundError:
    import tomli as tomllib

ROOT = Path(__file__).resolve().parents[2]
POWER_CELLS = ["pa_cell_400", "pa_cell_300", "pa_cell_175"]
CONFIGURATION = ROOT / "signoff" / "pa_stage.toml"
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
CORNERS = {"tt": ("tt", 1.8, 27), "slow": ("ss", 1.62, 125), "fast": ("ff", 1.98, -40)}
STRESS_POINTS = [f"{process}_1.98_{temp}" for process in ("tt", "ss", "ff") for temp in (-40, 125)]
STAGE_LINES = ["Vdd", "Vena", "Venb", "Venc", "Xdut", "Rtemp_p", "Rtemp_n", "Rproc"]
LADDER = ["001", "010", "100", "011", "101", "110", "111"]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# The sweep that the power bench ran up to 5c9b20a, against which study sweep compares the deck's
# levels. Code 111 takes the .param values and code 001 changes some of them with alterparam.
REFERENCE_SWEEP = {"first_hold": 8, "hold": 8, "steps": 14, "coarse": 3, "rise": 3, "first": -10}
REFERENCE_SWEEP_001 = {"first": -4, "coarse": 5}
HOLDS = ("first_hold", "hold")
POWER_FIGURES = ["p1db_111_dbm", "pin_p1db_111_dbm", "pae_p1db_111_pct", "gain_111_db", "idd_max_111_ma_per_um",
                 "p1db_001_dbm", "pin_p1db_001_dbm", "gain_001_db", "idd_max_001_ma_per_um"]

# Codes of study hold and the greatest change of their P1dB between the holds. The common-source
# bias moves under drive over tens of cycles behind its feed, so the bench's steps read P1dB up to
# about 0.15 dB under that of steps three times as long (Design notes for the power cells and the
# primitives, section Power sweep).
HOLD_CODES = ("111", "001")
HOLD_BOUND_DB = 0.2

# The stress bench's run and window that the settling runs of finding T6 checked, against which
# study stress compares the deck's
REFERENCE_STRESS_CYCLES = 12
REFERENCE_STRESS_WINDOW = 4

CASCODE_DECK = """* cascode bias over the supply
Vdd VDD 0 {vdd}
Xbias VDD CG 0 cascode_bias
.control
dc Vdd 1.62 1.98 0.06
print v(cg)
.endc
.end
"""

# The stage's input impedance at 2.4 GHz with the choke and the bench's output network in place
INPUT_DECK = """* input impedance of the stage, code 111
.param ena=1 enb=1 enc=1
{inductor}
{stage}
Vin RFIN 0 dc 0 ac 1
.control
ac lin 1 2.4e9 2.4e9
let impedance = -1 / i(Vin)
print impedance
.endc
.end
"""

# The bare stage between ideal bias tees at 2.4 GHz, code 111
BARE_DECK = """* S-parameters of the bare stage, code 111
.param ena=1 enb=1 enc=1
{stage}
V1 port_in 0 dc 0 ac 1 portnum 1 z0 50
Cin port_in RFIN 1
Lin RFIN 0 1
Lout VDD RFOUT 1
Cout RFOUT port_out 1
V2 port_out 0 dc 0 ac 0 portnum 2 z0 50
.control
sp lin 1 2.4e9 2.4e9
print s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
"""


def point(name):
    """A corner name, or PROCESS_VDD_TEMP with the passives of that process, or PROCESS_VDD_TEMP_PASSIVES."""
    if name in CORNERS:
        process, vdd, temp = CORNERS[name]
        return process, vdd, temp, PASSIVES[process]
    fields = name.split("_")
    passives = fields[3] if len(fields) == 4 else PASSIVES[fields[0]]
    return fields[0], float(fields[1]), float(fields[2]), passives


EXTRACTED_STAGE = ROOT / "build" / "extracted" / "pa_stage.spice"


def cell_netlists(cells):
    """The power cells' schematics, or their netlists as `signoff extract` writes them into build/extracted.

    cells = "stage" gives the whole extracted stage, which holds its cells, in place of both.
    """
    if cells == "schematic":
        return [ROOT / "blocks" / "pa_stage" / f"{cell}.spice" for cell in POWER_CELLS]
    names = ["pa_stage"] if cells == "stage" else POWER_CELLS
    netlists = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in names]
    for netlist in netlists:
        netlist.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "extract", str(CONFIGURATION.relative_to(ROOT)), *names],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"signoff extract failed:\n{result.stdout}{result.stderr}")
    for netlist, cell in zip(netlists, names):
        if not netlist.is_file() or f".subckt {cell} " not in netlist.read_text():
            raise SystemExit(f"signoff extract wrote no subcircuit {cell} into {netlist}")
    return netlists


def stage_netlist(path, cells):
    """A netlist given with --netlist as the whole extracted stage, which must hold .subckt pa_stage."""
    if cells != "schematic":
        raise SystemExit(f"--netlist gives the whole stage and cannot go with --cells {cells}")
    path = path.resolve()
    if not path.is_file():
        raise SystemExit(f"--netlist {path} is no file")
    if not re.search(r"^\.subckt pa_stage\s", path.read_text(), re.MULTILINE | re.IGNORECASE):
        raise SystemExit(f"--netlist {path} holds no subcircuit pa_stage")
    return path


# Netlists of the power cells that every run includes, set by --cells
CELL_NETLISTS = cell_netlists("schematic")


def configured_options():
    """The ngspice options of the configuration's [spice] section, which signoff writes on its .option line."""
    with open(CONFIGURATION, "rb") as stream:
        options = tomllib.load(stream).get("spice", {}).get("options", "")
    if not isinstance(options, str):
        raise SystemExit(f"{CONFIGURATION} sets [spice] options to {options!r}, not a string")
    return options


# Options of every run, set by --spice-options
SPICE_OPTIONS = configured_options()


def header(name, title, stage=None, sample=None):
    """Corner lines of a run; a sample number loads the mismatch sections with that seed, as signoff does."""
    process, vdd, temp, passives = point(name)
    mismatch = "_mismatch" if sample else ""
    lines = [title, f".lib cornerMOSlv.lib mos_{process}{mismatch}", f".lib cornerMOShv.lib mos_{process}{mismatch}",
             f".lib cornerRES.lib res_{passives}{mismatch}", f".lib cornerCAP.lib cap_{passives}{mismatch}",
             f".option seed={sample or 1} {SPICE_OPTIONS}".rstrip(), f".temp {temp:g}", f".param vdd={vdd:g}"]
    lines += [f".include {netlist}" for netlist in CELL_NETLISTS]
    if EXTRACTED_STAGE not in CELL_NETLISTS:
        lines.append(f".include {stage or ROOT / 'blocks' / 'pa_stage' / 'pa_stage.spice'}")
    return "\n".join(lines) + "\n"


def parameter_values(settings):
    """{name: value} of the NAME=VALUE settings of --set."""
    malformed = [setting for setting in settings if not re.fullmatch(r"\w+=\S+", setting)]
    if malformed:
        raise SystemExit(f"--set takes NAME=VALUE, not {', '.join(malformed)}")
    return dict(setting.split("=", 1) for setting in settings)


def with_parameters(deck, values):
    """The deck with each named .param line set to a new value; a name the deck lacks is an error."""
    for name, value in values.items():
        deck, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", deck, flags=re.MULTILINE)
        if count != 1:
            raise SystemExit(f"the deck has {count} lines '.param {name}=', not one")
    return deck


def simulate(deck, name, folder, stage=None, sample=None):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice starts two OpenMP threads unless num_threads is set, whatever OMP_NUM_THREADS says
    (folder / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "set num_threads=1\n")
    title, body = deck.split("\n", 1)
    (folder / "run.sp").write_text(header(name, title, stage, sample) + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=3600,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout:
        raise SystemExit(f"ngspice failed in {folder}, see run.log")
    return result.stdout


def post(script, folder, options, point=None):
    """The figures that a post script prints; point is given to it as signoff gives the corner's name."""
    environment = dict(os.environ, SIGNOFF_CORNER=point) if point else None
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script), "--dir", str(folder), *options],
                            capture_output=True, text=True, cwd=ROOT, env=environment)
    (folder / "post.log").write_text(result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"{script} failed in {folder}:\n{result.stderr}")
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def bench_parts(names):
    """The bench inductor model and the lines of benches/power.sp that start with the given names."""
    power = (ROOT / "benches" / "power.sp").read_text()
    inductor = power[power.index(".subckt inductor"):power.index(".ends inductor") + len(".ends inductor")]
    keep = re.compile(rf"^({'|'.join(names)}) ")
    return inductor, "\n".join(line for line in power.splitlines() if keep.match(line))


def run_all(jobs, work):
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(lambda task: task(), work))


def cascode(arguments):
    """The cascode gate voltage from 1.62 V to 1.98 V at each point."""
    names = arguments.points or ["tt", "slow", "fast", "ss_1.8_-40", "ff_1.8_125"]

    def one(name):
        output = simulate(CASCODE_DECK, name, arguments.out / "cascode" / name)
        values = re.findall(rf"^\d+\s+({NUMBER})\s+({NUMBER})\s*$", output, re.MULTILINE)
        if len(values) != 7:
            raise SystemExit(f"the cascode sweep at {name} printed {len(values)} points, not 7")
        return name, values

    print("| Point | " + " | ".join(f"{float(vdd):.2f} V" for vdd, _ in one("tt")[1]) + " |")
    for name, values in run_all(arguments.jobs, [lambda n=n: one(n) for n in names]):
        print(f"| {name} | " + " | ".join(f"{float(vcg):.3f}" for _, vcg in values) + " |")


def settling(arguments):
    """The stress and ladder benches after their cycles and after ten times as many."""
    names = arguments.points or ["ff_1.98_-40"]

    def one(bench, name, count):
        folder = arguments.out / "settling" / f"{bench}_{name}_{count}"
        simulate(with_parameters(decks[bench], {"cycles": count}), name, folder)
        return bench, name, count, post(f"{bench}_post.py", folder, bench_posts()[bench][2])

    decks = {bench: (ROOT / "benches" / f"{bench}.sp").read_text() for bench in ("stress", "ladder")}
    work = []
    for bench, deck in decks.items():
        cycles = int(re.search(r"^\.param cycles=(\d+)$", deck, re.MULTILINE).group(1))
        work += [lambda b=bench, n=n, c=c: one(b, n, c) for n in names for c in (cycles, 10 * cycles)]
    for bench, name, count, figures in run_all(arguments.jobs, work):
        if bench == "stress":
            print(f"stress {name}, {count} cycles: code 111 LV {figures['lv_peak_111_v']:.4f} V, "
                  f"HV {figures['hv_peak_111_v']:.4f} V, all codes LV {figures['lv_peak_v']:.4f} V, "
                  f"HV {figures['hv_peak_v']:.4f} V")
        else:
            print(f"ladder {name}, {count} cycles: " + ", ".join(f"{code} {figures[f'pout_{code}_dbm']:.3f} dBm"
                                                                 for code in LADDER) +
                  f", least step {figures['step_min_db']:.4f} dB")


def hold(arguments):
    """The power bench's figures with its holds and with three times those holds, and their differences."""
    deck = (ROOT / "benches" / "power.sp").read_text()
    shared, second = sweep_of(deck)
    names = arguments.points or ["tt", "slow", "fast", "ff_1.62_125"]

    def one(name, factor):
        held, held_second = held_sweep(shared, second, factor)
        folder = arguments.out / "hold" / f"{name}_{factor}"
        simulate(with_sweep(deck, held, held_second), name, folder)
        return name, factor, (held, held_second), post("power_post.py", folder, ["--code", "111:875", "--code", "001:175"])

    work = [lambda n=n, f=f: one(n, f) for n in names for f in (1, 3)]
    results = {}
    for name, factor, (held, held_second), figures in run_all(arguments.jobs, work):
        results[name, factor] = figures
        print(f"{name}, first hold {held['first_hold']:g}, hold {held['hold']:g}, code 001's hold "
              f"{held_second.get('hold', held['hold']):g}: P1dB 111 {figures['p1db_111_dbm']:.3f} dBm at "
              f"{figures['pin_p1db_111_dbm']:.3f} dBm in, PAE {figures['pae_p1db_111_pct']:.2f} %, "
              f"P1dB 001 {figures['p1db_001_dbm']:.3f} dBm")

    rows = hold_differences(results, names)
    print()
    print("| Point | Code | P1dB with the holds | with three times the holds | Difference |")
    print("|---|---|---|---|---|")
    for name, code, short, long, difference in rows:
        print(f"| {name} | {code} | {short:.3f} dBm | {long:.3f} dBm | {difference:+.3f} dB |")
    hold_verdict(rows)


def held_sweep(shared, second, factor):
    """The sweep of sweep_of with every hold, code 001's own included, taken factor times."""
    return tuple({name: factor * value if name in HOLDS else value for name, value in values.items()}
                 for values in (shared, second))


def hold_differences(results, names):
    """(point, code, P1dB, P1dB with tripled holds, difference) for each point and code of study hold."""
    rows = []
    for name in names:
        for code in HOLD_CODES:
            figure = f"p1db_{code}_dbm"
            values = [results.get((name, factor), {}).get(figure) for factor in (1, 3)]
            if any(value is None or not math.isfinite(value) for value in values):
                raise SystemExit(f"study hold has no finite {figure} at {name} for both holds")
            rows.append((name, code, values[0], values[1], values[1] - values[0]))
    return rows


def hold_verdict(rows, bound=HOLD_BOUND_DB):
    """Fail where a P1dB moves by more than the bound between the holds; the row that moves most is named."""
    if not rows:
        raise SystemExit("study hold has no figures to compare")
    name, code, _, _, difference = max(rows, key=lambda row: abs(row[4]))
    print(f"greatest difference {difference:+.3f} dB, code {code} at {name}, against {bound} dB")
    if abs(difference) > bound:
        raise SystemExit(f"P1dB of code {code} at {name} moves by {difference:+.3f} dB between the holds, "
                         f"more than the {bound} dB that the power bench's step may leave unsettled")


def sweep_of(deck):
    """The power deck's sweep, as its .param values and the values that code 001 sets with alterparam."""
    shared = {}
    for name in REFERENCE_SWEEP:
        match = re.search(rf"^\.param {name}=({NUMBER})$", deck, re.MULTILINE)
        if not match:
            raise SystemExit(f"the power deck has no line '.param {name}=' with a plain number")
        shared[name] = float(match.group(1))
    names = "|".join(REFERENCE_SWEEP)
    second = {name: float(value) for name, value in re.findall(rf"^alterparam ({names})=({NUMBER})$", deck, re.MULTILINE)}
    return shared, second


def with_sweep(deck, shared, second):
    """The power deck with another sweep, given as in sweep_of."""
    deck = with_parameters(deck, {name: f"{value:g}" for name, value in shared.items()})
    names = "|".join(REFERENCE_SWEEP)
    lines = [line for line in deck.splitlines() if not re.match(rf"alterparam ({names})=", line)]
    place = lines.index("alterparam enb=0") + 1
    lines[place:place] = [f"alterparam {name}={value:g}" for name, value in second.items()]
    return "\n".join(lines) + "\n"


def sweep_levels(values):
    """Input power of each step in dBm, as the deck's Bpin source sets it."""
    return [values["first"] + values["rise"] * min(step, values["coarse"]) + max(step - values["coarse"], 0)
            for step in range(int(values["steps"]))]


def sweep_cycles(values):
    return values["first_hold"] + (values["steps"] - 1) * values["hold"]


def sweep_variants(deck):
    """The reference staircase and the deck's sweep, each as sweep_of gives it.

    The reference takes the deck's holds, since the power post script refuses a step that has not
    settled, so the two sweeps differ in their levels alone.
    """
    own = sweep_of(deck)
    reference = tuple({**levels, **{name: value for name, value in values.items() if name in HOLDS}}
                      for levels, values in zip((REFERENCE_SWEEP, REFERENCE_SWEEP_001), own))
    return {"reference": reference, "deck": own}


def sweep(arguments):
    """The power bench with the reference sweep and with its own, and the differences of their figures."""
    deck = (ROOT / "benches" / "power.sp").read_text()
    sweeps = sweep_variants(deck)
    names = arguments.points or ["slow", "fast"]

    for variant, (shared, second) in sweeps.items():
        levels = {"111": sweep_levels(shared), "001": sweep_levels({**shared, **second})}
        print(f"{variant} sweep: " + ", ".join(f"{name} {value:g}" for name, value in shared.items())
              + ", and for code 001 " + ", ".join(f"{name} {value:g}" for name, value in second.items())
              + f", {sweep_cycles(shared):g} cycles a code")
        for code, steps in levels.items():
            print(f"  code {code}: " + " ".join(f"{level:g}" for level in steps) + " dBm")

    def one(name, variant):
        folder = arguments.out / "sweep" / f"{variant}_{name}"
        simulate(with_sweep(deck, *sweeps[variant]), name, folder)
        figures = post("power_post.py", folder, ["--code", "111:875", "--code", "001:175"])
        shared, second = sweeps[variant]
        for code, values in (("111", shared), ("001", {**shared, **second})):
            figures[f"top_past_pin_p1db_{code}_db"] = sweep_levels(values)[-1] - figures[f"pin_p1db_{code}_dbm"]
        return name, variant, figures

    work = [lambda n=n, v=v: one(n, v) for n in names for v in sweeps]
    results = {(name, variant): figures for name, variant, figures in run_all(arguments.jobs, work)}
    print()
    print("| Point | Figure | Reference sweep | Deck's sweep | Difference |")
    print("|---|---|---|---|---|")
    for name in names:
        for figure in POWER_FIGURES + ["top_past_pin_p1db_111_db", "top_past_pin_p1db_001_db"]:
            reference, own = results[name, "reference"][figure], results[name, "deck"][figure]
            digits = 5 if figure.endswith("_ma_per_um") else 2 if figure.endswith("_pct") else 3
            print(f"| {name} | {figure} | {reference:.{digits}f} | {own:.{digits}f} | {own - reference:+.{digits + 1}f} |")


def stress(arguments):
    """The stress bench at the reference cycles and window and at its own, and the differences of its peaks.

    With --ladder-cycles the ladder bench also runs at its own cycles and at that count.
    """
    names = arguments.points or ["ss_1.98_125", "ff_1.98_-40"]
    stress_deck = (ROOT / "benches" / "stress.sp").read_text()
    ladder_deck = (ROOT / "benches" / "ladder.sp").read_text()
    cycles = {bench: int(re.search(r"^\.param cycles=(\d+)$", deck, re.MULTILINE).group(1))
              for bench, deck in (("stress", stress_deck), ("ladder", ladder_deck))}
    stress_options = bench_posts()["stress"][2]
    runs = {("stress", "reference"): (with_parameters(stress_deck, {"cycles": REFERENCE_STRESS_CYCLES}),
                                      [*stress_options, "--window-cycles", str(REFERENCE_STRESS_WINDOW)]),
            ("stress", "deck"): (stress_deck, stress_options)}
    if arguments.ladder_cycles:
        options = bench_posts()["ladder"][2]
        runs[("ladder", "reference")] = (ladder_deck, options)
        runs[("ladder", "deck")] = (with_parameters(ladder_deck, {"cycles": arguments.ladder_cycles}), options)
    print(f"stress: reference {REFERENCE_STRESS_CYCLES} cycles a code with a window of {REFERENCE_STRESS_WINDOW} "
          f"cycles, the deck {cycles['stress']} cycles a code with the post script's window")
    if arguments.ladder_cycles:
        print(f"ladder: reference {cycles['ladder']} cycles a code, against {arguments.ladder_cycles}")

    def one(bench, variant, name):
        folder = arguments.out / "stress" / f"{bench}_{variant}_{name}"
        deck, options = runs[bench, variant]
        simulate(deck, name, folder)
        return bench, variant, name, post(f"{bench}_post.py", folder, options)

    work = [lambda b=b, v=v, n=n: one(b, v, n) for b, v in runs for n in names]
    results = {(bench, variant, name): figures for bench, variant, name, figures in run_all(arguments.jobs, work)}
    for bench, unit, scale, digits in (("stress", "mV", 1e3, 2), ("ladder", "dB", 1, 4)):
        if (bench, "deck") not in runs:
            continue
        figures = [figure for figure in results[bench, "reference", names[0]] if not figure.startswith("pdc_")]
        print()
        print("| Figure | " + " | ".join(f"{name} reference | {name} deck | Difference in {unit}" for name in names) + " |")
        print("|---|" + "---|---|---|" * len(names))
        for figure in figures:
            cells = []
            for name in names:
                reference, own = results[bench, "reference", name][figure], results[bench, "deck", name][figure]
                cells += [f"{reference:.4f}", f"{own:.4f}", f"{scale * (own - reference):+.{digits}f}"]
            print(f"| {figure} | " + " | ".join(cells) + " |")


def network(arguments):
    """The stage with and without its stability network: input impedance, bare gain and mu."""
    names = arguments.points or ["tt", "slow", "fast"]
    drawn = ROOT / "blocks" / "pa_stage" / "pa_stage.spice"
    text = drawn.read_text()
    network_lines = re.search(r"^\* Stability network.*\n(?:\*.*\n)*(?:X\S+ .*\n)+", text, re.MULTILINE)
    elements = [line for line in network_lines.group(0).splitlines() if line.startswith("X")] if network_lines else []
    if len(elements) != 5:
        raise SystemExit(f"{drawn} has no stability network of five elements under its label")
    bare = arguments.out / "network" / "pa_stage_without_network.spice"
    bare.parent.mkdir(parents=True, exist_ok=True)
    bare.write_text(text.replace(network_lines.group(0), "* Stability network removed\n"))
    inductor, stage = bench_parts(STAGE_LINES)
    _, output = bench_parts(["Xchoke", "Cseries", "Xshunt_out", "Rload"])
    bench = (ROOT / "benches" / "stability.sp").read_text()

    def one(name, variant, path):
        folder = arguments.out / "network" / f"{variant}_{name}"
        printed = simulate(INPUT_DECK.format(inductor=inductor, stage=stage + "\n" + output), name, folder / "input", path)
        impedance = complex(*map(float, re.search(rf"^impedance = ({NUMBER}),({NUMBER})", printed, re.MULTILINE).groups()))
        printed = simulate(BARE_DECK.format(stage=stage), name, folder / "bare", path)
        s = {key: complex(float(real), float(imaginary)) for key, real, imaginary in
             re.findall(rf"^s_(\d_\d) = ({NUMBER}),({NUMBER})", printed, re.MULTILINE)}
        if len(s) != 4:
            raise SystemExit(f"the bare run at {name} printed {len(s)} S-parameters, not 4")
        simulate(bench, name, folder / "stability", path)
        figures = post("stability_post.py", folder / "stability", [])
        table = (folder / "stability" / "stability_high_111.txt").read_text().splitlines()
        columns = table[0].split()
        row = min((line.split() for line in table[1:]), key=lambda fields: abs(float(fields[0]) - 2.4e9))
        s21 = complex(float(row[columns.index("s21_re")]), float(row[columns.index("s21_im")]))
        return name, variant, impedance, maximum_gain(s), 20 * math.log10(abs(s21)), figures

    work = [lambda n=n, v=v, p=p: one(n, v, p) for n in names for v, p in (("with", drawn), ("without", bare))]
    print("| Point | Network | Input impedance at 2.4 GHz | Bare maximum gain | S21 with the bench networks | "
          "mu_min | mu_bare_min |")
    for name, variant, impedance, (gain, kind), s21_db, figures in run_all(arguments.jobs, work):
        print(f"| {name} | {variant} | {impedance.real:.2f} {impedance.imag:+.2f}j ohm | {gain:.2f} dB ({kind}) | "
              f"{s21_db:.2f} dB | {figures['mu_min']:.4f} | {bare_figure(figures)} |")


def bare_figure(figures):
    """mu_bare_min as the post script printed it, or "left out" where it left the figure out."""
    return f"{figures['mu_bare_min']:.4f}" if "mu_bare_min" in figures else "left out"


def maximum_gain(s):
    """Maximum available gain where Rollet's K exceeds 1 and |delta| is below 1, else maximum stable gain."""
    s11, s12, s21, s22 = s["1_1"], s["1_2"], s["2_1"], s["2_2"]
    delta = abs(s11 * s22 - s12 * s21)
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + delta ** 2) / (2 * abs(s12 * s21))
    if k > 1 and delta < 1:
        return 10 * math.log10(abs(s21 / s12) * (k - math.sqrt(k * k - 1))), "MAG"
    return 10 * math.log10(abs(s21 / s12)), "MSG"


def crossings(arguments):
    """The power, stress, ladder and stability benches at the crossings of the operating ranges (Design review, S2)."""
    power = (ROOT / "benches" / "power.sp").read_text()
    stress = (ROOT / "benches" / "stress.sp").read_text()
    power_points = arguments.points or ["ss_1.62_-40", "ss_1.98_-40", "ss_1.98_125", "ff_1.62_125", "ff_1.98_125",
                                        "ss_1.62_125_bcs", "ff_1.98_-40_wcs"]

    def power_run(name):
        folder = arguments.out / "crossings" / f"power_{name}"
        simulate(power, name, folder)
        return name, post("power_post.py", folder, ["--code", "111:875", "--code", "001:175"])

    work = [lambda n=n: power_run(n) for n in power_points]
    for name, figures in run_all(arguments.jobs, work):
        print(f"power {name}: P1dB 111 {figures['p1db_111_dbm']:.3f} dBm, PAE {figures['pae_p1db_111_pct']:.2f} %, "
              f"P1dB 001 {figures['p1db_001_dbm']:.3f} dBm")

    def stress_run(name):
        folder = arguments.out / "crossings" / f"stress_{name}"
        simulate(stress, name, folder)
        return name, post("stress_post.py", folder, bench_posts()["stress"][2])

    work = [lambda n=n: stress_run(n) for n in ["ss_1.62_-40", "ff_1.62_125", "ss_1.62_125_bcs", "ff_1.98_-40_wcs"]]
    for name, figures in run_all(arguments.jobs, work):
        print(f"stress {name}: LV {figures['lv_peak_v']:.4f} V, HV {figures['hv_peak_v']:.4f} V, "
              f"rppd {figures['rppd_current_ma_per_um']:.4f} mA/um")

    def other_run(bench, name):
        folder = arguments.out / "crossings" / f"{bench}_{name}"
        simulate((ROOT / "benches" / f"{bench}.sp").read_text(), name, folder)
        return bench, name, post(f"{bench}_post.py", folder, bench_posts()[bench][2])

    work = [lambda b=b, n=n: other_run(b, n) for b in ("ladder", "stability") for n in power_points]
    for bench, name, figures in run_all(arguments.jobs, work):
        if bench == "ladder":
            print(f"ladder {name}: least step {figures['step_min_db']:.4f} dB, "
                  f"code 001 {figures['pout_001_dbm']:.3f} dBm, code 111 {figures['pout_111_dbm']:.3f} dBm")
        else:
            print(f"stability {name}: mu_min {figures['mu_min']:.4f}, mu_bare_min {bare_figure(figures)}")


def split_fingers(text):
    """The netlist with every kit MOS instance of several fingers written one instance a finger, as an extraction writes it."""
    def one(match):
        name, nets, model, width, length, fingers = match.groups()
        count = int(fingers)
        return "\n".join(f"{name}_{index} {nets} {model} w={float(width) / count:.6g}u l={length} ng=1"
                         for index in range(1, count + 1))

    split = re.sub(r"^(X\w+) (.+) (sg13_(?:lv|hv)_nmos) w=([\d.]+)u l=(\S+) ng=(\d+)$", one, text, flags=re.MULTILINE)
    left = [line for line in split.splitlines()
            if re.search(r"\bsg13_(?:lv|hv)_nmos\b", line) and not re.search(r"\bng=1$", line)]
    if left:
        raise SystemExit(f"cannot split the MOS instance '{left[0]}', which is not written as w=..u l=.. ng=N")
    return split


def device_count(texts, top="pa_stage"):
    """Kit devices under top by model, counting each instance of a subcircuit as often as it is placed."""
    inside = {}
    current = None
    for text in texts:
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                current = inside.setdefault(words[1], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "Xx":
                current.append(next(word for word in reversed(words) if "=" not in word))

    def count(name):
        totals = {}
        for model in inside[name]:
            for kind, number in (count(model).items() if model in inside else [(model, 1)]):
                totals[kind] = totals.get(kind, 0) + number
        return totals

    if top not in inside:
        raise SystemExit(f"no subcircuit {top} to count")
    return count(top)


def cost(arguments):
    """Seconds a cycle of the ladder deck, each run alone in one ngspice thread, on the stage split one device a finger."""
    stage = arguments.stage or ROOT / "blocks" / "pa_stage" / "pa_stage.spice"
    folder = arguments.out / "cost"
    folder.mkdir(parents=True, exist_ok=True)
    split = folder / "pa_stage_split.spice"
    split.write_text(split_fingers(stage.read_text()))
    counts = device_count([path.read_text() for path in CELL_NETLISTS] + [split.read_text()])
    mos = sum(number for model, number in counts.items() if model.startswith("sg13_"))
    print(f"{stage} split one device a finger: {mos} MOS devices, "
          + ", ".join(f"{number} {model}" for model, number in sorted(counts.items())))

    deck = with_parameters((ROOT / "benches" / "ladder.sp").read_text(), parameter_values(arguments.set))
    cycles = len(LADDER) * int(re.search(r"^\.param cycles=(\d+)$", deck, re.MULTILINE).group(1))
    for name in arguments.points or ["tt"]:
        start = time.perf_counter()
        simulate(deck, name, folder / name, split)
        seconds = time.perf_counter() - start
        print(f"cost {name}: {seconds:.1f} s for {cycles} cycles, {seconds / cycles:.3f} s a cycle")


def stability_leasts(folder):
    """The least of each column that the stability deck wrote, over every code, as (value, code, Hz).

    The port margins, which the post script does not print, are read here with mu. mu with the
    networks spans both bands and the bare stage's columns start at 1 GHz, as for the post script's
    mu_bare_min. A bare column that is missing or not a number there fails, as the networks' do.
    """
    sys.path.insert(0, str(ROOT / "benches"))
    import stability_post

    found = {}
    for code in stability_post.CODES:
        bands = {band: stability_post.read_band(folder, band, code) for band in stability_post.BANDS}
        high = bands["high"]
        bare = high["frequency"] >= stability_post.BARE_FROM_HZ * (1 - stability_post.FREQUENCY_TOLERANCE)
        columns = {name: (np.concatenate([bands[band][name] for band in bands]),
                          np.concatenate([bands[band]["frequency"] for band in bands]))
                   for name in stability_post.NETWORK_COLUMNS}
        for name in stability_post.BARE_COLUMNS:
            if name not in high or np.isnan(high[name][bare]).any():
                raise stability_post.PostError(f"code {code}: the high band's column {name} is missing "
                                               f"or not a number from 1 GHz")
        columns.update({name: (high[name][bare], high["frequency"][bare]) for name in stability_post.BARE_COLUMNS})
        for name, (values, frequencies) in columns.items():
            value, frequency = stability_post.least(values, frequencies)
            if name not in found or value < found[name][0]:
                found[name] = (value, code, frequency)
    return found


def bench_posts():
    """Each bench of the stage's configuration with the options of its post script."""
    with open(CONFIGURATION, "rb") as stream:
        benches = tomllib.load(stream).get("bench", [])
    posts = {}
    for entry in benches:
        words = shlex.split(entry["post"])
        if len(words) < 2 or not re.fullmatch(r"benches/\w+_post\.py", words[1]):
            raise SystemExit(f"the bench {entry['name']} has a post command that runs no script of benches/")
        posts[entry["name"]] = (Path(entry["deck"]).stem, words[1].split("/")[1], words[2:])
    return posts


def bench(arguments):
    """Stage benches as signoff runs them, at the CI corners, the stress points or the given points."""
    posts = bench_posts()
    unknown = [name for name in arguments.bench if name not in posts]
    if not arguments.bench or unknown:
        raise SystemExit(f"name benches with --bench from {', '.join(posts)}" + (f", not {', '.join(unknown)}" if unknown else ""))

    values = parameter_values(arguments.set)

    def one(name, point, sample):
        deck, script, options = posts[name]
        folder = arguments.out / "bench" / name / (f"{point}_sample_{sample}" if sample else point)
        text = with_parameters((ROOT / "benches" / f"{deck}.sp").read_text(), values)
        simulate(text, point, folder, sample=sample)
        if name != "stability":
            return name, point, sample, post(script, folder, options, point)
        try:
            figures = post(script, folder, options, point)
        except SystemExit as error:
            print(f"stability {point}: {error}", file=sys.stderr)
            figures = {}
        for column, (value, code, frequency) in stability_leasts(folder).items():
            figures[f"least_{column}"] = value
            print(f"stability {point}: least {column} {value:.6g} for code {code} at {frequency:.6g} Hz")
        return name, point, sample, figures

    work = []
    for name in arguments.bench:
        if name == "power_mc":
            work += [lambda n=name, s=s: one(n, "tt", s) for s in range(1, arguments.samples + 1)]
        else:
            points = arguments.points or (STRESS_POINTS if name == "stress" else list(CORNERS))
            work += [lambda n=name, p=p: one(n, p, None) for p in points]
    for name, point, sample, figures in run_all(arguments.jobs, work):
        where = f"{point} sample {sample}" if sample else point
        print(f"{name} {where}: " + ", ".join(f"{figure} {value:.6g}" for figure, value in figures.items()))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("study", choices=["cascode", "settling", "hold", "sweep", "stress", "network", "crossings", "bench", "cost"])
    parser.add_argument("--points", nargs="*", help="corners, or PROCESS_VDD_TEMP such as ff_1.98_-40")
    parser.add_argument("--bench", action="append", default=[], help="with study bench: a bench of signoff/pa_stage.toml")
    parser.add_argument("--samples", type=int, default=5, help="with study bench: mismatch samples of power_mc")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="with study bench or cost: a .param of the decks set to another value, such as timestep=4p")
    parser.add_argument("--ladder-cycles", type=int, help="with study stress: also run the ladder at this many cycles")
    parser.add_argument("--cells", choices=["schematic", "extracted", "stage"], default="schematic",
                        help="the power cells' schematics, their netlists from signoff extract (the hybrid), or the "
                             "whole extracted stage")
    parser.add_argument("--netlist", type=Path, help="a netlist of the whole extracted stage, used in place of "
                                                       "extracting it")
    parser.add_argument("--spice-options", help="ngspice options of every run in place of the configuration's [spice] options")
    parser.add_argument("--stage", type=Path, help="with study cost: a stage netlist in place of the drawn schematic")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side, one thread each")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "study")
    arguments = parser.parse_args()
    arguments.out = arguments.out.resolve()
    global CELL_NETLISTS, SPICE_OPTIONS, EXTRACTED_STAGE
    if arguments.netlist:
        EXTRACTED_STAGE = stage_netlist(arguments.netlist, arguments.cells)
        CELL_NETLISTS = [EXTRACTED_STAGE]
    else:
        CELL_NETLISTS = cell_netlists(arguments.cells)
    if arguments.spice_options is not None:
        SPICE_OPTIONS = arguments.spice_options
    globals()[arguments.study](arguments)


if __name__ == "__main__":
    main()
