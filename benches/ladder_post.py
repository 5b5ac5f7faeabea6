"""Output power of the seven codes at the rated drive, read from the ladder bench's transient runs.

We take the fundamental of the load voltage and the mean supply power and current over the last
whole periods of each code's run, and the least rise of output power between codes taken in order
of total width. The supply current is also given per um of the code's enabled LV width.
The deck reads only the load and the supply, so the bench also runs on a layout where inner nets
cannot be probed.
"""

import argparse
import math
import sys
from pathlib import Path

# The shared table reader and the power bench's transforms lie beside this script, which signoff
# runs by its path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import post_inputs  # noqa: E402
from post_inputs import PostError, positive, whole, window_start  # noqa: E402
from power_post import fundamental_amplitude, window_mean  # noqa: E402

# The codes in order of total LV width, 175, 300, 400, 475, 575, 700 and 875 times s
ORDER = ("001", "010", "100", "011", "101", "110", "111")
COLUMNS = ("time", "vout", "idd", "vsupply")
ENABLES = ("ENA", "ENB", "ENC")


def read_table(path):
    table = post_inputs.read_table(path)
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise PostError(f"{path} has no column {', '.join(missing)}")
    return table


def code_power(table, frequency, load_ohm, cycles):
    """Output power in dBm, supply power in W and supply current in A over the last cycles of a run."""
    time = table["time"]
    start = window_start(time, frequency, cycles)
    amplitude = fundamental_amplitude(time, table["vout"], frequency, start)
    pout = amplitude ** 2 / (2 * load_ohm)
    pdc = window_mean(time, table["vsupply"] * table["idd"], start)
    idd = window_mean(time, table["idd"], start)
    if pout <= 0:
        raise PostError("the run has no output at the fundamental")
    if pdc <= 0:
        raise PostError(f"the run draws {pdc:.6g} W from the supply")
    return 10 * math.log10(pout) + 30, pdc, idd


def enabled_width(code, widths):
    """LV width in um of the cells that the code's bits enable."""
    return sum(width for bit, width in zip(code, widths) if bit == "1")


def cell_widths(text):
    try:
        widths = tuple(float(word) for word in text.split(","))
    except ValueError:
        widths = ()
    if len(widths) != len(ENABLES) or not all(math.isfinite(width) and width > 0 for width in widths):
        raise argparse.ArgumentTypeError(f"{text!r} is not three positive widths in um, for {', '.join(ENABLES)}")
    return widths


def least_step(pout_dbm):
    """The least rise between neighbours of ORDER, as (rise, lower code, higher code)."""
    steps = [(pout_dbm[high] - pout_dbm[low], low, high) for low, high in zip(ORDER, ORDER[1:])]
    return min(steps, key=lambda step: step[0])


def arguments(argv):
    parser = argparse.ArgumentParser(description="Prints the output power, supply power and current density of each code of the ladder bench, and its least step.")
    parser.add_argument("--dir", help="folder of the run, by default $SIGNOFF_DIR")
    parser.add_argument("--frequency", type=positive, default=2.4e9, help="carrier in Hz")
    parser.add_argument("--load-ohm", type=positive, default=50.0)
    parser.add_argument("--window-cycles", type=whole, default=2)
    parser.add_argument("--widths", type=cell_widths, required=True, metavar="ENA_UM,ENB_UM,ENC_UM",
                        help="LV width in um of the cell that each enable turns on, in the order of the code's bits")
    return parser.parse_args(argv)


def measure(options, folder):
    figures = []
    pout_dbm = {}
    currents = {}
    for code in ORDER:
        path = folder / f"ladder_{code}.txt"
        table = read_table(path)
        try:
            pout_dbm[code], pdc, idd = code_power(table, options.frequency, options.load_ohm, options.window_cycles)
        except PostError as error:
            raise PostError(f"{path}: {error}") from None
        currents[code] = idd * 1e3 / enabled_width(code, options.widths)
        figures += [(f"pout_{code}_dbm", pout_dbm[code]), (f"pdc_{code}_mw", pdc * 1e3),
                    (f"idd_{code}_ma_per_um", currents[code])]

    step, low, high = least_step(pout_dbm)
    figures.append(("step_min_db", step))
    print(f"least step {step:.4f} dB, from code {low} to code {high}", file=sys.stderr)

    greatest = max(currents, key=currents.get)
    figures.append(("idd_max_ma_per_um", currents[greatest]))
    print(f"greatest current {currents[greatest]:.6g} mA per um, at code {greatest}", file=sys.stderr)
    return figures


def main(argv=None):
    return post_inputs.run("ladder_post", arguments, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
