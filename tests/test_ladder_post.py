import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches import ladder_post
from cases import post_cases as cases

SUPPLY_V = 1.8
WIDTHS = "400,300,175"


def ladder_file(folder, code, amplitude, idd_a=0.02, cycles=3.0):
    time = cases.uneven_times(cycles * cases.PERIOD)
    columns = {"time": time, "vout": cases.sine(time, 0.0, amplitude, 30.0),
               "idd": np.full(len(time), idd_a), "vsupply": np.full(len(time), SUPPLY_V)}
    return cases.write_table(Path(folder) / f"ladder_{code}.txt", columns)


def ladder_files(folder, steps, first_dbm=8.0):
    """All seven codes, each step of output power in dB above the code before it in ORDER."""
    pout_dbm = first_dbm + np.concatenate(([0.0], np.cumsum(steps)))
    return [ladder_file(folder, code, cases.amplitude_for(pout)) for code, pout in zip(ladder_post.ORDER, pout_dbm)]


def run(capsys, folder, options=("--widths", WIDTHS)):
    status = ladder_post.main(["--dir", str(folder), *options])
    out, err = capsys.readouterr()
    return status, cases.printed_figures(out), err


def fails(capsys, folder, options=("--widths", WIDTHS)):
    status, figures, err = run(capsys, folder, options)
    assert status != 0 and not figures
    assert "ladder_post: " in err or "error:" in err
    return err


def enabled_um(code, widths=WIDTHS):
    return sum(float(width) for bit, width in zip(code, widths.split(",")) if bit == "1")


# Figures by hand

@pytest.mark.parametrize("widths", [WIDTHS, "175,300,400"])
def test_figures_of_each_code_by_hand(tmp_path, capsys, widths):
    amplitudes = [0.5, 0.7, 0.9, 1.0, 1.2, 1.5, 2.0]
    idd_a = [0.010, 0.017, 0.023, 0.027, 0.033, 0.040, 0.050]
    for code, amplitude, idd in zip(ladder_post.ORDER, amplitudes, idd_a):
        ladder_file(tmp_path, code, amplitude, idd)
    status, figures, _ = run(capsys, tmp_path, ["--widths", widths])

    assert status == 0
    assert len(figures) == 23
    for code, amplitude, idd in zip(ladder_post.ORDER, amplitudes, idd_a):
        # 1 V peak into 50 ohm is 10 mW, or 10 dBm
        assert figures[f"pout_{code}_dbm"] == pytest.approx(10 + 20 * math.log10(amplitude), abs=1e-4)
        assert figures[f"pdc_{code}_mw"] == pytest.approx(SUPPLY_V * idd * 1e3, rel=1e-9)
        assert figures[f"idd_{code}_ma_per_um"] == pytest.approx(idd * 1e3 / enabled_um(code, widths), rel=1e-9)
    assert figures["step_min_db"] == pytest.approx(20 * math.log10(1.0 / 0.9), abs=1e-4)


def test_current_is_the_window_mean(tmp_path, capsys):
    # The current rises over the run, so the last two periods have a mean above that of the whole run.
    ladder_files(tmp_path, [0.5] * 6)
    path = ladder_file(tmp_path, "010", 1.0)
    table = ladder_post.read_table(path)
    table["idd"] = 0.01 + 1e7 * table["time"]
    cases.write_table(path, table)
    status, figures, _ = run(capsys, tmp_path)
    assert status == 0
    middle_s = table["time"][-1] - cases.PERIOD
    assert figures["idd_010_ma_per_um"] == pytest.approx((0.01 + 1e7 * middle_s) * 1e3 / 300, rel=1e-9)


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


# Current density

def density_files(folder, densities):
    """All seven codes at equal steps of output power, drawing the given mA per um or else 20 mA."""
    paths = ladder_files(folder, [0.5] * 6)
    for code, density in densities.items():
        ladder_file(folder, code, cases.amplitude_for(8.0 + 0.5 * ladder_post.ORDER.index(code)),
                    idd_a=density * enabled_um(code) * 1e-3)
    return paths


def test_equal_currents_give_the_narrowest_code(tmp_path, capsys):
    density_files(tmp_path, {})
    status, figures, _ = run(capsys, tmp_path)
    assert status == 0
    for code in ladder_post.ORDER:
        assert figures[f"idd_{code}_ma_per_um"] == pytest.approx(0.02 * 1e3 / enabled_um(code), rel=1e-9)
    assert figures["idd_max_ma_per_um"] == figures["idd_001_ma_per_um"]


# The row holds the figure at 0.15 mA/um, so it is printed as it lies on either side.
@pytest.mark.parametrize("density", [0.15 * (1 - 1e-6), 0.15 * (1 + 1e-6)])
def test_current_density_either_side_of_the_bound(tmp_path, capsys, density):
    density_files(tmp_path, {code: 0.05 for code in ladder_post.ORDER} | {"111": density})
    status, figures, err = run(capsys, tmp_path)
    assert status == 0
    assert figures["idd_111_ma_per_um"] == float(f"{density:.10g}")
    assert figures["idd_max_ma_per_um"] == figures["idd_111_ma_per_um"]
    assert (figures["idd_max_ma_per_um"] > 0.15) == (density > 0.15)
    assert "at code 111" in err


@pytest.mark.parametrize("first, second, greatest", [(0.12, 0.11, "011"), (0.11, 0.12, "101")])
def test_current_density_is_the_greatest_of_the_codes(tmp_path, capsys, first, second, greatest):
    density_files(tmp_path, {code: 0.05 for code in ladder_post.ORDER} | {"011": first, "101": second})
    status, figures, err = run(capsys, tmp_path)
    assert status == 0
    assert figures["idd_011_ma_per_um"] == pytest.approx(first, rel=1e-9)
    assert figures["idd_101_ma_per_um"] == pytest.approx(second, rel=1e-9)
    assert figures["idd_max_ma_per_um"] == pytest.approx(max(first, second), rel=1e-9)
    assert re.search(rf"at code {greatest}$", err, re.MULTILINE)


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


@pytest.mark.parametrize("code", ladder_post.ORDER)
def test_missing_code_fails(tmp_path, capsys, code):
    ladder_files(tmp_path, [0.5] * 6)
    (tmp_path / f"ladder_{code}.txt").unlink()
    assert f"ladder_{code}.txt" in fails(capsys, tmp_path)


@pytest.mark.parametrize("options", [
    [],
    ["--widths"],
    ["--widths", ""],
    ["--widths", "400,300"],
    ["--widths", "400,300,175,100"],
    ["--widths", "400,300,,175"],
    ["--widths", "400;300;175"],
    ["--widths", "400,wide,175"],
    ["--widths", "400,300,0"],
    ["--widths", "-400,300,175"],
    ["--widths", "400,nan,175"],
    ["--widths", "400,300,inf"],
])
def test_missing_or_garbled_widths_fail(tmp_path, capsys, options):
    ladder_files(tmp_path, [0.5] * 6)
    assert "--widths" in fails(capsys, tmp_path, options)


@pytest.mark.parametrize("cycles, passes", [(2.0, True), (1.99, False)])
def test_run_shorter_than_window_fails(tmp_path, capsys, cycles, passes):
    ladder_files(tmp_path, [0.5] * 6)
    ladder_file(tmp_path, "011", 1.0, cycles=cycles)
    if passes:
        assert run(capsys, tmp_path)[0] == 0
    else:
        assert "ladder_011.txt: the run lasts 1.990 periods, shorter than the window of 2 periods" in fails(capsys, tmp_path)
