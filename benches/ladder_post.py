"""Output power of the seven codes at the rated drive, read from the ladder bench's transient runs.

We take the fundamental of the load voltage and the mean supply power over the last whole periods
of each code's run, and the least rise of output power between codes taken in order of total width.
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

def read_table(path):
    table = post_inputs.read_table(path)
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise PostError(f"{path} has no column {', '.join(missing)}")
    return table


def code_power(table, frequency, load_ohm, cycles):
    """Output power in dBm and supply power in W over the last cycles of a run."""
    time = table["time"]
    start = window_start(time, frequency, cycles)
    amplitude = fundamental_amplitude(time, table["vout"], frequency, start)
    pout = amplitude ** 2 / (2 * load_ohm)
    pdc = window_mean(time, table["vsupply"] * table["idd"], start)
    if pout <= 0:
        raise PostError("the run has no output at the fundamental")
    if pdc <= 0:
        raise PostError(f"the run draws {pdc:.6g} W from the supply")
    return 10 * math.log10(pout) + 30, pdc


def least_step(pout_dbm):
    """The least rise between neighbours of ORDER, as (rise, lower code, higher code)."""
    steps = [(pout_dbm[high] - pout_dbm[low], low, high) for low, high in zip(ORDER, ORDER[1:])]
    return min(steps, key=lambda step: step[0])


def arguments(argv):
    parser = argparse.ArgumentParser(description="Prints the output power of each code of the ladder bench and its least step.")
    parser.add_argument("--dir", help="folder of the run, by default $SIGNOFF_DIR")
    parser.add_argument("--frequency", type=positive, default=2.4e9, help="carrier in Hz")
    parser.add_argument("--load-ohm", type=positive, default=50.0)
    parser.add_argument("--window-cycles", type=whole, default=2)
    return parser.parse_args(argv)


def measure(options, folder):
    figures = []
    pout_dbm = {}
    for code in ORDER:
        path = folder / f"ladder_{code}.txt"
        table = read_table(path)
        try:
            pout_dbm[code], pdc = code_power(table, options.frequency, options.load_ohm, options.window_cycles)
        except PostError as error:
            raise PostError(f"{path}: {error}") from None
        figures += [(f"pout_{code}_dbm", pout_dbm[code]), (f"pdc_{code}_mw", pdc * 1e3)]

    step, low, high = least_step(pout_dbm)
    figures.append(("step_min_db", step))
    print(f"least step {step:.4f} dB, from code {low} to code {high}", file=sys.stderr)
    return figures


def main(argv=None):
    return post_inputs.run("ladder_post", arguments, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
