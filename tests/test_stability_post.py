import math
from pathlib import Path

import numpy as np
import pytest

from benches import post_inputs, stability_post
from cases import post_cases as cases


def sweep(first, per_decade, count):
    steps = np.full(count - 1, math.exp(math.log(10) / per_decade))
    return np.multiply.accumulate(np.concatenate(([first], steps)))


# The points are stepped by repeated multiplication as ngspice steps them, which puts the 1 GHz
# point at 999999999.9999974 Hz and the last point of the low band just under 100 MHz.
FREQUENCIES = {"low": sweep(1.0, 20, 161), "high": sweep(1e8, 100, 201)}
FLAT = {"mu": 1.5, "input_margin": 0.6, "output_margin": 0.7,
        "mu_bare": 1.2, "bare_input_margin": 0.4, "bare_output_margin": 0.5}

# Points of the low band just under 10 MHz, at it and just over it, and of the high band just under 1 GHz and at it
UNDER_10MHZ = 139
AT_10MHZ = 140
OVER_10MHZ = 141
UNDER_1GHZ = 99
AT_1GHZ = 100


def band_columns(frequency):
    columns = {"frequency": frequency}
    columns.update({name: np.full(len(frequency), value) for name, value in FLAT.items()})
    decades = np.log10(frequency)
    for number, name in enumerate(stability_post.S_COLUMNS, start=1):
        columns[name] = 0.1 * np.cos(number * decades + number / 7)
    return columns


def stability_files(folder, changes=()):
    """All sixteen tables, with changes as (code, band, column, index, value)."""
    paths = {}
    for code in stability_post.CODES:
        for band, frequency in FREQUENCIES.items():
            columns = band_columns(frequency)
            for change_code, change_band, name, index, value in changes:
                if (change_code, change_band) == (code, band):
                    columns[name][index] = value
            paths[code, band] = cases.write_table(Path(folder) / f"stability_{band}_{code}.txt", columns)
    return paths


def run(capsys, folder):
    status = stability_post.main(["--dir", str(folder)])
    out, err = capsys.readouterr()
    return status, cases.printed_figures(out), err


def fails(capsys, folder):
    status, figures, err = run(capsys, folder)
    assert status != 0 and not figures
    assert "stability_post: " in err
    return err


def printed_binding_figures(figures, code):
    return all(name in figures for name in ("mu_min", f"mu_min_{code}", f"mu_min_above_1ghz_{code}"))


# Margin floor

NETWORK_PLACES = [("input_margin", "low", 80), ("input_margin", "high", 150),
                  ("output_margin", "low", 0), ("output_margin", "high", 200)]
# A place of each bare margin in the span of each bare figure
BARE_PLACES = [("bare_input_margin", "high", AT_1GHZ, "mu_bare_min"),
               ("bare_output_margin", "high", 200, "mu_bare_min"),
               ("bare_input_margin", "low", AT_10MHZ, "mu_bare_min_low"),
               ("bare_output_margin", "high", UNDER_1GHZ, "mu_bare_min_low")]
OTHER_BARE_FIGURE = {"mu_bare_min": "mu_bare_min_low", "mu_bare_min_low": "mu_bare_min"}


@pytest.mark.parametrize("name, band, index", NETWORK_PLACES)
@pytest.mark.parametrize("margin", [0.5e-9, -0.5e-9])
def test_network_margin_within_the_floor_fails(tmp_path, capsys, name, band, index, margin):
    stability_files(tmp_path, [("101", band, name, index, margin)])
    err = fails(capsys, tmp_path)
    assert f"code 101, {band} band with the networks: {name} is {margin:.6g} at " in err


@pytest.mark.parametrize("name, band, index", NETWORK_PLACES)
@pytest.mark.parametrize("margin", [2e-9, -2e-9, -0.002])
def test_network_margin_outside_the_floor_reads_mu(tmp_path, capsys, name, band, index, margin):
    stability_files(tmp_path, [("101", band, name, index, margin), ("101", band, "mu", index, 0.7)])
    status, figures, _ = run(capsys, tmp_path)
    assert status == 0
    assert figures["mu_min_101"] == figures["mu_min"] == 0.7


@pytest.mark.parametrize("name, band, index, figure", BARE_PLACES)
@pytest.mark.parametrize("margin", [0.5e-9, -0.5e-9])
def test_bare_margin_within_the_floor_leaves_its_figure_out(tmp_path, capsys, name, band, index, figure, margin):
    stability_files(tmp_path, [("101", band, name, index, margin)])
    status, figures, err = run(capsys, tmp_path)

    assert status == 0 and printed_binding_figures(figures, "101")
    assert f"{figure}_101" not in figures and figure not in figures
    other = OTHER_BARE_FIGURE[figure]
    assert figures[f"{other}_101"] == figures[other] == FLAT["mu_bare"]
    assert err.count("bare stage") == 1
    assert (f"stability_post: code 101, bare stage: {name} is {margin:.6g} at {FREQUENCIES[band][index]:.6g} Hz, "
            f"within 1e-09 of zero, where mu is rounding noise, so {figure}_101 and {figure} are left out") in err


@pytest.mark.parametrize("name, band, index, figure", BARE_PLACES)
@pytest.mark.parametrize("margin", [2e-9, -2e-9, -0.002])
def test_bare_margin_outside_the_floor_reads_mu(tmp_path, capsys, name, band, index, figure, margin):
    stability_files(tmp_path, [("101", band, name, index, margin), ("101", band, "mu_bare", index, 0.7)])
    status, figures, err = run(capsys, tmp_path)
    assert status == 0 and "bare stage" not in err
    assert figures[f"{figure}_101"] == figures[figure] == 0.7


# The bare stage's ideal bias tees reflect all power near DC, and its columns there are not read
@pytest.mark.parametrize("index", [0, 80, UNDER_10MHZ])
def test_bare_columns_under_10mhz_are_not_read(tmp_path, capsys, index):
    stability_files(tmp_path, [("101", "low", "bare_input_margin", index, 0.0),
                               ("101", "low", "bare_output_margin", index, 0.0),
                               ("101", "low", "mu_bare", index, math.nan)])
    status, figures, err = run(capsys, tmp_path)
    assert status == 0 and "bare stage" not in err
    assert figures["mu_bare_min_low_101"] == figures["mu_bare_min_101"] == FLAT["mu_bare"]


# Least mu

# Two places for each figure's column, across bands or across its span's lower edge
PLACES = {"mu_min": ("mu", ("low", 40), ("high", 150)),
          "mu_bare_min": ("mu_bare", ("high", AT_1GHZ), ("high", 200)),
          "mu_bare_min_low": ("mu_bare", ("low", AT_10MHZ), ("high", UNDER_1GHZ))}


@pytest.mark.parametrize("figure", PLACES)
@pytest.mark.parametrize("later_place", [False, True])
@pytest.mark.parametrize("later_code", [False, True])
def test_least_mu_whichever_comes_first(tmp_path, capsys, figure, later_place, later_code):
    values = {"000": (0.8, 0.9), "111": (0.85, 0.95)}
    if later_place:
        values = {code: pair[::-1] for code, pair in values.items()}
    if later_code:
        values = {"000": values["111"], "111": values["000"]}
    name, *places = PLACES[figure]
    changes = [(code, band, name, index, value)
               for code, pair in values.items()
               for (band, index), value in zip(places, pair)]
    stability_files(tmp_path, changes)
    status, figures, _ = run(capsys, tmp_path)

    assert status == 0
    assert figures[f"{figure}_000"] == min(values["000"])
    assert figures[f"{figure}_111"] == min(values["111"])
    assert figures[f"{figure}_010"] == FLAT[name]
    assert figures[figure] == 0.8


def test_mu_bare_under_1ghz_is_ignored(tmp_path, capsys):
    stability_files(tmp_path, [("011", "low", "mu_bare", 80, 0.1),
                               ("011", "high", "mu_bare", UNDER_1GHZ, 0.2),
                               ("011", "high", "mu_bare", AT_1GHZ, 0.9)])
    status, figures, err = run(capsys, tmp_path)
    assert status == 0
    assert figures["mu_bare_min_011"] == figures["mu_bare_min"] == 0.9
    assert ("code 011: least mu 1.500000 at 1 Hz, above 1 GHz 1.500000 at 1e+09 Hz, bare 0.900000 at 1e+09 Hz, "
            "bare from 10 MHz 0.200000 at 9.77237e+08 Hz") in err


# A low value just under 10 MHz is not read, one at 1 GHz belongs to mu_bare_min alone
@pytest.mark.parametrize("index", [AT_10MHZ, OVER_10MHZ])
def test_low_bare_figure_from_10mhz_to_1ghz(tmp_path, capsys, index):
    stability_files(tmp_path, [("011", "low", "mu_bare", UNDER_10MHZ, 0.5),
                               ("011", "low", "mu_bare", index, 0.8),
                               ("011", "high", "mu_bare", AT_1GHZ, 0.6)])
    status, figures, _ = run(capsys, tmp_path)
    assert status == 0
    assert figures["mu_bare_min_low_011"] == figures["mu_bare_min_low"] == 0.8
    assert figures["mu_bare_min_011"] == figures["mu_bare_min"] == 0.6


# Inputs that must fail

def spoil_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def drop_line(path, number):
    lines = path.read_text().splitlines()
    del lines[number]
    path.write_text("\n".join(lines) + "\n")


def drop_column(path, name):
    table = post_inputs.read_table(path, scale="frequency")
    del table[name]
    cases.write_table(path, table)


def shift_inner_point(path):
    table = post_inputs.read_table(path, scale="frequency")
    table["frequency"][80] *= 1.001
    cases.write_table(path, table)


def spoil_value(path, index, name, text):
    """Write text in place of the value of column name at the point of this index."""
    lines = path.read_text().splitlines()
    fields = lines[index + 1].split()
    fields[lines[0].split().index(name)] = text
    lines[index + 1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def move_last_point(path):
    table = post_inputs.read_table(path, scale="frequency")
    table["frequency"][-1] = 1.1e10
    cases.write_table(path, table)


@pytest.mark.parametrize("band, spoil, message", [
    ("high", lambda path: path.unlink(), "cannot read"),
    ("low", lambda path: spoil_line(path, 30, "1.0e+01 1.5 0.6 0.7 1.2 0.4 0.5 0.1x 0 0 0 0 0 0 0"),
     "line 31 holds a value that is not a number"),
    ("high", lambda path: drop_column(path, "s12_im"), "has no column s12_im"),
    ("high", lambda path: drop_column(path, "mu"), "has no column mu"),
    ("low", lambda path: drop_column(path, "output_margin"), "has no column output_margin"),
    ("high", lambda path: spoil_value(path, 150, "input_margin", "0.6x"),
     "line 152 holds a value that is not a number"),
    ("low", lambda path: spoil_value(path, 30, "mu", "nan"), "line 32 holds a value that is not finite"),
    ("low", lambda path: drop_line(path, 50), "holds 160 points where the low band has 161"),
    ("high", lambda path: drop_line(path, 50), "holds 200 points where the high band has 201"),
    ("high", move_last_point, "has a point at 1.1e+10 Hz where the high band's grid of 100 points a decade has 1e+10 Hz"),
    ("high", shift_inner_point, "where the high band's grid of 100 points a decade has"),
])
def test_garbled_input_fails(tmp_path, capsys, band, spoil, message):
    spoil(stability_files(tmp_path)["110", band])
    err = fails(capsys, tmp_path)
    assert message in err and f"stability_{band}_110.txt" in err


# A bare column that cannot be read leaves out the figures whose span it crosses
@pytest.mark.parametrize("band, spoil, left_out, message", [
    ("high", lambda path: drop_column(path, "mu_bare"), ("mu_bare_min", "mu_bare_min_low"),
     "the high band has no column mu_bare to read from 1e+08 Hz"),
    ("low", lambda path: drop_column(path, "bare_output_margin"), ("mu_bare_min_low",),
     "the low band has no column bare_output_margin to read from 1e+07 Hz"),
    ("high", lambda path: spoil_value(path, 150, "mu_bare", "1.2x"), ("mu_bare_min",),
     "mu_bare is not a number at 3.16228e+09 Hz"),
    ("high", lambda path: spoil_value(path, UNDER_1GHZ, "bare_input_margin", "nan"), ("mu_bare_min_low",),
     "bare_input_margin is not a number at 9.77237e+08 Hz"),
    ("low", lambda path: spoil_value(path, AT_10MHZ, "mu_bare", "--"), ("mu_bare_min_low",),
     "mu_bare is not a number at 1e+07 Hz"),
])
def test_unreadable_bare_column_leaves_its_figures_out(tmp_path, capsys, band, spoil, left_out, message):
    spoil(stability_files(tmp_path)["110", band])
    status, figures, err = run(capsys, tmp_path)

    assert status == 0 and printed_binding_figures(figures, "110")
    for figure in stability_post.BARE_FIGURES:
        assert (figure in figures) == (f"{figure}_110" in figures) == (figure not in left_out)
        assert figures[f"{figure}_010"] == FLAT["mu_bare"]
    assert f"stability_post: code 110, bare stage: {message}, so " in err


# Touchstone file

TOUCHSTONE_ORDER = ("frequency", "s11_re", "s11_im", "s21_re", "s21_im", "s12_re", "s12_im", "s22_re", "s22_im")


def test_touchstone_holds_both_bands(tmp_path, capsys):
    paths = stability_files(tmp_path)
    assert run(capsys, tmp_path)[0] == 0

    lines = (tmp_path / "stability_001.s2p").read_text().splitlines()
    assert "# Hz S RI R 50" in lines
    data = np.array([[float(field) for field in line.split()] for line in lines if line[0] not in "!#"])
    low, high = (post_inputs.read_table(paths["001", band], scale="frequency") for band in ("low", "high"))
    expected = np.array([np.concatenate((low[name][:-1], high[name])) for name in TOUCHSTONE_ORDER]).T

    assert data.shape == (361, 9)
    assert np.all(np.diff(data[:, 0]) > 0)
    assert np.count_nonzero(np.isclose(data[:, 0], 1e8, rtol=1e-9)) == 1
    assert np.array_equal(data, expected)


# Least mu above 1 GHz alone

@pytest.mark.parametrize("first, second", [(1.2, 1.3), (1.3, 1.2)])
def test_least_above_1ghz_ignores_lower_points(tmp_path, capsys, first, second):
    stability_files(tmp_path, [("101", "low", "mu", 40, 1.01),
                               ("101", "high", "mu", UNDER_1GHZ, 1.02),
                               ("101", "high", "mu", AT_1GHZ, first),
                               ("101", "high", "mu", 150, second)])
    status, figures, _ = run(capsys, tmp_path)
    assert status == 0
    assert figures["mu_min_101"] == figures["mu_min"] == 1.01
    assert figures["mu_min_above_1ghz_101"] == 1.2
    assert figures["mu_min_above_1ghz_100"] == 1.5
