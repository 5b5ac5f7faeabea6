"""Data files and ngspice decks for the tests of the power and stress post scripts."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^(\w+) = (\S+)$")
FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
LOAD_OHM = 50.0

def printed_figures(out):
    """The figures that a post script printed, where every line of its output must be one."""
    figures = {}
    for line in out.splitlines():
        match = FIGURE.match(line)
        assert match, f"stray line on stdout: {line}"
        figures[match.group(1)] = float(match.group(2))
    return figures


# Sample steps repeat this pattern of factors, so that no two neighbouring steps are equal.
STEP_FACTORS = (0.6, 1.4, 0.9, 1.1, 0.75, 1.25)

# Supply of the synthetic power files, with ripple in phase on both so that the mean of the
# product differs from the product of the means by SUPPLY_RIPPLE * CURRENT_RIPPLE / 2.
SUPPLY_V = 1.8
SUPPLY_RIPPLE = 0.1
CURRENT_RIPPLE = 0.01


def uneven_times(stop, step=1e-12):
    factors = np.resize(STEP_FACTORS, int(stop / step) + len(STEP_FACTORS))
    times = np.concatenate(([0.0], np.cumsum(factors * step)))
    return np.append(times[times < stop - 0.1 * step], stop)


def sine(time, offset, amplitude, degrees=0.0):
    return offset + amplitude * np.sin(2 * math.pi * FREQUENCY * time + math.radians(degrees))


def write_table(path, columns):
    """Write columns {name: values}, time first, as ngspice's wrdata does with wr_vecnames."""
    names = list(columns)
    lines = [" " + "".join(f"{name:<23}" for name in names)]
    for row in zip(*columns.values()):
        lines.append("".join(f"{value: .15e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def mean_supply_w(idd_a):
    return SUPPLY_V * idd_a + SUPPLY_RIPPLE * CURRENT_RIPPLE / 2


def power_columns(pin_dbm, amplitudes, idd_a, cycles=5, settle=1.5, degrees=40.0, drift_db=None):
    """A staircase of steps of cycles periods each, whose load voltage is a sine of the step's amplitude.

    The first half period of each step carries settle times the amplitude, which the two windows of
    two periods at the end of a step of five never see. drift_db gives each step an amplitude that
    grows exponentially up to the step's at its end, so that its last window of two periods reads a
    gain that many dB above the window before.
    """
    hold = cycles * PERIOD
    time = uneven_times(len(pin_dbm) * hold)
    index = np.minimum(np.floor(time / hold).astype(int), len(pin_dbm) - 1)
    into = time - index * hold
    drift = np.asarray(drift_db if drift_db is not None else [0.0] * len(pin_dbm), dtype=float)[index]
    ramp = 10 ** (drift * (into - hold) / (2 * PERIOD) / 20)
    amplitude = np.asarray(amplitudes, dtype=float)[index] * np.where(into < PERIOD / 2, settle, 1.0) * ramp
    return {
        "time": time,
        "vout": sine(time, 0.0, 1.0, degrees) * amplitude,
        "pin_dbm": np.asarray(pin_dbm, dtype=float)[index],
        "idd": sine(time, np.asarray(idd_a, dtype=float)[index], CURRENT_RIPPLE),
        "vsupply": sine(time, SUPPLY_V, SUPPLY_RIPPLE),
    }


def amplitude_for(pout_dbm):
    return math.sqrt(2 * LOAD_OHM * 10 ** ((pout_dbm - 30) / 10))


def power_file(folder, code, pin_dbm, gain_db, idd_a=None, **options):
    amplitudes = [amplitude_for(pin + gain) for pin, gain in zip(pin_dbm, gain_db)]
    idd_a = idd_a or [0.02] * len(pin_dbm)
    return write_table(Path(folder) / f"power_{code}.txt", power_columns(pin_dbm, amplitudes, idd_a, **options))


def rated_deck(folder, *lines, name="stress.sp"):
    """A deck of these lines under a title line, as a bench deck that holds the rated drive."""
    path = Path(folder) / name
    path.write_text("\n".join(["* rated drive", *lines, ".end"]) + "\n")
    return path


def stress_columns(devices, cycles=6.0):
    """Terminal voltages of devices {prefix: {terminal: (offset, amplitude, degrees)}}."""
    time = uneven_times(cycles * PERIOD)
    columns = {"time": time}
    for prefix, terminals in devices.items():
        for terminal in "dgs":
            columns[f"{prefix}_{terminal}"] = sine(time, *terminals[terminal])
    return columns


def stress_file(folder, code, devices, cycles=6.0):
    return write_table(Path(folder) / f"stress_{code}.txt", stress_columns(devices, cycles))


def rppd_columns(currents, cycles=6.0):
    """Body currents of resistors {column: (offset, amplitude, degrees)} in A."""
    time = uneven_times(cycles * PERIOD)
    return {"time": time, **{name: sine(time, *current) for name, current in currents.items()}}


def rppd_file(folder, code, currents, cycles=6.0):
    return write_table(Path(folder) / f"rppd_{code}.txt", rppd_columns(currents, cycles))


def gates_file(folder, code, rfin, gates, cycles=6.0, harmonic=0.0):
    """RFIN and the cells' gates {cell: (offset, amplitude, degrees)} in V, each with a second harmonic
    of harmonic V, which the carrier's amplitude must leave out."""
    time = uneven_times(cycles * PERIOD)
    second = harmonic * np.sin(4 * math.pi * FREQUENCY * time)
    columns = {"time": time, "rfin": sine(time, *rfin) + second}
    columns.update({f"gate{cell}": sine(time, *gate) + second for cell, gate in gates.items()})
    return write_table(Path(folder) / f"gates_{code}.txt", columns)


def rms_of_sine(offset, amplitude):
    return math.sqrt(offset ** 2 + amplitude ** 2 / 2)


def run_deck(deck, folder, name="run.sp"):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    folder = Path(folder)
    (folder / name).write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=300)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise RuntimeError(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
    return result.stdout


# Hard clipper

POWER_DECK = Path(__file__).resolve().parents[2] / "benches" / "power.sp"

# A limit of 2 V puts the clipper's compression at 6.0 dBm of input, among the bench's 1 dB steps.
CLIPPER = {"gain": 4.0, "limit_v": 2.0, "supply_v": 1.8, "supply_ohm": 36.0}


def sweep_lines(text):
    """The parameters of a power deck, its source and sweep for code 111 and its transient."""
    parameters = [line for line in text.split(".subckt", 1)[0].splitlines() if line.startswith(".param ")]
    return parameters + [line for line in text.splitlines() if re.match(r"(Bstep|Bpin|Bsource|Rsource|\.tran) ", line)]


def clipper_deck(gain, limit_v, supply_v, supply_ohm):
    """The power bench's sweep into 50 ohm, an ideal clipper of the input voltage and a resistive supply."""
    lines = ["* hard clipper against its closed form", *sweep_lines(POWER_DECK.read_text()),
             f".param gain={gain:g} vc={limit_v:g}",
             ".options reltol=1e-6",
             "Rinput port_in 0 50",
             "Bclip out 0 V = max(-vc, min(vc, gain*v(port_in)))",
             "Rload out 0 50",
             f"Vdd vdd 0 dc {supply_v:g}",
             f"Rsupply vdd 0 {supply_ohm:g}",
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15", "run",
             "let vout = v(out)", "let idd = -i(Vdd)", "let vsupply = v(vdd)",
             "wrdata power_111.txt vout pin_dbm idd vsupply", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clipped_fundamental(amplitude, limit):
    """Fundamental of a sine of this amplitude clipped at +-limit."""
    if amplitude <= limit:
        return amplitude
    ratio = limit / amplitude
    return 2 * amplitude / math.pi * (math.asin(ratio) + ratio * math.sqrt(1 - ratio * ratio))


def clipper_point(pin_dbm, gain, limit_v):
    """Output power in dBm of the clipper for an available input power in dBm."""
    emf = math.sqrt(8 * LOAD_OHM * 10 ** ((pin_dbm - 30) / 10))
    fundamental = clipped_fundamental(gain * emf / 2, limit_v)
    return 10 * math.log10(fundamental ** 2 / (2 * LOAD_OHM)) + 30


def clipper_compression(gain, limit_v):
    """Input and output power in dBm where the clipper's gain is 1 dB below its small-signal gain, by bisection."""
    small_signal_db = 20 * math.log10(gain)
    low, high = -30.0, 30.0
    for _ in range(200):
        middle = (low + high) / 2
        if clipper_point(middle, gain, limit_v) - middle > small_signal_db - 1:
            low = middle
        else:
            high = middle
    return low, clipper_point(low, gain, limit_v)


# Known sines on the stress probes

STRESS_SOURCES = {
    "lv1": {"d": (1.0, 0.5, 0), "g": (0.5, 0.2, 180), "s": (0.0, 0.0, 0)},
    "hv1": {"d": (2.0, 0.8, 0), "g": (0.6, 0.3, 180), "s": (1.0, 0.0, 0)},
}


def stress_deck(code="111", cycles=7.2):
    sources = []
    for prefix, terminals in STRESS_SOURCES.items():
        for terminal, (offset, amplitude, degrees) in terminals.items():
            sources.append(f"V{prefix}{terminal} {prefix}_{terminal} 0 SIN({offset:g} {amplitude:g} "
                           f"{FREQUENCY:.10g} 0 0 {degrees:g})")
    nodes = " ".join(f"{prefix}_{terminal}" for prefix in STRESS_SOURCES for terminal in "dgs")
    return f"""* stress probes against known sines
{chr(10).join(sources)}
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 1p {cycles / FREQUENCY:.10g} 0 1p
wrdata stress_{code}.txt {nodes}
.endc
.end
"""
