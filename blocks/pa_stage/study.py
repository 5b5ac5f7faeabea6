"""Runs of the sizing study on the stage's schematic that signoff's benches do not make.

Each study takes a bench deck of benches/ or a small deck of its own, changes only the parameters it
names, and runs it in ngspice with the kit's models at the study's points, one thread a run and one
folder a run under build/study. The post scripts of the benches read the runs, so the figures are
those that signoff would print for the same deck.
"""

import argparse
import itertools
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["pa_cell_400", "pa_cell_300", "pa_cell_175", "pa_stage"]
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
CORNERS = {"tt": ("tt", 1.8, 27), "slow": ("ss", 1.62, 125), "fast": ("ff", 1.98, -40)}
STRESS_POINTS = [f"{process}_1.98_{temp}" for process in ("tt", "ss", "ff") for temp in (-40, 125)]
STAGE_LINES = ["Vdd", "Vena", "Venb", "Venc", "Xdut", "Rtemp_p", "Rtemp_n", "Rproc"]
CODES = ["".join(bits) for bits in itertools.product("01", repeat=3)]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

CASCODE_DECK = """* cascode bias over the supply
Vdd VDD 0 {vdd}
Xbias VDD CG 0 cascode_bias
.control
dc Vdd 1.62 1.98 0.06
print v(cg)
.endc
.end
"""

STABILITY_DECK = """* mu of the stage with the bench networks, all eight codes
.param ena=1 enb=1 enc=1
{inductor}
V1 port_in 0 dc 0 ac 1 portnum 1 z0 50
{networks}
V2 port_out 0 dc 0 ac 0 portnum 2 z0 50
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
foreach a 0 1
foreach b 0 1
foreach c 0 1
alterparam ena=$a
alterparam enb=$b
alterparam enc=$c
reset
sp dec 100 1e8 1e10
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = real((1 - abs(s_1_1)^2)/(abs(s_2_2 - delta*conj(s_1_1)) + abs(s_1_2*s_2_1)))
set file = mu_{{$a}}{{$b}}{{$c}}.txt
wrdata $file mu
end
end
end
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


def header(name, title):
    process, vdd, temp, passives = point(name)
    lines = [title, f".lib cornerMOSlv.lib mos_{process}", f".lib cornerMOShv.lib mos_{process}",
             f".lib cornerRES.lib res_{passives}", f".lib cornerCAP.lib cap_{passives}", ".option seed=1",
             f".temp {temp:g}", f".param vdd={vdd:g}"]
    lines += [f".include {ROOT / 'blocks' / 'pa_stage' / cell}.spice" for cell in CELLS]
    return "\n".join(lines) + "\n"


def with_parameters(deck, values):
    """The deck with each named .param line set to a new value; a name the deck lacks is an error."""
    for name, value in values.items():
        deck, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", deck, flags=re.MULTILINE)
        if count != 1:
            raise SystemExit(f"the deck has {count} lines '.param {name}=', not one")
    return deck


def simulate(deck, name, folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    title, body = deck.split("\n", 1)
    (folder / "run.sp").write_text(header(name, title) + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=3600,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout:
        raise SystemExit(f"ngspice failed in {folder}, see run.log")
    return result.stdout


def post(script, folder, options):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script), "--dir", str(folder), *options],
                            capture_output=True, text=True, cwd=ROOT)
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
    """Stress peaks after the bench's cycles and after ten times as many."""
    deck = (ROOT / "benches" / "stress.sp").read_text()
    cycles = int(re.search(r"^\.param cycles=(\d+)$", deck, re.MULTILINE).group(1))
    names = arguments.points or ["ff_1.98_-40"]

    def one(name, count):
        folder = arguments.out / "settling" / f"{name}_{count}"
        simulate(with_parameters(deck, {"cycles": count}), name, folder)
        return name, count, post("stress_post.py", folder, [])

    work = [lambda n=n, c=c: one(n, c) for n in names for c in (cycles, 10 * cycles)]
    for name, count, figures in run_all(arguments.jobs, work):
        print(f"{name}, {count} cycles: code 111 LV {figures['lv_peak_111_v']:.4f} V, HV {figures['hv_peak_111_v']:.4f} V, "
              f"all codes LV {figures['lv_peak_v']:.4f} V, HV {figures['hv_peak_v']:.4f} V")


def hold(arguments):
    """The power bench's figures with its hold and with three times that hold."""
    deck = (ROOT / "benches" / "power.sp").read_text()
    steps = int(re.search(r"^\.param hold=(\d+)$", deck, re.MULTILINE).group(1))
    names = arguments.points or ["tt", "slow", "fast"]

    def one(name, count):
        folder = arguments.out / "hold" / f"{name}_{count}"
        simulate(with_parameters(deck, {"hold": count}), name, folder)
        return name, count, post("power_post.py", folder, ["--code", "111:875", "--code", "001:175"])

    work = [lambda n=n, c=c: one(n, c) for n in names for c in (steps, 3 * steps)]
    for name, count, figures in run_all(arguments.jobs, work):
        print(f"{name}, hold {count}: P1dB 111 {figures['p1db_111_dbm']:.3f} dBm at "
              f"{figures['pin_p1db_111_dbm']:.3f} dBm in, PAE {figures['pae_p1db_111_pct']:.2f} %, "
              f"P1dB 001 {figures['p1db_001_dbm']:.3f} dBm")


def stability(arguments):
    """Least mu from 100 MHz to 10 GHz of each code, a first look before the stability bench."""
    inductor, networks = bench_parts(["Xshunt_in", "Xseries_in", *STAGE_LINES, "Xchoke", "Cseries", "Xshunt_out"])
    deck = STABILITY_DECK.format(inductor=inductor, networks=networks)
    names = arguments.points or ["tt", "slow", "fast"]

    def one(name):
        folder = arguments.out / "stability" / name
        simulate(deck, name, folder)
        least = {}
        for code in CODES:
            rows = (folder / f"mu_{code}.txt").read_text().splitlines()[1:]
            values = [(float(mu), float(frequency)) for frequency, mu in (row.split() for row in rows)]
            if len(values) != 201:
                raise SystemExit(f"{folder}/mu_{code}.txt holds {len(values)} points, not 201")
            least[code] = min(values), min(value for value in values if value[1] >= 1e9)
        return name, least

    for name, least in run_all(arguments.jobs, [lambda n=n: one(n) for n in names]):
        for code, ((mu, frequency), (high_mu, high_frequency)) in least.items():
            print(f"{name} {code}: least mu {mu:.4f} at {frequency / 1e9:.3g} GHz, "
                  f"above 1 GHz {high_mu:.4f} at {high_frequency / 1e9:.3g} GHz")


def crossings(arguments):
    """The power and stress benches at the crossings of the operating ranges (Design review, S2)."""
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
        return name, post("stress_post.py", folder, [])

    work = [lambda n=n: stress_run(n) for n in ["ss_1.62_-40", "ff_1.62_125", "ss_1.62_125_bcs", "ff_1.98_-40_wcs"]]
    for name, figures in run_all(arguments.jobs, work):
        print(f"stress {name}: LV {figures['lv_peak_v']:.4f} V, HV {figures['hv_peak_v']:.4f} V")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("study", choices=["cascode", "settling", "hold", "stability", "crossings"])
    parser.add_argument("--points", nargs="*", help="corners, or PROCESS_VDD_TEMP such as ff_1.98_-40")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side, one thread each")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "study")
    arguments = parser.parse_args()
    globals()[arguments.study](arguments)


if __name__ == "__main__":
    main()
