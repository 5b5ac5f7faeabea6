"""Least mu factor of the stability bench, read from the two sweeps that its deck writes for each code.

mu of the stage between the bench networks is the binding figure, and the run fails where 1 - |S11|^2
or 1 - |S22|^2 lies within 1e-9 of zero, since mu is rounding noise there. A figure of the bare stage
that cannot be read is left out with a message and never voids the run. Each code's S-parameters
between the networks are written to a Touchstone file for the cross-check.
"""

import argparse
import itertools
import math
import sys
from pathlib import Path

import numpy as np

# The shared table reader lies beside this script, which signoff runs by its path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import post_inputs  # noqa: E402
from post_inputs import PostError  # noqa: E402

CODES = ["".join(bits) for bits in itertools.product("01", repeat=3)]

# Each band of the deck's sweep as its first and last frequency and its points a decade
BANDS = {"low": (1.0, 1e8, 20), "high": (1e8, 1e10, 100)}
FREQUENCY_TOLERANCE = 1e-9

MARGIN_FLOOR = 1e-9
# The bare row, and a figure of the stage between the networks for the datasheet, start here
BARE_FROM_HZ = 1e9
# The bare stage's figure for the datasheet below its row starts here, where the ideal bias tees are transparent
LOW_BARE_FROM_HZ = 1e7
# Each bare figure's span, from its first frequency up to but not including its last, and its label
BARE_FIGURES = {"mu_bare_min": (BARE_FROM_HZ, math.inf, "bare"),
                "mu_bare_min_low": (LOW_BARE_FROM_HZ, BARE_FROM_HZ, "bare from 10 MHz")}
NETWORK_COLUMNS = ("mu", "input_margin", "output_margin")
BARE_COLUMNS = ("mu_bare", "bare_input_margin", "bare_output_margin")
S_COLUMNS = ("s11_re", "s11_im", "s21_re", "s21_im", "s12_re", "s12_im", "s22_re", "s22_im")


def read_band(folder, band, code):
    """A band's table, where a bare column may be missing and a bare value that is not a number reads as NaN."""
    path = Path(folder) / f"stability_{band}_{code}.txt"
    table = post_inputs.read_table(path, scale="frequency", loose=BARE_COLUMNS)
    missing = [name for name in NETWORK_COLUMNS + S_COLUMNS if name not in table]
    if missing:
        raise PostError(f"{path} has no column {', '.join(missing)}")

    grid = band_grid(band)
    frequency = table["frequency"]
    if len(frequency) != len(grid):
        raise PostError(f"{path} holds {len(frequency)} points where the {band} band has {len(grid)}")
    off = np.nonzero(np.abs(frequency / grid - 1) > FREQUENCY_TOLERANCE)[0]
    if off.size:
        raise PostError(f"{path} has a point at {frequency[off[0]]:.10g} Hz where the {band} band's grid "
                        f"of {BANDS[band][2]} points a decade has {grid[off[0]]:.10g} Hz")
    return table


def band_grid(band):
    first, last, per_decade = BANDS[band]
    count = round(math.log10(last / first) * per_decade) + 1
    return first * 10 ** (np.arange(count) / per_decade)


def span(frequency, first, last=math.inf):
    """Points from first up to but not including last, where a point within the tolerance of either is at it."""
    return (frequency >= first * (1 - FREQUENCY_TOLERANCE)) & (frequency < last * (1 - FREQUENCY_TOLERANCE))


def check_margins(table, band, code):
    """Fail the first point where a port margin of the stage between the networks lies within MARGIN_FLOOR of zero."""
    for name in NETWORK_COLUMNS[1:]:
        values = table[name]
        near = np.nonzero(np.abs(values) < MARGIN_FLOOR)[0]
        if near.size:
            raise PostError(f"code {code}, {band} band with the networks: {name} is {values[near[0]]:.6g} at "
                            f"{table['frequency'][near[0]]:.6g} Hz, within {MARGIN_FLOOR:g} of zero, "
                            f"where mu is rounding noise")


def bare_fault(table, band, select):
    """Why the bare columns cannot be read at the selected points of a band, or None."""
    missing = [name for name in BARE_COLUMNS if name not in table]
    if missing:
        first = table["frequency"][select][0]
        return f"the {band} band has no column {missing[0]} to read from {first:.6g} Hz"
    for index in np.nonzero(select)[0]:
        frequency = table["frequency"][index]
        for name in BARE_COLUMNS:
            value = table[name][index]
            if math.isnan(value):
                return f"{name} is not a number at {frequency:.6g} Hz"
            if name != "mu_bare" and abs(value) < MARGIN_FLOOR:
                return (f"{name} is {value:.6g} at {frequency:.6g} Hz, within {MARGIN_FLOOR:g} of zero, "
                        f"where mu is rounding noise")
    return None


def bare_least(bands, first, last):
    """Least bare mu from first to last over both bands as (mu, Hz, None), or (None, None, why it cannot be read)."""
    values, frequencies = [], []
    for band, table in bands.items():
        select = span(table["frequency"], first, last)
        if not select.any():
            continue
        fault = bare_fault(table, band, select)
        if fault:
            return None, None, fault
        values.append(table["mu_bare"][select])
        frequencies.append(table["frequency"][select])
    return (*least(np.concatenate(values), np.concatenate(frequencies)), None)


def least(values, frequencies):
    index = int(np.argmin(values))
    return float(values[index]), float(frequencies[index])


def write_touchstone(path, bands):
    """The stage between the networks over both bands, without the second copy of the shared point."""
    low, high = bands["low"], bands["high"]
    rows = [(low, index) for index in range(len(low["frequency"]) - 1)]
    rows += [(high, index) for index in range(len(high["frequency"]))]
    lines = ["! S-parameters of the stage between the bench networks, written by benches/stability_post.py",
             "# Hz S RI R 50"]
    for table, index in rows:
        values = [table["frequency"][index]] + [table[name][index] for name in S_COLUMNS]
        lines.append(" ".join(f"{value:.17g}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def arguments(argv):
    parser = argparse.ArgumentParser(description="Prints the least mu factor of each code of the stability bench.")
    parser.add_argument("--dir", help="folder of the run, by default $SIGNOFF_DIR")
    return parser.parse_args(argv)


def measure(options, folder):
    figures = []
    network_least = []
    bare_leasts = {figure: [] for figure in BARE_FIGURES}
    for code in CODES:
        bands = {band: read_band(folder, band, code) for band in BANDS}
        for band, table in bands.items():
            check_margins(table, band, code)

        high = bands["high"]
        above = span(high["frequency"], BARE_FROM_HZ)
        mu, frequency = least(np.concatenate([bands[band]["mu"] for band in BANDS]),
                              np.concatenate([bands[band]["frequency"] for band in BANDS]))
        mu_above, frequency_above = least(high["mu"][above], high["frequency"][above])
        figures += [(f"mu_min_{code}", mu), (f"mu_min_above_1ghz_{code}", mu_above)]
        network_least.append(mu)
        found = [f"least mu {mu:.6f} at {frequency:.6g} Hz", f"above 1 GHz {mu_above:.6f} at {frequency_above:.6g} Hz"]

        # Bare figures, left out where they cannot be read
        for figure, (first, last, label) in BARE_FIGURES.items():
            mu_bare, frequency_bare, fault = bare_least(bands, first, last)
            if fault:
                print(f"stability_post: code {code}, bare stage: {fault}, so {figure}_{code} and {figure} "
                      f"are left out", file=sys.stderr)
                bare_leasts[figure].append(None)
                found.append(f"{label} left out")
                continue
            figures.append((f"{figure}_{code}", mu_bare))
            bare_leasts[figure].append(mu_bare)
            found.append(f"{label} {mu_bare:.6f} at {frequency_bare:.6g} Hz")
        print(f"code {code}: " + ", ".join(found), file=sys.stderr)
        write_touchstone(Path(folder) / f"stability_{code}.s2p", bands)

    figures.append(("mu_min", min(network_least)))
    figures += [(figure, min(values)) for figure, values in bare_leasts.items() if None not in values]
    return figures


def main(argv=None):
    return post_inputs.run("stability_post", arguments, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
