import math
import re
from pathlib import Path

import pytest

from benches import power_post
from cases import post_cases as cases



def run(capsys, folder, *codes, options=()):
    arguments = ["--dir", str(folder), *options]
    for code in codes:
        arguments += ["--code", code]
    status = power_post.main(arguments)
    out, err = capsys.readouterr()
    return status, cases.printed_figures(out), err


def fails(capsys, folder, *codes, options=()):
    status, figures, err = run(capsys, folder, *codes, options=options)
    assert status != 0 and not figures
    assert "power_post: " in err or "error:" in err
    return err


def steps(pin_dbm, gain_db, pae_pct=None, idd_a=None):
    pae_pct = pae_pct or [10.0] * len(pin_dbm)
    idd_a = idd_a or [0.02] * len(pin_dbm)
    return [power_post.Step(pin, pin + gain, pae, idd) for pin, gain, pae, idd in zip(pin_dbm, gain_db, pae_pct, idd_a)]


# Step figures against the written sines

def test_step_figures_by_hand(tmp_path):
    pin_dbm = [-10.0, -5.0, 0.0]
    amplitudes = [0.5, 0.8, 1.1]
    idd_a = [0.02, 0.03, 0.05]
    path = cases.write_table(tmp_path / "power_111.txt", cases.power_columns(pin_dbm, amplitudes, idd_a))
    table = power_post.read_table(path, power_post.COLUMNS)
    measured = power_post.measure_steps(table, cases.FREQUENCY, cases.LOAD_OHM, 2)

    assert len(measured) == 3
    for step, pin, amplitude, idd in zip(measured, pin_dbm, amplitudes, idd_a):
        pout_w = amplitude ** 2 / (2 * cases.LOAD_OHM)
        pin_w = 10 ** ((pin - 30) / 10)
        assert 10 ** ((step.pout_dbm - 30) / 10) == pytest.approx(pout_w, rel=1e-4)
        assert step.pin_dbm == pin
        assert step.pae_pct == pytest.approx(100 * (pout_w - pin_w) / cases.mean_supply_w(idd), rel=1e-4)
        assert step.idd_a == pytest.approx(idd, rel=1e-4)


# 1 dB point

def test_compression_point_by_hand():
    # The gains are 10, 9.6, 9.2 and 8.4 dB, so 9 dB falls a quarter of the way from step 3 to step 4.
    point, count = power_post.compression_point([
        power_post.Step(0.0, 10.0, 10.0, 0.020),
        power_post.Step(1.0, 10.6, 15.0, 0.030),
        power_post.Step(2.0, 11.2, 20.0, 0.040),
        power_post.Step(3.0, 11.4, 24.0, 0.048),
    ])
    assert point.pout_dbm == pytest.approx(11.25)
    assert point.pin_dbm == pytest.approx(2.25)
    assert point.pae_pct == pytest.approx(21.0)
    assert point.idd_a == pytest.approx(0.042)
    assert count == 4


@pytest.mark.parametrize("gains, pin", [
    ([10.0, 9.5, 8.8, 9.5, 8.5], 1 + 0.5 / 0.7),
    ([10.0, 9.5, 8.5, 9.5, 8.8], 1.5),
])
def test_first_crossing_is_taken(gains, pin):
    point, count = power_post.compression_point(steps([0.0, 1.0, 2.0, 3.0, 4.0], gains))
    assert point.pin_dbm == pytest.approx(pin)
    assert count == 3


# The deck's reference step lies 13 dB below its first 1 dB step, a jump that no crossing may span
@pytest.mark.parametrize("first_gain, refused", [(9.01, False), (8.99, True)])
def test_crossing_across_the_reference_jump(first_gain, refused):
    swept = steps([-9.0, 4.0, 5.0, 6.0], [10.0, first_gain, 8.5, 8.0])
    if refused:
        with pytest.raises(power_post.PostError, match="starts past the 1 dB compression point"):
            power_post.compression_point(swept)
    else:
        point, count = power_post.compression_point(swept)
        assert count == 3


def test_crossing_after_an_even_first_step_is_read():
    point, count = power_post.compression_point(steps([0.0, 1.0, 2.0], [10.0, 8.0, 7.0]))
    assert count == 2
    assert point.pin_dbm == pytest.approx(0.5)


def test_gain_exactly_one_db_down_is_the_point():
    point, count = power_post.compression_point(steps([0.0, 1.0, 2.0], [10.0, 9.5, 9.0]))
    assert point.pin_dbm == 2.0
    assert count == 3


@pytest.mark.parametrize("drop, found", [(0.99, False), (1.01, True)])
def test_compression_just_short_and_just_past(tmp_path, capsys, drop, found):
    cases.power_file(tmp_path, "111", [-10.0, -9.0, -8.0], [12.0, 12.0 - drop, 12.0 - drop])
    if not found:
        assert "does not reach the 1 dB compression point" in fails(capsys, tmp_path, "111:875")
        return
    status, figures, _ = run(capsys, tmp_path, "111:875")
    fraction = 1 / 1.01
    assert status == 0
    assert figures["pin_p1db_111_dbm"] == pytest.approx(-10 + fraction, abs=1e-3)
    assert figures["p1db_111_dbm"] == pytest.approx(2 - 0.01 * fraction, abs=1e-3)
    assert figures["gain_111_db"] == pytest.approx(12.0, abs=1e-4)


def test_figures_of_two_codes(tmp_path, capsys):
    cases.power_file(tmp_path, "111", [0.0, 1.0, 2.0], [10.0, 9.5, 8.5], idd_a=[0.06, 0.08, 0.1])
    cases.power_file(tmp_path, "001", [-10.0, -9.0], [12.0, 10.0], idd_a=[0.01, 0.02])
    status, figures, err = run(capsys, tmp_path, "111:875", "001:175")
    assert status == 0
    assert sorted(figures) == sorted([f"{name}_{code}_{unit}" for code in ("111", "001") for name, unit in (
        ("p1db", "dbm"), ("pin_p1db", "dbm"), ("gain", "db"), ("pae_p1db", "pct"), ("idd_max", "ma_per_um"))]
        + ["idd_max_ma_per_um"])
    assert figures["idd_max_111_ma_per_um"] == pytest.approx(0.09 / 875 * 1e3, rel=1e-4)
    assert figures["idd_max_ma_per_um"] == figures["idd_max_111_ma_per_um"]
    assert figures["idd_max_001_ma_per_um"] == pytest.approx(0.015 / 175 * 1e3, rel=1e-4)
    assert "code 001 step 2: pin -9.0000 dBm" in err


def test_folder_from_signoff_dir(tmp_path, capsys, monkeypatch):
    cases.power_file(tmp_path, "111", [0.0, 1.0], [10.0, 8.0])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert power_post.main(["--code", "111:875"]) == 0
    monkeypatch.delenv("SIGNOFF_DIR")
    assert power_post.main(["--code", "111:875"]) != 0
    assert "no folder given" in capsys.readouterr().err


# Inputs that must fail

def spoil_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def drop_column(path, name):
    columns = cases.power_columns([0.0, 1.0], [1.0, 1.0], [0.02, 0.02])
    del columns[name]
    cases.write_table(path, columns)


@pytest.mark.parametrize("spoil, message", [
    (lambda path: path.unlink(), "cannot read"),
    (lambda path: path.write_text(""), "is empty"),
    (lambda path: drop_column(path, "idd"), "has no column idd"),
    (lambda path: spoil_line(path, 40, "1.0e-11 0.1 -10.0 0.02"), "line 41 holds 4 values"),
    (lambda path: spoil_line(path, 40, "1.0e-11 0.1 -10.0 0.02 1.8x"), "line 41 holds a value that is not a number"),
    (lambda path: spoil_line(path, 40, "1.0e-11 nan -10.0 0.02 1.8"), "line 41 holds a value that is not finite"),
    (lambda path: spoil_line(path, 40, "1.0e-13 0.1 -10.0 0.02 1.8"), "line 41 does not advance in time"),
])
def test_garbled_input_fails(tmp_path, capsys, spoil, message):
    path = cases.power_file(tmp_path, "111", [0.0, 1.0, 2.0], [10.0, 9.5, 8.5])
    spoil(path)
    assert message in fails(capsys, tmp_path, "111:875")


# The last sample of a step lies one sample short of its nominal end, so a step of four periods
# does not hold two windows of two.
@pytest.mark.parametrize("cycles, window, passes", [(5, 2, True), (4, 2, False), (7, 3, True), (6, 3, False)])
def test_step_shorter_than_two_windows_fails(tmp_path, capsys, cycles, window, passes):
    cases.power_file(tmp_path, "111", [0.0, 1.0, 2.0], [10.0, 9.5, 8.5], cycles=cycles, settle=1.0)
    options = ["--window-cycles", str(window)]
    if passes:
        assert run(capsys, tmp_path, "111:875", options=options)[0] == 0
    else:
        message = f"shorter than the two windows of {window} periods"
        assert message in fails(capsys, tmp_path, "111:875", options=options)


# Settling of the steps

def settling_run(capsys, folder, drift_db, gains=(10.0, 9.6, 9.2, 8.4, 8.0)):
    """Code 111 whose 1 dB point lies between steps 3 and 4, with each step's drift over its last window."""
    cases.power_file(folder, "111", [0.0, 1.0, 2.0, 3.0, 4.0], list(gains), drift_db=drift_db)
    return run(capsys, folder, "111:875")


def test_settling_against_the_written_drift(tmp_path, capsys):
    drift = [0.004, -0.012, 0.015, 0.018, 0.5]
    status, _, err = settling_run(capsys, tmp_path, drift)
    assert status == 0
    read = [float(value) for value in re.findall(r"settling ([-+]\d+\.\d+) dB", err)]
    assert read == pytest.approx(drift, abs=2e-4)


@pytest.mark.parametrize("step, drift, passes", [
    (1, 0.0099, True), (1, 0.0101, False), (1, -0.0101, False),
    (2, 0.0199, True), (2, 0.0201, False), (4, -0.0201, False),
])
def test_settling_either_side_of_its_bounds(tmp_path, capsys, step, drift, passes):
    drifts = [0.0] * 5
    drifts[step - 1] = drift
    status, figures, err = settling_run(capsys, tmp_path, drifts)
    if passes:
        assert status == 0 and "p1db_111_dbm" in figures
    else:
        assert status != 0 and not figures
        assert f"step {step}'s gain moves by {drift:+.4f} dB" in err


def test_steps_past_the_compression_point_may_move(tmp_path, capsys):
    status, figures, _ = settling_run(capsys, tmp_path, [0.0, 0.0, 0.0, 0.0, 0.5])
    assert status == 0 and "p1db_111_dbm" in figures


# Two steps past their bound, in both orders: the one further past is named.
@pytest.mark.parametrize("drifts, named", [
    ([0.0, 0.025, 0.0, 0.03, 0.0], "step 4's gain moves by +0.0300"),
    ([0.0, 0.03, 0.0, 0.025, 0.0], "step 2's gain moves by +0.0300"),
    ([0.015, 0.024, 0.0, 0.0, 0.0], "step 1's gain moves by +0.0150"),
    ([0.012, 0.026, 0.0, 0.0, 0.0], "step 2's gain moves by +0.0260"),
])
def test_settling_names_the_step_furthest_past_its_bound(tmp_path, capsys, drifts, named):
    status, _, err = settling_run(capsys, tmp_path, drifts)
    assert status != 0 and named in err


@pytest.mark.parametrize("code", ["111:0", "111:-5", "11:875", "111", "111:wide"])
def test_bad_code_fails(tmp_path, capsys, code):
    cases.power_file(tmp_path, "111", [0.0, 1.0], [10.0, 8.0])
    fails(capsys, tmp_path, code)


def test_one_step_fails(tmp_path, capsys):
    cases.power_file(tmp_path, "111", [0.0], [10.0], cycles=6)
    assert "at least two steps" in fails(capsys, tmp_path, "111:875")


# Rated drive of the stress bench

STRESS_DECK = Path(power_post.__file__).with_name("stress.sp")
LADDER_DECK = Path(power_post.__file__).with_name("ladder.sp")


def compression(folder, idd_a=None):
    """Write code 111 with its input 1 dB point near 1.5 dBm, and return the point as the post finds it."""
    path = cases.power_file(folder, "111", [0.0, 1.0, 2.0], [10.0, 9.5, 8.5], idd_a=idd_a)
    table = power_post.read_table(path, power_post.COLUMNS)
    return power_post.compression_point(power_post.measure_steps(table, cases.FREQUENCY, cases.LOAD_OHM, 2))[0]


def rated(folder, dbm):
    return ["--rated-drive", str(cases.rated_deck(folder, f".param rated_dbm={dbm:.17g}"))]


def printed(value):
    return float(f"{value:.10g}")


# The row holds the margin from 0 to 1 dB, so it is printed as it lies on either side of both bounds.
@pytest.mark.parametrize("margin", [-0.001, 0.001, 0.999, 1.001])
def test_rated_drive_margin_either_side_of_its_bounds(tmp_path, capsys, margin):
    point = compression(tmp_path)
    rated_dbm = float(f"{point.pin_dbm + margin:.17g}")
    status, figures, _ = run(capsys, tmp_path, "111:875", options=rated(tmp_path, rated_dbm))
    assert status == 0
    assert figures["rated_drive_margin_db"] == printed(rated_dbm - point.pin_dbm)
    assert figures["rated_drive_margin_db"] == pytest.approx(margin, abs=1e-12)
    assert figures["pin_p1db_111_dbm"] == printed(point.pin_dbm)


@pytest.mark.parametrize("corner", [None, "tt", "slow"])
def test_rated_drive_margin_is_printed_at_every_corner(tmp_path, capsys, monkeypatch, corner):
    if corner:
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
    else:
        monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    point = compression(tmp_path)
    status, figures, _ = run(capsys, tmp_path, "111:875", options=rated(tmp_path, point.pin_dbm + 2))
    assert status == 0
    assert figures["rated_drive_margin_db"] == pytest.approx(2, abs=1e-12)


def test_no_rated_drive_prints_no_margin(tmp_path, capsys):
    compression(tmp_path)
    status, figures, _ = run(capsys, tmp_path, "111:875")
    assert status == 0
    assert "rated_drive_margin_db" not in figures and "pin_p1db_111_dbm" in figures


@pytest.mark.parametrize("lines, message", [
    (None, "cannot read"),
    ([".param frequency=2.4e9"], "does not set rated_dbm"),
    ([".param rated_dbm=1.5", ".param rated_dbm=1.5"], "sets rated_dbm 2 times"),
    ([".param ena=1", "+ rated_dbm=1.5", ".param rated_dbm=1.5"], "sets rated_dbm 2 times"),
    ([".param rated_dbm=1.5", ".control", "alterparam rated_dbm=1.5", ".endc"], "sets rated_dbm 2 times"),
    (["alterparam rated_dbm=1.5"], "outside a .param line"),
    ([".param rated_dbm=1.5dB"], "not a plain number"),
    ([".param rated_dbm=1.5m"], "not a plain number"),
    ([".param rated_dbm="], "not a plain number"),
    ([".param rated_dbm=1e999"], "not a plain number"),
])
def test_bad_stress_deck_fails(tmp_path, capsys, lines, message):
    compression(tmp_path)
    deck = tmp_path / "missing.sp" if lines is None else cases.rated_deck(tmp_path, *lines)
    assert message in fails(capsys, tmp_path, "111:875", options=["--rated-drive", str(deck)])


def test_deck_is_read_as_ngspice_reads_it(tmp_path):
    deck = tmp_path / "stress.sp"
    deck.write_text(".param rated_dbm=9 in the title line\n* .param rated_dbm=8\n.PARAM Rated_dbm = 4.5 ; note\n"
                    "Brated rated_dbm 0 V = {rated_dbm}\n")
    assert power_post.rated_drive(deck) == 4.5


def test_rated_drive_needs_code_111(tmp_path, capsys):
    cases.power_file(tmp_path, "001", [0.0, 1.0], [10.0, 8.0])
    assert "--rated-drive needs code 111" in fails(capsys, tmp_path, "001:175", options=rated(tmp_path, 2.0))


@pytest.mark.parametrize("ladder_offset, passes", [(0.0, True), (1e-6, False), (-1e-6, False)])
def test_rated_drive_decks_must_agree(tmp_path, capsys, ladder_offset, passes):
    dbm = compression(tmp_path).pin_dbm + 0.5
    stress = cases.rated_deck(tmp_path, f".param rated_dbm={dbm:.17g}")
    ladder = cases.rated_deck(tmp_path, f".param rated_dbm={dbm + ladder_offset:.17g}", name="ladder.sp")
    options = ["--rated-drive", str(stress), "--rated-drive", str(ladder)]
    if passes:
        status, figures, _ = run(capsys, tmp_path, "111:875", options=options)
        assert status == 0 and figures["rated_drive_margin_db"] == pytest.approx(0.5, abs=1e-12)
    else:
        assert "set different rated drives" in fails(capsys, tmp_path, "111:875", options=options)


@pytest.mark.parametrize("deck", [STRESS_DECK, LADDER_DECK])
def test_real_decks_set_the_rated_drive_once(deck):
    lines = [line for line in deck.read_text().splitlines()
             if re.match(r"\.param\s+rated_dbm\s*=", line, re.IGNORECASE)]
    assert len(lines) == 1
    assert power_post.rated_drive(deck) == float(lines[0].split("=", 1)[1])
    assert power_post.rated_drive(deck) == power_post.rated_drive(STRESS_DECK)


# Current density

def test_current_density_by_hand(tmp_path, capsys):
    # The 1 dB point falls halfway between the steps drawing 80 and 100 mA, so 875 um draw 90 mA.
    compression(tmp_path, idd_a=[0.06, 0.08, 0.1])
    status, figures, _ = run(capsys, tmp_path, "111:875")
    assert status == 0
    assert figures["idd_max_111_ma_per_um"] == pytest.approx(90 / 875, rel=1e-4)
    assert figures["idd_max_ma_per_um"] == figures["idd_max_111_ma_per_um"]


# The row holds the figure at 0.15 mA/um, so it is printed as it lies on either side.
@pytest.mark.parametrize("ratio", [1 - 1e-4, 1 + 1e-4])
def test_current_density_either_side_of_the_bound(tmp_path, capsys, ratio):
    current_a = 0.15 * ratio * 875e-3
    point = compression(tmp_path, idd_a=[current_a] * 3)
    status, figures, _ = run(capsys, tmp_path, "111:875")
    assert status == 0
    assert figures["idd_max_ma_per_um"] == printed(point.idd_a * 1e3 / 875)
    assert figures["idd_max_ma_per_um"] == pytest.approx(0.15 * ratio, rel=1e-6)
    assert (figures["idd_max_ma_per_um"] > 0.15) == (ratio > 1)


@pytest.mark.parametrize("current_111_a, current_001_a, greatest", [(0.1, 0.015, "111"), (0.1, 0.025, "001")])
def test_current_density_is_the_greatest_of_the_codes(tmp_path, capsys, current_111_a, current_001_a, greatest):
    # 100 mA over 875 um is 0.1143 mA/um, between 15 mA and 25 mA over 175 um
    cases.power_file(tmp_path, "111", [0.0, 1.0, 2.0], [10.0, 9.5, 8.5], idd_a=[current_111_a] * 3)
    cases.power_file(tmp_path, "001", [-10.0, -9.0], [12.0, 10.0], idd_a=[current_001_a] * 2)
    status, figures, err = run(capsys, tmp_path, "111:875", "001:175")
    assert status == 0
    assert figures["idd_max_111_ma_per_um"] == pytest.approx(current_111_a * 1e3 / 875, rel=1e-5)
    assert figures["idd_max_001_ma_per_um"] == pytest.approx(current_001_a * 1e3 / 175, rel=1e-5)
    assert figures["idd_max_ma_per_um"] == figures[f"idd_max_{greatest}_ma_per_um"]
    assert f"at code {greatest}" in err


# Second simulation: an ideal clipper in ngspice

def test_clipper_against_closed_form(tmp_path, capsys):
    clipper = cases.CLIPPER
    cases.run_deck(cases.clipper_deck(**clipper), tmp_path)
    status, figures, _ = run(capsys, tmp_path, "111:875")
    assert status == 0

    supply_w = clipper["supply_v"] ** 2 / clipper["supply_ohm"]
    current_ma = clipper["supply_v"] / clipper["supply_ohm"] * 1e3

    def efficiency(pin_dbm, pout_dbm):
        return 100 * (10 ** (pout_dbm / 10) - 10 ** (pin_dbm / 10)) * 1e-3 / supply_w

    pin_dbm, pout_dbm = cases.clipper_compression(clipper["gain"], clipper["limit_v"])
    assert figures["gain_111_db"] == pytest.approx(20 * math.log10(clipper["gain"]), abs=0.01)
    assert figures["p1db_111_dbm"] == pytest.approx(pout_dbm, abs=0.1)
    assert figures["pin_p1db_111_dbm"] == pytest.approx(pin_dbm, abs=0.1)
    assert figures["pae_p1db_111_pct"] == pytest.approx(efficiency(pin_dbm, pout_dbm), rel=0.02)
    assert figures["idd_max_111_ma_per_um"] == pytest.approx(current_ma / 875, rel=1e-4)

    # The same interpolation of the closed form at the bench's steps leaves only the waveform error.
    table = power_post.read_table(tmp_path / "power_111.txt", power_post.COLUMNS)
    levels = [step.pin_dbm for step in power_post.measure_steps(table, cases.FREQUENCY, cases.LOAD_OHM, 2)]
    sweep = []
    for pin in levels:
        pout = cases.clipper_point(pin, clipper["gain"], clipper["limit_v"])
        sweep.append(power_post.Step(pin, pout, efficiency(pin, pout), current_ma * 1e-3))
    point, _ = power_post.compression_point(sweep)
    assert figures["p1db_111_dbm"] == pytest.approx(point.pout_dbm, abs=0.001)
    assert figures["pae_p1db_111_pct"] == pytest.approx(point.pae_pct, rel=1e-3)
