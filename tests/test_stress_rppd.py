"""The stress bench's RF current in the stage's rppd against the process specification's 1.2 mA/um."""

import math
import re
import shlex
from pathlib import Path

import numpy as np
import pytest

from benches import post_inputs, stress_post
from cases import post_cases as cases
from cases.primitive_cases import load_block

try:
    import tomllib
except ModuleNotFoundError:
    import tomli as tomllib

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "stress.sp"
SCHEMATIC = ROOT / "blocks" / "pa_stage" / "pa_stage.spice"
CONFIGURATION = ROOT / "signoff" / "pa_stage.toml"

# Hand value of an rppd body at res_typ (Design notes for the power cells and the primitives, section rppd divider)
SHEET_OHM = 260.0
WIDTH_GROWTH_UM = 0.012
HEAD_OHM_UM = 35.0

# Every stress file of the synthetic cases holds these devices, whose peaks the rppd cases leave alone
DEVICES = {"lv1": {"d": (1.0, 0.5, 0), "g": (0.5, 0.2, 180), "s": (0.0, 0.0, 0)},
           "hv1": {"d": (2.0, 0.8, 0), "g": (0.6, 0.3, 180), "s": (1.0, 0.0, 0)}}

# The trapezoidal RMS of a 2.4 GHz sine on the cases' uneven steps of up to 1.4 ps lies within 2e-6 of
# its true value.
SAMPLED = 1e-5

WIDTHS = {"xrs": 6.0, "xrf": 3.0, "xrd": 8.0}


def options(widths=None):
    return [f"--rppd={name.upper()}={width:g}" for name, width in (widths or WIDTHS).items()]


def amplitude_for(ma_per_um, width_um):
    """Amplitude in A of a sine whose RMS over the width is ma_per_um."""
    return ma_per_um * 1e-3 * width_um * math.sqrt(2)


def run(capsys, folder, *arguments):
    status = stress_post.main(["--dir", str(folder), *arguments])
    out, err = capsys.readouterr()
    return status, cases.printed_figures(out), err


def fails(capsys, folder, *arguments):
    status, figures, err = run(capsys, folder, *arguments)
    assert status != 0 and not figures
    assert "stress_post: " in err or "error:" in err
    return err


def code_files(folder, code, currents, cycles=6.0):
    cases.stress_file(folder, code, DEVICES, cycles)
    return cases.rppd_file(folder, code, currents, cycles)


def configured_widths():
    """{NAME: width in um} of the --rppd options of the stress bench's post command in the configuration."""
    with open(CONFIGURATION, "rb") as stream:
        [bench] = [entry for entry in tomllib.load(stream)["bench"] if entry["name"] == "stress"]
    words = shlex.split(bench["post"])
    assert words[:2] == ["python3", "benches/stress_post.py"]
    return stress_post.rppd_widths(stress_post.arguments(words[2:]).rppd)


def schematic_rppd():
    """{NAME: (w, l) in um} of every rppd instance of the subcircuit pa_stage."""
    text = SCHEMATIC.read_text()
    body = re.search(r"^\.subckt pa_stage .*?^\.ends pa_stage$", text, re.MULTILINE | re.DOTALL).group(0)
    found = {}
    for line in body.splitlines():
        words = line.split()
        if len(words) > 4 and line.startswith("X") and words[4] == "rppd":
            sizes = dict(word.split("=") for word in words[5:])
            assert set(sizes) == {"w", "l"} and all(value.endswith("u") for value in sizes.values()), line
            found[words[0].upper()] = (float(sizes["w"][:-1]), float(sizes["l"][:-1]))
    return found


def hand_ohm(width_um, length_um):
    return SHEET_OHM * length_um / (width_um + WIDTH_GROWTH_UM) + 2 * HEAD_OHM_UM / width_um


# By hand

@pytest.mark.parametrize("offset, amplitude", [(0.0, 5e-3), (2e-3, 5e-3), (-1e-3, 0.0)])
def test_rms_current_per_um_by_hand(tmp_path, capsys, offset, amplitude):
    code_files(tmp_path, "111", {"xrs": (offset, amplitude, 0), "xrf": (0, 1e-4, 30), "xrd": (0, 1e-4, 60)})
    status, figures, err = run(capsys, tmp_path, "--codes", "111", *options())
    expected = cases.rms_of_sine(offset, amplitude) * 1e3 / WIDTHS["xrs"]
    assert status == 0
    assert figures["rppd_current_ma_per_um"] == pytest.approx(expected, rel=SAMPLED)
    assert figures["rppd_current_111_ma_per_um"] == figures["rppd_current_ma_per_um"]
    assert "at code 111, resistor XRS" in err


# The row holds the figure at 1.2 mA/um, so it is printed as it lies on either side.
@pytest.mark.parametrize("ratio", [1 - 1e-3, 1 + 1e-3])
def test_rating_just_under_and_just_past(tmp_path, capsys, ratio):
    with open(CONFIGURATION, "rb") as stream:
        [row] = [spec for spec in tomllib.load(stream)["spec"] if spec["name"] == "rppd_current"]
    rating = row["max"]
    assert rating == 1.2 and row["figure"] == "stress.rppd_current_ma_per_um"
    code_files(tmp_path, "111", {"xrs": (0, amplitude_for(0.5, 6), 0), "xrf": (0, amplitude_for(rating * ratio, 3), 0),
                                 "xrd": (0, amplitude_for(0.5, 8), 0)})
    status, figures, err = run(capsys, tmp_path, "--codes", "111", *options())
    assert status == 0
    assert figures["rppd_current_ma_per_um"] == pytest.approx(rating * ratio, rel=SAMPLED)
    assert (figures["rppd_current_ma_per_um"] > rating) == (ratio > 1)
    assert "resistor XRF" in err


# Unequal currents in both orders: the greatest in the first resistor of the first code, and in the
# last resistor of the last code
@pytest.mark.parametrize("flip", [False, True])
def test_greatest_over_resistors_and_codes(tmp_path, capsys, flip):
    low, mid, high = 0.3, 0.6, 0.9
    first = {"xrs": high, "xrf": low, "xrd": low}
    last = {"xrs": low, "xrf": low, "xrd": mid}
    if flip:
        first = {"xrs": low, "xrf": low, "xrd": low}
        last = {"xrs": mid, "xrf": low, "xrd": high}
    for code, levels in (("000", first), ("111", last)):
        code_files(tmp_path, code, {name: (0, amplitude_for(level, WIDTHS[name]), 0) for name, level in levels.items()})
    status, figures, err = run(capsys, tmp_path, "--codes", "000,111", *options())
    assert status == 0
    assert figures["rppd_current_000_ma_per_um"] == pytest.approx(max(first.values()), rel=SAMPLED)
    assert figures["rppd_current_111_ma_per_um"] == pytest.approx(max(last.values()), rel=SAMPLED)
    assert figures["rppd_current_ma_per_um"] == pytest.approx(high, rel=SAMPLED)
    worst = "at code 111, resistor XRD" if flip else "at code 000, resistor XRS"
    assert re.search(rf"^rppd current 0\.9\d+ mA/um {worst}$", err, re.MULTILINE)


# A burst of current in the first sample inside the default window, or two samples before it
@pytest.mark.parametrize("place, counted", [("inside", True), ("outside", False)])
def test_window_takes_only_the_last_periods(tmp_path, capsys, place, counted):
    code_files(tmp_path, "111", {name: (0, amplitude_for(0.5, width), 0) for name, width in WIDTHS.items()})
    columns = cases.rppd_columns({name: (0, amplitude_for(0.5, width), 0) for name, width in WIDTHS.items()})
    time = columns["time"]
    first = int(np.nonzero(time > time[-1] - stress_post.WINDOW_CYCLES * cases.PERIOD)[0][0])
    columns["xrf"][first if place == "inside" else first - 2] = 1.0
    cases.write_table(tmp_path / "rppd_111.txt", columns)
    status, figures, _ = run(capsys, tmp_path, "--codes", "111", *options())
    assert status == 0
    assert (figures["rppd_current_ma_per_um"] > 1) == counted
    if not counted:
        assert figures["rppd_current_ma_per_um"] == pytest.approx(0.5, rel=SAMPLED)


def test_no_widths_leave_the_figure_out(tmp_path, capsys):
    # Without --rppd the script reads the peaks alone
    cases.stress_file(tmp_path, "111", DEVICES)
    status, figures, _ = run(capsys, tmp_path, "--codes", "111")
    assert status == 0
    assert set(figures) == {"lv_peak_111_v", "hv_peak_111_v", "lv_peak_v", "hv_peak_v"}


# Inputs that must fail

def drop_column(path, name):
    table = post_inputs.read_table(path)
    del table[name]
    cases.write_table(path, table)


def spoil_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("spoil, message", [
    (lambda path: path.unlink(), "cannot read"),
    (lambda path: path.write_text(""), "is empty"),
    (lambda path: path.write_text(path.read_text().splitlines()[0] + "\n"), "holds no samples"),
    (lambda path: drop_column(path, "xrd"), "no column holds the current of XRD"),
    (lambda path: spoil_line(path, 30, "1e-11 1e-3 1e-3"), "line 31 holds 3 values"),
    (lambda path: spoil_line(path, 30, "1e-11 1e-3 1e-3 --1"), "line 31 holds a value that is not a number"),
    (lambda path: spoil_line(path, 30, "1e-11 1e-3 1e-3 nan"), "line 31 holds a value that is not finite"),
    (lambda path: spoil_line(path, 30, "1e-14 1e-3 1e-3 1e-3"), "line 31 does not advance in time"),
])
def test_garbled_file_fails(tmp_path, capsys, spoil, message):
    code_files(tmp_path, "000", {name: (0, 1e-3, 0) for name in WIDTHS})
    spoil(code_files(tmp_path, "111", {name: (0, 1e-3, 0) for name in WIDTHS}))
    err = fails(capsys, tmp_path, "--codes", "000", "111", *options())
    assert message in err
    assert "rppd_111.txt" in err


def test_column_without_a_width_fails(tmp_path, capsys):
    code_files(tmp_path, "111", {**{name: (0, 1e-3, 0) for name in WIDTHS}, "xrq": (0, 1e-3, 0)})
    assert "no --rppd gives the width of XRQ" in fails(capsys, tmp_path, "--codes", "111", *options())


def test_two_columns_of_one_resistor_fail(tmp_path, capsys):
    code_files(tmp_path, "111", {**{name: (0, 1e-3, 0) for name in WIDTHS}, "XRS": (0, 1e-3, 0)})
    assert "two columns" in fails(capsys, tmp_path, "--codes", "111", *options())


def test_missing_width_fails(tmp_path, capsys):
    code_files(tmp_path, "111", {name: (0, 1e-3, 0) for name in WIDTHS})
    widths = {name: width for name, width in WIDTHS.items() if name != "xrf"}
    assert "no --rppd gives the width of XRF" in fails(capsys, tmp_path, "--codes", "111", *options(widths))


def test_unknown_resistor_fails(tmp_path, capsys):
    code_files(tmp_path, "111", {name: (0, 1e-3, 0) for name in WIDTHS})
    err = fails(capsys, tmp_path, "--codes", "111", *options(), "--rppd", "XRQ=2")
    assert "no column holds the current of XRQ" in err


# Each setting is given after the widths of XRF and XRD, and after that of XRS too where it names XRS twice
@pytest.mark.parametrize("setting, twice, message", [
    ("XRS=6", True, "gives the width of XRS twice"),
    ("xrs=6", True, "gives the width of XRS twice"),
    ("XRS=7", True, "gives the width of XRS twice"),
    ("XRS", False, "takes NAME=WIDTH"),
    ("=6", False, "takes NAME=WIDTH"),
    ("XRS=", False, "is not a width"),
    ("XRS=6u", False, "is not a width"),
    ("XRS=abc", False, "is not a width"),
    ("XRS=0", False, "must be a positive number"),
    ("XRS=-6", False, "must be a positive number"),
    ("XRS=nan", False, "must be a positive number"),
    ("XRS=inf", False, "must be a positive number"),
])
def test_bad_width_fails(tmp_path, capsys, setting, twice, message):
    code_files(tmp_path, "111", {name: (0, 1e-3, 0) for name in WIDTHS})
    widths = options() if twice else options({name: width for name, width in WIDTHS.items() if name != "xrs"})
    assert message in fails(capsys, tmp_path, "--codes", "111", *widths, "--rppd", setting)


@pytest.mark.parametrize("cycles, passes", [(stress_post.WINDOW_CYCLES, True), (stress_post.WINDOW_CYCLES - 0.01, False)])
def test_rppd_run_shorter_than_window_fails(tmp_path, capsys, cycles, passes):
    cases.stress_file(tmp_path, "111", DEVICES)
    cases.rppd_file(tmp_path, "111", {name: (0, 1e-3, 0) for name in WIDTHS}, cycles=cycles)
    if passes:
        assert run(capsys, tmp_path, "--codes", "111", *options())[0] == 0
    else:
        assert "shorter than the window" in fails(capsys, tmp_path, "--codes", "111", *options())


# The configuration, the schematic and the deck name the same resistors

def test_configured_widths_are_the_schematic_widths():
    drawn = {name: width for name, (width, _) in schematic_rppd().items()}
    assert configured_widths() == drawn
    assert set(drawn) == {"XRS", "XRF", "XRD"}


def test_deck_saves_and_writes_the_configured_resistors():
    deck = DECK.read_text()
    [save] = re.findall(r"^\.save (.*)$", deck, re.MULTILINE)
    words = save.split()
    assert words[0] == "all"
    saved = [re.fullmatch(r"@n\.xcopy_(\w+)\.nr1\[ibody\]", word).group(1) for word in words[1:]]
    lets = dict(re.findall(r"^let (\w+) = @n\.xcopy_(\w+)\.nr1\[ibody\]$", deck, re.MULTILINE))
    [written] = re.findall(r"^wrdata \$currents (.*)$", deck, re.MULTILINE)
    assert re.search(r"^set currents = rppd_\{\$a\}\{\$b\}\{\$c\}\.txt$", deck, re.MULTILINE)
    assert written.split() == list(lets) == [name for name in lets.values()]
    assert {name.upper() for name in saved} == {name.upper() for name in lets.values()} == set(configured_widths())


# The stress deck on the stage's schematic at tt, 27 C, for code 111, with the voltage across each
# resistor written beside its body current. On this machine the body currents' RMS agreed with that of
# V / R, with the hand values of R, within 0.008 %, 0.009 % and 0.014 % for XRS, XRF and XRD. The test
# allows 0.1 %, which catches a factor of 2, a body read without its two heads (4 to 13 % of R) and
# even one read without the 0.012 um added to its width (0.15 to 0.4 %).
AGREEMENT = 1e-3
ACROSS = {"XRS": "v(RFIN)", "XRF": "v(RFIN) - v(xdut.feedback)", "XRD": "v(RFOUT) - v(xdut.damping)"}


def one_code_deck(code):
    deck = DECK.read_text()
    loops = "foreach a 0 1\nforeach b 0 1\nforeach c 0 1\n"
    assert deck.count(loops) == 1
    deck = deck.replace(loops, "".join(f"foreach {bit} {value}\n" for bit, value in zip("abc", code)))
    lets = "".join(f"let across_{name.lower()} = {volts}\n" for name, volts in ACROSS.items())
    written = "wrdata $currents xrs xrf xrd\n"
    assert deck.count(written) == 1
    columns = " ".join(f"across_{name.lower()}" for name in ACROSS)
    deck = deck.replace(written, written + lets + f"wrdata across_{code}.txt {columns}\n")

    # the stage's own rppd beside their copies, which the schematic alone can name
    own = " ".join(f"@n.xdut.{name.lower()}.nr1[ibody]" for name in ACROSS)
    saved = "\n.save all "
    assert deck.count(saved) == 1
    deck = deck.replace(saved, f"{saved}{own} ")
    lets = "".join(f"let own_{name.lower()} = @n.xdut.{name.lower()}.nr1[ibody]\n" for name in ACROSS)
    columns = " ".join(f"own_{name.lower()}" for name in ACROSS)
    return deck.replace(written, written + lets + f"wrdata own_{code}.txt {columns}\n")


def hand_ma_per_um(time, volts, ohm, width_um, start):
    """RMS of V / R over whole periods from start, by the trapezoidal rule, per um of width.

    The samples of ngspice's run do not fall on start, so the first is interpolated there, as a window
    that stops short of a whole period by one step of 4 ps would read a sine's RMS up to 0.12 % off.
    """
    inside = time > start
    times = np.concatenate(([start], time[inside]))
    squares = (np.concatenate(([np.interp(start, time, volts)], volts[inside])) / ohm) ** 2
    return math.sqrt(np.trapezoid(squares, times) / (times[-1] - times[0])) * 1e3 / width_um


def test_figure_against_v_over_r_of_the_stress_deck(tmp_path, capsys):
    study = load_block("study")
    study.simulate(one_code_deck("111"), "tt", tmp_path)
    status, figures, err = run(capsys, tmp_path, "--codes", "111", *options(configured_widths()))
    assert status == 0

    across = post_inputs.read_table(tmp_path / "across_111.txt")
    time = across["time"]
    start = time[-1] - stress_post.WINDOW_CYCLES * cases.PERIOD
    measured = {current.resistor: current.ma_per_um for current in
                stress_post.code_currents("111", post_inputs.read_table(tmp_path / "rppd_111.txt"), configured_widths(),
                                          cases.FREQUENCY, stress_post.WINDOW_CYCLES)}
    hand = {name: hand_ma_per_um(time, across[f"across_{name.lower()}"], hand_ohm(width, length), width, start)
            for name, (width, length) in schematic_rppd().items()}
    assert measured == pytest.approx(hand, rel=AGREEMENT)
    worst = max(hand, key=hand.get)
    assert figures["rppd_current_ma_per_um"] == pytest.approx(hand[worst], rel=AGREEMENT)
    assert f"at code 111, resistor {worst}" in err
    # Each body carries enough current for the agreement to mean something
    assert min(hand.values()) > 0.1

    # The bench reads copies of the rppd driven with their terminal voltages, which must carry the body
    # current of the stage's own rppd
    own = post_inputs.read_table(tmp_path / "own_111.txt")
    copies = {name: hand_ma_per_um(time, own[f"own_{name.lower()}"], 1.0, width, start)
              for name, (width, _) in schematic_rppd().items()}
    assert measured == pytest.approx(copies, rel=AGREEMENT)
