"""Peak terminal voltages of the stage's LV and HV devices, and the RF current of its rppd, read from the
stress bench's transient runs.

Each code's run holds the drain, gate and source voltages of every probed device. We take the peaks
of |Vds|, |Vgs| and |Vgd| over the last whole periods of the run, and the greatest of each device
kind over all codes.

With --rppd NAME=WIDTH, each code's run also holds the body current of each named rppd in a file of
its own. We take its RMS over the same window, divide it by the drawn width, and give the greatest
over the resistors and codes in mA/um, for the process specification's rating of rppd.

With --off-gates, each code's run also holds RFIN and the gate of each power cell in gates_CODE.txt.
We take the amplitude of the carrier at each off cell's gate as a fraction of that at RFIN, and give
the greatest over the off cells of each code and over all codes.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# The shared table reader lies beside this script, which signoff runs by its path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import post_inputs  # noqa: E402
from post_inputs import PostError, positive, whole, window_start  # noqa: E402

CODES = ("000", "001", "010", "011", "100", "101", "110", "111")
KINDS = ("lv", "hv")
TERMINAL = re.compile(r"((lv|hv)\w*)_([dgs])")
PAIRS = (("|Vds|", "d", "s"), ("|Vgs|", "g", "s"), ("|Vgd|", "g", "d"))
WINDOW_CYCLES = 4
RPPD_WIDTH = re.compile(r"(\w+)=(.*)")
CELL_NAME = re.compile(r"\w+")

# Least carrier at RFIN in V for a ratio to mean anything; the rated drive gives about 1 V
LEAST_DRIVE = 1e-3

@dataclass
class Peak:
    kind: str
    code: str
    device: str
    pair: str
    volts: float


def devices(names):
    """Group the voltage columns by device, as {prefix: kind}, and refuse any that do not fit."""
    terminals = {}
    for name in names:
        match = TERMINAL.fullmatch(name)
        if not match:
            raise PostError(f"column {name} fits no device, as it is not lv..._d, _g or _s, or hv..._d, _g or _s")
        terminals.setdefault(match.group(1), set()).add(match.group(3))
    for prefix, found in terminals.items():
        missing = sorted(set("dgs") - found)
        if missing:
            raise PostError(f"device {prefix} has no column {', '.join(f'{prefix}_{terminal}' for terminal in missing)}")
    kinds = {prefix: prefix[:2] for prefix in terminals}
    for kind in KINDS:
        if kind not in kinds.values():
            raise PostError(f"no {kind} device is probed")
    return kinds


def window(time, values, start):
    """Samples from start to the last time, with the point at start interpolated."""
    return np.concatenate(([np.interp(start, time, values)], values[time > start]))


def device_peaks(time, nodes, start):
    """Peak of each terminal pair over the window, from the node voltages {"d": .., "g": .., "s": ..}."""
    inside = {terminal: window(time, values, start) for terminal, values in nodes.items()}
    return {pair: float(np.max(np.abs(inside[first] - inside[second]))) for pair, first, second in PAIRS}


def code_peaks(code, table, frequency, cycles):
    time = table["time"]
    kinds = devices([name for name in table if name != "time"])
    start = window_start(time, frequency, cycles)
    peaks = []
    for prefix, kind in kinds.items():
        nodes = {terminal: table[f"{prefix}_{terminal}"] for terminal in "dgs"}
        for pair, volts in device_peaks(time, nodes, start).items():
            peaks.append(Peak(kind, code, prefix, pair, volts))
    return peaks


def greatest(peaks, kind):
    chosen = None
    for peak in peaks:
        if peak.kind == kind and (chosen is None or peak.volts > chosen.volts):
            chosen = peak
    return chosen


@dataclass
class Current:
    code: str
    resistor: str
    ma_per_um: float


def rms(time, values, start):
    """RMS over the window from start to the last time, by the trapezoidal rule on the squared samples."""
    inside = time > start
    times = np.concatenate(([start], time[inside]))
    squares = window(time, values, start) ** 2
    return float(np.sqrt(np.sum((squares[1:] + squares[:-1]) * np.diff(times)) / 2 / (times[-1] - times[0])))


def rppd_widths(texts):
    """{NAME: width in um} of the NAME=WIDTH settings of --rppd, names in upper case."""
    widths = {}
    for text in texts:
        match = RPPD_WIDTH.fullmatch(text)
        if not match:
            raise PostError(f"--rppd takes NAME=WIDTH in um, not {text!r}")
        name, value = match.group(1).upper(), match.group(2)
        try:
            width = float(value)
        except ValueError:
            raise PostError(f"--rppd {text}: {value!r} is not a width in um") from None
        if not (np.isfinite(width) and width > 0):
            raise PostError(f"--rppd {text}: the width must be a positive number of um")
        if name in widths:
            raise PostError(f"--rppd gives the width of {name} twice")
        widths[name] = width
    return widths


def code_currents(code, table, widths, frequency, cycles):
    """RMS body current per um of width of each resistor in one code's table {"time": .., "xrs": ..}."""
    columns = {name.upper(): name for name in table if name != "time"}
    if len(columns) != len(table) - 1:
        raise PostError("a resistor has two columns, in upper and lower case")
    unknown = sorted(set(columns) - set(widths))
    if unknown:
        raise PostError(f"no --rppd gives the width of {', '.join(unknown)}")
    missing = sorted(set(widths) - set(columns))
    if missing:
        raise PostError(f"no column holds the current of {', '.join(missing)}, of which --rppd gives the width")
    time = table["time"]
    start = window_start(time, frequency, cycles)
    return [Current(code, name, rms(time, table[columns[name]], start) * 1e3 / width) for name, width in widths.items()]


def carrier(time, values, start, frequency):
    """Amplitude of the carrier over the window from start, by the trapezoidal rule on the product
    with a complex exponential. The window holds whole periods, so the mean and the harmonics drop out."""
    inside = time > start
    times = np.concatenate(([start], time[inside]))
    product = window(time, values, start) * np.exp(-2j * np.pi * frequency * times)
    integral = np.sum((product[1:] + product[:-1]) * np.diff(times)) / 2
    return float(2 * abs(integral) / (times[-1] - times[0]))


@dataclass
class OffGate:
    code: str
    cell: str
    ratio: float


def cell_list(text):
    """Power cells in the order of the code's bits, as --off-gates 400,300,175 names them."""
    cells = [cell for cell in re.split(r"[\s,]+", text) if cell]
    for cell in cells:
        if not CELL_NAME.fullmatch(cell):
            raise PostError(f"--off-gates: {cell!r} is not a cell name")
    if len(cells) != 3:
        raise PostError(f"--off-gates names {len(cells)} cells, one for each of a code's three bits")
    if len(set(cells)) != len(cells):
        raise PostError("--off-gates names a cell twice")
    return cells


def code_off_gates(code, table, cells, frequency, cycles):
    """Carrier at each off cell's gate as a fraction of that at RFIN, from a table with the columns
    rfin and gateCELL."""
    missing = [name for name in ["rfin"] + [f"gate{cell}" for cell in cells] if name not in table]
    if missing:
        raise PostError(f"no column {', '.join(missing)}")
    time = table["time"]
    start = window_start(time, frequency, cycles)
    drive = carrier(time, table["rfin"], start, frequency)
    if not drive >= LEAST_DRIVE:
        raise PostError(f"RFIN carries no carrier, {drive:.3g} V")
    return [OffGate(code, cell, carrier(time, table[f"gate{cell}"], start, frequency) / drive)
            for cell, bit in zip(cells, code) if bit == "0"]


def code_list(texts):
    codes = [code for text in texts for code in re.split(r"[\s,]+", text) if code]
    for code in codes:
        if not re.fullmatch(r"[01]{3}", code):
            raise PostError(f"{code!r} is not a three-bit code")
    if not codes:
        raise PostError("no code is given")
    if len(set(codes)) != len(codes):
        raise PostError("a code is given twice")
    return codes


def arguments(argv):
    parser = argparse.ArgumentParser(description="Prints the peak terminal voltages of the LV and HV devices of the stress bench.")
    parser.add_argument("--dir", help="folder of the run, by default $SIGNOFF_DIR")
    parser.add_argument("--frequency", type=positive, default=2.4e9, help="carrier in Hz")
    parser.add_argument("--window-cycles", type=whole, default=WINDOW_CYCLES)
    parser.add_argument("--codes", nargs="+", default=list(CODES), help="three-bit codes, space or comma separated")
    parser.add_argument("--rppd", action="append", default=[], metavar="NAME=WIDTH",
                        help="an rppd whose body current each code's rppd_CODE.txt holds, with its drawn width in um")
    parser.add_argument("--off-gates", metavar="CELLS",
                        help="the power cells of the code's bits in order, whose gates gates_CODE.txt holds")
    return parser.parse_args(argv)


def from_file(folder, stem, code, reader):
    """reader applied to the table of stem_CODE.txt, with the file named in any error."""
    path = folder / f"{stem}_{code}.txt"
    table = post_inputs.read_table(path)
    try:
        return reader(table)
    except PostError as error:
        raise PostError(f"{path}: {error}") from None


def measure(options, folder):
    figures = []
    every = []
    codes = code_list(options.codes)
    widths = rppd_widths(options.rppd)
    for code in codes:
        peaks = from_file(folder, "stress", code, lambda table: code_peaks(
            code, table, options.frequency, options.window_cycles))
        for kind in KINDS:
            figures.append((f"{kind}_peak_{code}_v", greatest(peaks, kind).volts))
        every += peaks

    for kind in KINDS:
        peak = greatest(every, kind)
        figures.append((f"{kind}_peak_v", peak.volts))
        print(f"{kind} peak {peak.volts:.6f} V at code {peak.code}, device {peak.device}, {peak.pair}", file=sys.stderr)

    if widths:
        currents = []
        for code in codes:
            found = from_file(folder, "rppd", code, lambda table: code_currents(
                code, table, widths, options.frequency, options.window_cycles))
            figures.append((f"rppd_current_{code}_ma_per_um", max(current.ma_per_um for current in found)))
            currents += found
        worst = max(currents, key=lambda current: current.ma_per_um)
        figures.append(("rppd_current_ma_per_um", worst.ma_per_um))
        print(f"rppd current {worst.ma_per_um:.6f} mA/um at code {worst.code}, resistor {worst.resistor}", file=sys.stderr)

    if options.off_gates is not None:
        cells = cell_list(options.off_gates)
        gates = []
        for code in codes:
            if "0" not in code:
                continue
            found = from_file(folder, "gates", code, lambda table: code_off_gates(
                code, table, cells, options.frequency, options.window_cycles))
            figures.append((f"off_gate_ratio_{code}", max(gate.ratio for gate in found)))
            gates += found
        if not gates:
            raise PostError("no code of the run has a cell off")
        worst = max(gates, key=lambda gate: gate.ratio)
        figures.append(("off_gate_ratio", worst.ratio))
        print(f"off gate {worst.ratio:.6f} of RFIN at code {worst.code}, cell {worst.cell}", file=sys.stderr)
    return figures


def main(argv=None):
    return post_inputs.run("stress_post", arguments, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
