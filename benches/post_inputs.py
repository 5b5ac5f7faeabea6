"""Table reader, option types and entry shared by the bench post scripts."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


# A run may fall short of its window by this fraction of a period, for rounding of the sample times,
# and the window is then cut to it.
WINDOW_SLACK = 1e-6


class PostError(Exception):
    pass


class TableError(PostError):
    pass


def read_table(path, scale="time", loose=()):
    """All columns of a wrdata file by name, refusing a line that does not parse or a scale that does not rise.

    A value of a column named in loose that is not a finite number reads as NaN, for the caller to judge.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    if not lines or not lines[0].split():
        raise TableError(f"{path} is empty")

    header = lines[0].split()
    if header[0] != scale:
        raise TableError(f"{path} begins with the column {header[0]}, not {scale}")
    if len(set(header)) != len(header):
        raise TableError(f"{path} names a column twice")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise TableError(f"{path} line {number} holds {len(fields)} values where the header names {len(header)}")
        row = []
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                if name not in loose:
                    raise TableError(f"{path} line {number} holds a value that is not a number") from None
                value = math.nan
            if not math.isfinite(value):
                if name not in loose:
                    raise TableError(f"{path} line {number} holds a value that is not finite")
                value = math.nan
            row.append(value)
        rows.append(row)
    if not rows:
        raise TableError(f"{path} holds no samples")

    data = np.array(rows)
    back = np.nonzero(np.diff(data[:, 0]) <= 0)[0]
    if back.size:
        raise TableError(f"{path} line {back[0] + 3} does not advance in {scale}")
    return {name: data[:, index] for index, name in enumerate(header)}


def positive(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def whole(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a whole number of at least 1")
    return value


def window_start(time, frequency, cycles):
    """Start of the last cycles of a run, refusing a run shorter than them."""
    period = 1 / frequency
    start = time[-1] - cycles * period
    if start < time[0] - WINDOW_SLACK * period:
        raise PostError(f"the run lasts {(time[-1] - time[0]) / period:.3f} periods, "
                        f"shorter than the window of {cycles} periods")
    return max(start, time[0])


def run(script, parse, measure, argv=None):
    """Measure the run's folder and print its figures, or print why it cannot be measured and return 1."""
    try:
        options = parse(argv)
    except SystemExit as stop:
        return stop.code
    try:
        folder = options.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PostError("no folder given, by --dir or SIGNOFF_DIR")
        figures = [(name, float(value)) for name, value in measure(options, Path(folder))]
        for name, value in figures:
            if not math.isfinite(value):
                raise PostError(f"{name} is {value}")
    except (PostError, OSError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.10g}")
    return 0
