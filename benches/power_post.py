"""Output 1 dB compression point of the power bench, read from its stepped-drive transient runs.

Each code's run holds a staircase of available input power. We take the fundamental of the load
voltage and the mean supply power over the last whole periods of each step, and interpolate the
figures of the sweep at the point where the gain has fallen 1 dB below that of the first step.
Each step up to the first one past that point must have settled, so its gain over the last window
may differ from that over the window before by no more than REFERENCE_SETTLING_DB for the first step
and STEP_SETTLING_DB for the others.
We also print the rated drive of the stress and ladder decks less the input 1 dB compression
point of code 111, and the greatest supply current per um of enabled LV width over the codes,
which rows of our own configuration hold.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# The shared table reader lies beside this script, which signoff runs by its path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import post_inputs  # noqa: E402
from post_inputs import WINDOW_SLACK, PostError, positive, whole  # noqa: E402

COLUMNS = ("time", "vout", "pin_dbm", "idd", "vsupply")
STEP_TOLERANCE_DB = 1e-6
COMPRESSION_DB = 1.0

# Greatest change of a step's gain between its last two windows. The common-source bias settles
# under drive over tens of cycles, and the reference gain sets the 1 dB target of every step, so
# the reference is held to the tighter bound.
REFERENCE_SETTLING_DB = 0.01
STEP_SETTLING_DB = 0.02

# Rated drive of the decks and the code whose input 1 dB point it is measured from
RATED_PARAMETER = "rated_dbm"
RATED_CODE = "111"
PLAIN_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


@dataclass
class Step:
    pin_dbm: float
    pout_dbm: float
    pae_pct: float
    idd_a: float
    settling_db: float = 0.0

    @property
    def gain_db(self):
        return self.pout_dbm - self.pin_dbm


def read_table(path, names):
    """The named columns of a wrdata file."""
    table = post_inputs.read_table(path)
    missing = [name for name in names if name not in table]
    if missing:
        raise PostError(f"{path} has no column {', '.join(missing)}")
    return {name: table[name] for name in names}

def trapezoid(values, time):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2)


def window(time, columns, start, stop=None):
    """Samples from start to stop, by default the last time, with the points at both ends interpolated."""
    if stop is None:
        stop = time[-1]
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = [np.concatenate(([np.interp(start, time, column)], column[inside], [np.interp(stop, time, column)]))
              for column in columns]
    return times, values


def fundamental_amplitude(time, voltage, frequency, start, stop=None):
    times, (values,) = window(time, [voltage], start, stop)
    duration = times[-1] - times[0]
    phase = 2 * math.pi * frequency * (times - times[0])
    cosine = 2 / duration * trapezoid(values * np.cos(phase), times)
    sine = 2 / duration * trapezoid(values * np.sin(phase), times)
    return math.hypot(cosine, sine)


def window_mean(time, values, start):
    times, (values,) = window(time, [values], start)
    return trapezoid(values, times) / (times[-1] - times[0])


def split_steps(pin_dbm):
    """Index ranges of the runs of equal input power, each as (first, last + 1)."""
    steps = []
    first = 0
    for index in range(1, len(pin_dbm)):
        if abs(pin_dbm[index] - pin_dbm[first]) > STEP_TOLERANCE_DB:
            steps.append((first, index))
            first = index
    steps.append((first, len(pin_dbm)))
    return steps


def measure_steps(table, frequency, load_ohm, cycles):
    period = 1 / frequency
    steps = []
    for number, (first, stop) in enumerate(split_steps(table["pin_dbm"]), start=1):
        time = table["time"][first:stop]
        start = time[-1] - cycles * period
        if start - cycles * period < time[0] - WINDOW_SLACK * period:
            raise PostError(f"step {number} lasts {(time[-1] - time[0]) / period:.3f} periods, "
                            f"shorter than the two windows of {cycles} periods that show whether it has settled")
        before = max(start - cycles * period, time[0])

        amplitude = fundamental_amplitude(time, table["vout"][first:stop], frequency, start)
        earlier = fundamental_amplitude(time, table["vout"][first:stop], frequency, before, start)
        pout = amplitude ** 2 / (2 * load_ohm)
        supply = table["vsupply"][first:stop] * table["idd"][first:stop]
        pdc = window_mean(time, supply, start)
        idd = window_mean(time, table["idd"][first:stop], start)
        pin_dbm = float(table["pin_dbm"][first])
        pin = 10 ** ((pin_dbm - 30) / 10)
        if pout <= 0 or earlier <= 0:
            raise PostError(f"step {number} has no output at the fundamental")
        if pdc <= 0:
            raise PostError(f"step {number} draws {pdc:.6g} W from the supply, so it has no PAE")
        steps.append(Step(pin_dbm, 10 * math.log10(pout) + 30, 100 * (pout - pin) / pdc, idd,
                          20 * math.log10(amplitude / earlier)))
    return steps


def compression_point(steps):
    """Interpolate the sweep at the first fall of the gain to 1 dB below that of the first step.

    Returns the point and the number of steps that it rests on, up to the first one past it.
    """
    if len(steps) < 2:
        raise PostError(f"a sweep needs at least two steps, and this one holds {len(steps)}")
    target = steps[0].gain_db - COMPRESSION_DB
    for count, (before, after) in enumerate(zip(steps, steps[1:]), start=2):
        if after.gain_db <= target:
            # Where the reference lies further below the first swept step than the steps lie apart,
            # a crossing before that step is not resolved and would be read off a line across the jump
            jump = len(steps) > 2 and steps[1].pin_dbm - steps[0].pin_dbm > steps[2].pin_dbm - steps[1].pin_dbm + 1e-9
            if count == 2 and jump:
                raise PostError(f"the gain is already {steps[0].gain_db - after.gain_db:.4f} dB down at the first "
                                f"swept step, {after.pin_dbm:.2f} dBm, so the sweep starts past the 1 dB compression point")
            fraction = (target - before.gain_db) / (after.gain_db - before.gain_db)
            point = Step(*(getattr(before, name) + fraction * (getattr(after, name) - getattr(before, name))
                           for name in ("pin_dbm", "pout_dbm", "pae_pct", "idd_a")))
            return point, count
    least = min(step.gain_db for step in steps)
    raise PostError(f"the gain falls by at most {steps[0].gain_db - least:.4f} dB, "
                    f"so the sweep does not reach the 1 dB compression point")


def check_settling(steps, count):
    """Fail on the step among the first count whose gain moves most past its bound between its last two windows."""
    bounds = [REFERENCE_SETTLING_DB] + [STEP_SETTLING_DB] * (count - 1)
    excess, number, step, bound = max((abs(step.settling_db) - bound, number, step, bound)
                                      for number, (step, bound) in enumerate(zip(steps, bounds), start=1))
    if excess > 0:
        raise PostError(f"step {number}'s gain moves by {step.settling_db:+.4f} dB between its last "
                        f"two windows, more than the {bound} dB of a settled step")


def deck_statements(text):
    """Logical lines of a deck, without comments and without the first line, which ngspice takes as the title."""
    statements = []
    for line in text.splitlines()[1:]:
        line = re.split(r";|(?:^|\s)(?:\$|//)", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def rated_drive(deck):
    """The rated drive in dBm, which the deck must set once, on a .param line, as a plain number."""
    try:
        text = Path(deck).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PostError(f"cannot read {deck}: {error}") from None

    settings = [(statement, match.group(1)) for statement in deck_statements(text)
                for match in re.finditer(rf"(?<!\w){RATED_PARAMETER}\s*=(?!=)\s*(\S*)", statement, re.IGNORECASE)]
    if not settings:
        raise PostError(f"{deck} does not set {RATED_PARAMETER}")
    if len(settings) > 1:
        raise PostError(f"{deck} sets {RATED_PARAMETER} {len(settings)} times, where one .param line must set it")
    statement, value = settings[0]
    if not re.match(r"\.param\s", statement, re.IGNORECASE):
        raise PostError(f"{deck} sets {RATED_PARAMETER} outside a .param line, in: {statement}")

    # ngspice reads 5.9m as 0.0059 and ignores letters it does not know, so only a plain number is
    # taken, to be sure the value read here is the one the simulation used.
    if not (PLAIN_NUMBER.fullmatch(value) and math.isfinite(float(value))):
        raise PostError(f"{deck} sets {RATED_PARAMETER} to {value!r}, which is not a plain number of dBm")
    return float(value)


def code_width(text):
    match = re.fullmatch(r"([01]{3}):(.+)", text)
    try:
        width = float(match.group(2)) if match else math.nan
    except ValueError:
        width = math.nan
    if not (math.isfinite(width) and width > 0):
        raise argparse.ArgumentTypeError(f"{text!r} is not CODE:WIDTH_UM with a three-bit code and a positive width")
    return match.group(1), width


def arguments(argv):
    parser = argparse.ArgumentParser(description="Prints the 1 dB compression point of each code of the power bench.")
    parser.add_argument("--dir", help="folder of the run, by default $SIGNOFF_DIR")
    parser.add_argument("--frequency", type=positive, default=2.4e9, help="carrier in Hz")
    parser.add_argument("--load-ohm", type=positive, default=50.0)
    parser.add_argument("--window-cycles", type=whole, default=2)
    parser.add_argument("--code", type=code_width, action="append", required=True, metavar="CODE:WIDTH_UM",
                        help="a code and its enabled LV gate width in um, once for each code")
    parser.add_argument("--rated-drive", type=Path, action="append", metavar="DECK",
                        help=f"deck driven at the rated drive, once for each, whose {RATED_PARAMETER} less "
                             f"pin_p1db_{RATED_CODE}_dbm is printed as rated_drive_margin_db")
    return parser.parse_args(argv)


def measure(options, folder):
    codes = [code for code, _ in options.code]
    if len(set(codes)) != len(codes):
        raise PostError("a code is given twice")
    if options.rated_drive is not None and RATED_CODE not in codes:
        raise PostError(f"--rated-drive needs code {RATED_CODE} among the codes")

    if options.rated_drive is not None:
        rated = {deck: rated_drive(deck) for deck in options.rated_drive}
        if len(set(rated.values())) > 1:
            raise PostError("the decks set different rated drives: "
                            + ", ".join(f"{deck} {dbm:.10g} dBm" for deck, dbm in rated.items()))
        rated_dbm = next(iter(rated.values()))

    figures = []
    currents = {}
    for code, width in options.code:
        path = folder / f"power_{code}.txt"
        table = read_table(path, COLUMNS)
        try:
            steps = measure_steps(table, options.frequency, options.load_ohm, options.window_cycles)
            for number, step in enumerate(steps, start=1):
                print(f"code {code} step {number}: pin {step.pin_dbm:.4f} dBm, pout {step.pout_dbm:.4f} dBm, "
                      f"gain {step.gain_db:.4f} dB, pae {step.pae_pct:.3f} %, settling {step.settling_db:+.4f} dB",
                      file=sys.stderr)
            point, count = compression_point(steps)
            check_settling(steps, count)
        except PostError as error:
            raise PostError(f"{path}: {error}") from None
        currents[code] = point.idd_a * 1e3 / width
        figures += [(f"p1db_{code}_dbm", point.pout_dbm), (f"pin_p1db_{code}_dbm", point.pin_dbm),
                    (f"gain_{code}_db", steps[0].gain_db), (f"pae_p1db_{code}_pct", point.pae_pct),
                    (f"idd_max_{code}_ma_per_um", currents[code])]
        if code == RATED_CODE:
            rated_pin_dbm = point.pin_dbm

    greatest = max(currents, key=currents.get)
    figures.append(("idd_max_ma_per_um", currents[greatest]))
    print(f"greatest current {currents[greatest]:.6g} mA per um, at code {greatest}", file=sys.stderr)
    if options.rated_drive is not None:
        figures.append(("rated_drive_margin_db", rated_dbm - rated_pin_dbm))
    return figures


def main(argv=None):
    return post_inputs.run("power_post", arguments, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
