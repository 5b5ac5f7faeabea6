"""Least mu factor of the stability bench, read from the two sweeps that its deck writes for each code.

The deck computes mu in double precision for the stage between the bench networks over both bands,
and for the bare stage between ideal bias tees over the high band. mu is not defined where a port
reflects all its power, so a point where 1 - |S11|^2 or 1 - |S22|^2 falls below 1e-9 fails the run.
The S-parameters of the stage between the networks are written to a Touchstone file for each code,
for the cross-check.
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
NETWORK_COLUMNS = ("mu", "input_margin", "output_margin")
BARE_COLUMNS = ("mu_bare", "bare_input_margin", "bare_output_margin")
S_COLUMNS = ("s11_re", "s11_im", "s21_re", "s21_im", "s12_re", "s12_im", "s22_re", "s22_im")


def read_band(folder, band, code):
    path = Path(folder) / f"stability_{band}_{code}.txt"
    table = post_inputs.read_table(path, scale="frequency")
    needed = NETWORK_COLUMNS + S_COLUMNS + (BARE_COLUMNS if band == "high" else ())
    missing = [name for name in needed if name not in table]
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


def check_margins(table, names, select, label, code):
    """Fail the first point where a port reflects all but less than MARGIN_FLOOR of its power."""
    for name in names:
        values = table[name][select]
        low = np.nonzero(values < MARGIN_FLOOR)[0]
        if low.size:
            frequency = table["frequency"][select][low[0]]
            raise PostError(f"code {code}, {label}: {name} is {values[low[0]]:.6g} at {frequency:.6g} Hz, "
                            f"below {MARGIN_FLOOR:g}, where mu is not defined")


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
    bare_least = []
    for code in CODES:
        bands = {band: read_band(folder, band, code) for band in BANDS}
        for band, table in bands.items():
            everywhere = np.ones(len(table["frequency"]), dtype=bool)
            check_margins(table, NETWORK_COLUMNS[1:], everywhere, f"{band} band with the networks", code)
        high = bands["high"]
        bare = high["frequency"] >= BARE_FROM_HZ * (1 - FREQUENCY_TOLERANCE)
        check_margins(high, BARE_COLUMNS[1:], bare, "bare stage", code)

        mu, frequency = least(np.concatenate([bands[band]["mu"] for band in BANDS]),
                              np.concatenate([bands[band]["frequency"] for band in BANDS]))
        mu_above, frequency_above = least(high["mu"][bare], high["frequency"][bare])
        mu_bare, frequency_bare = least(high["mu_bare"][bare], high["frequency"][bare])
        print(f"code {code}: least mu {mu:.6f} at {frequency:.6g} Hz, above 1 GHz {mu_above:.6f} at "
              f"{frequency_above:.6g} Hz, bare {mu_bare:.6f} at {frequency_bare:.6g} Hz", file=sys.stderr)
        figures += [(f"mu_min_{code}", mu), (f"mu_min_above_1ghz_{code}", mu_above),
                    (f"mu_bare_min_{code}", mu_bare)]
        network_least.append(mu)
        bare_least.append(mu_bare)
        write_touchstone(Path(folder) / f"stability_{code}.s2p", bands)

    figures += [("mu_min", min(network_least)), ("mu_bare_min", min(bare_least))]
    return figures


def main(argv=None):
    return post_inputs.run("stability_post", arguments, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
