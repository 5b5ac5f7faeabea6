import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches import ladder_post
from cases import post_cases as cases

SUPPLY_V = 1.8


def ladder_file(folder, code, amplitude, idd_a=0.02, cycles=3.0):
    time = cases.uneven_times(cycles * cases.PERIOD)
    columns = {"time": time, "vout": cases.sine(time, 0.0, amplitude, 30.0),
               "idd": np.full(len(time), idd_a), "vsupply": np.full(len(time), SUPPLY_V)}
    return cases.write_table(Path(folder) / f"ladder_{code}.txt", columns)


def ladder_files(folder, steps, first_dbm=8.0):
    """All seven codes, each step of output power in dB above the code before it in ORDER."""
    pout_dbm = first_dbm + np.concatenate(([0.0], np.cumsum(steps)))
    return [ladder_file(folder, code, cases.amplitude_for(pout)) for code, pout in zip(ladder_post.ORDER, pout_dbm)]


def run(capsys, folder):
    status = ladder_post.main(["--dir", str(folder)])
    out, err = capsys.readouterr()
    return status, cases.printed_figures(out), err


def fails(capsys, folder):
    status, figures, err = run(capsys, folder)
    assert status != 0 and not figures
    assert "ladder_post: " in err
    return err


# Figures by hand

def test_power_of_each_code_by_hand(tmp_path, capsys):
    amplitudes = [0.5, 0.7, 0.9, 1.0, 1.2, 1.5, 2.0]
    idd_a = [0.010, 0.017, 0.023, 0.027, 0.033, 0.040, 0.050]
    for code, amplitude, idd in zip(ladder_post.ORDER, amplitudes, idd_a):
        ladder_file(tmp_path, code, amplitude, idd)
    status, figures, _ = run(capsys, tmp_path)

    assert status == 0
    assert len(figures) == 15
    for code, amplitude, idd in zip(ladder_post.ORDER, amplitudes, idd_a):
        # 1 V peak into 50 ohm is 10 mW, or 10 dBm
        assert figures[f"pout_{code}_dbm"] == pytest.approx(10 + 20 * math.log10(amplitude), abs=1e-4)
        assert figures[f"pdc_{code}_mw"] == pytest.approx(SUPPLY_V * idd * 1e3, rel=1e-9)
    assert figures["step_min_db"] == pytest.approx(20 * math.log10(1.0 / 0.9), abs=1e-4)


# Least step

@pytest.mark.parametrize("least", [0.099, 0.101])
def test_least_step_either_side_of_the_limit(tmp_path, capsys, least):
    ladder_files(tmp_path, [0.5, 0.4, least, 0.6, 0.3, 0.5])
    status, figures, err = run(capsys, tmp_path)
    assert status == 0
    assert figures["step_min_db"] == pytest.approx(least, abs=1e-4)
    assert f"least step {least:.4f} dB, from code 100 to code 011" in err


@pytest.mark.parametrize("steps, least, low, high", [
    ([0.2, 0.5, 0.4, 0.6, 0.3, 0.25], 0.2, "001", "010"),
    ([0.25, 0.3, 0.6, 0.4, 0.5, 0.2], 0.2, "110", "111"),
    ([0.5, 0.4, -0.05, 0.6, 0.3, 0.5], -0.05, "100", "011"),
])
def test_least_step_wherever_it_lies(tmp_path, capsys, steps, least, low, high):
    ladder_files(tmp_path, steps)
    status, figures, err = run(capsys, tmp_path)
    assert status == 0
    assert figures["step_min_db"] == pytest.approx(least, abs=1e-4)
    assert re.search(rf"from code {low} to code {high}$", err, re.MULTILINE)


# Inputs that must fail

def spoil_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def drop_column(path, name):
    table = ladder_post.read_table(path)
    del table[name]
    cases.write_table(path, table)


@pytest.mark.parametrize("spoil, message", [
    (lambda path: path.unlink(), "cannot read"),
    (lambda path: spoil_line(path, 30, "3.0e-11 0.1 0.02 1.8x"), "line 31 holds a value that is not a number"),
    (lambda path: drop_column(path, "idd"), "has no column idd"),
])
def test_garbled_input_fails(tmp_path, capsys, spoil, message):
    spoil(ladder_files(tmp_path, [0.5] * 6)[-1])
    err = fails(capsys, tmp_path)
    assert message in err and "ladder_111.txt" in err


@pytest.mark.parametrize("cycles, passes", [(2.0, True), (1.99, False)])
def test_run_shorter_than_window_fails(tmp_path, capsys, cycles, passes):
    ladder_files(tmp_path, [0.5] * 6)
    ladder_file(tmp_path, "011", 1.0, cycles=cycles)
    if passes:
        assert run(capsys, tmp_path)[0] == 0
    else:
        assert "ladder_011.txt: the run lasts 1.990 periods, shorter than the window of 2 periods" in fails(capsys, tmp_path)
