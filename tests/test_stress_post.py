import re

import numpy as np
import pytest

from benches import stress_post
from cases import post_cases as cases


# Peaks by hand: |Vds| 1.5, |Vgs| 0.7 and |Vgd| 1.2 V for LV_HIGH, and |Vds| 1.8, |Vgs| 0.7 and
# |Vgd| 2.5 V for HV_HIGH, whose gate lies below its source. Each LOW device has 0.1 V less drain swing.
LV_HIGH = {"d": (1.0, 0.5, 0), "g": (0.5, 0.2, 180), "s": (0.0, 0.0, 0)}
LV_LOW = {"d": (1.0, 0.4, 0), "g": (0.5, 0.2, 180), "s": (0.0, 0.0, 0)}
HV_HIGH = {"d": (2.0, 0.8, 0), "g": (0.6, 0.3, 180), "s": (1.0, 0.0, 0)}
HV_LOW = {"d": (2.0, 0.7, 0), "g": (0.6, 0.3, 180), "s": (1.0, 0.0, 0)}

# Sampled peaks of a 2.4 GHz sine at steps up to 1.4 ps fall short of the true peak by under 0.1 mV.
SAMPLED = 1e-4

WINDOW = stress_post.WINDOW_CYCLES


def run(capsys, folder, *options):
    status = stress_post.main(["--dir", str(folder), *options])
    out, err = capsys.readouterr()
    return status, cases.printed_figures(out), err


def fails(capsys, folder, *options):
    status, figures, err = run(capsys, folder, *options)
    assert status != 0 and not figures
    assert "stress_post: " in err or "error:" in err
    return err


@pytest.mark.parametrize("device, peaks", [
    (LV_HIGH, {"|Vds|": 1.5, "|Vgs|": 0.7, "|Vgd|": 1.2}),
    (HV_HIGH, {"|Vds|": 1.8, "|Vgs|": 0.7, "|Vgd|": 2.5}),
    ({"d": (0.3, 0.1, 0), "g": (0.2, 0.1, 90), "s": (0.9, 0.0, 0)}, {"|Vds|": 0.7, "|Vgs|": 0.8, "|Vgd|": 0.1 + 0.1 * 2 ** 0.5}),
])
def test_pair_peaks_by_hand(device, peaks):
    columns = cases.stress_columns({"lv1": device})
    time = columns["time"]
    nodes = {terminal: columns[f"lv1_{terminal}"] for terminal in "dgs"}
    measured = stress_post.device_peaks(time, nodes, time[-1] - 4 * cases.PERIOD)
    assert measured == pytest.approx(peaks, abs=SAMPLED)


@pytest.mark.parametrize("flip", [False, True])
def test_greatest_over_devices_and_codes(tmp_path, capsys, flip):
    lv = [("lv400", LV_LOW), ("lv300", LV_HIGH)]
    hv = [HV_LOW, HV_HIGH]
    if flip:
        lv.reverse()
        hv.reverse()
    cases.stress_file(tmp_path, "000", dict(lv + [("hv400", hv[0])]))
    cases.stress_file(tmp_path, "001", {"lv400": LV_LOW, "hv400": hv[1]})
    status, figures, err = run(capsys, tmp_path, "--codes", "000,001")
    worst = "000" if flip else "001"

    assert status == 0
    assert figures == pytest.approx({"lv_peak_000_v": 1.5, "hv_peak_000_v": 2.5 if flip else 2.4,
                                     "lv_peak_001_v": 1.4, "hv_peak_001_v": 2.4 if flip else 2.5,
                                     "lv_peak_v": 1.5, "hv_peak_v": 2.5}, abs=SAMPLED)
    assert re.search(r"^lv peak 1\.\d+ V at code 000, device lv300, \|Vds\|$", err, re.MULTILINE)
    assert re.search(rf"^hv peak 2\.\d+ V at code {worst}, device hv400, \|Vgd\|$", err, re.MULTILINE)


# A single sample of the drain of LV_HIGH is raised to volts, as the first sample inside the
# default window, or two samples before it so that the interpolated start point does not see it.
@pytest.mark.parametrize("place, volts, peak", [
    ("inside", 1.51, 1.51),
    ("inside", 1.49, 1.5),
    ("outside", 1.51, 1.5),
    ("outside", 5.0, 1.5),
])
def test_window_takes_only_the_last_periods(tmp_path, capsys, place, volts, peak):
    columns = cases.stress_columns({"lv1": LV_HIGH, "hv1": HV_LOW})
    time = columns["time"]
    first = int(np.nonzero(time > time[-1] - WINDOW * cases.PERIOD)[0][0])
    columns["lv1_d"][first if place == "inside" else first - 2] = volts
    cases.write_table(tmp_path / "stress_111.txt", columns)
    status, figures, _ = run(capsys, tmp_path, "--codes", "111")
    assert status == 0
    assert figures["lv_peak_v"] == pytest.approx(peak, abs=SAMPLED)


@pytest.mark.parametrize("cycles, passes", [(WINDOW, True), (WINDOW - 0.01, False)])
def test_run_shorter_than_window_fails(tmp_path, capsys, cycles, passes):
    cases.stress_file(tmp_path, "111", {"lv1": LV_HIGH, "hv1": HV_HIGH}, cycles=cycles)
    if passes:
        assert run(capsys, tmp_path, "--codes", "111")[0] == 0
    else:
        assert f"shorter than the window of {WINDOW} periods" in fails(capsys, tmp_path, "--codes", "111")


# Inputs that must fail

def rename(path, old, new):
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(old, new)
    path.write_text("\n".join(lines) + "\n")


def spoil_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("spoil, message", [
    (lambda path: path.unlink(), "cannot read"),
    (lambda path: path.write_text(""), "is empty"),
    (lambda path: path.write_text(path.read_text().splitlines()[0] + "\n"), "holds no samples"),
    (lambda path: rename(path, "lv1_s", "lv1_b"), "column lv1_b fits no device"),
    (lambda path: rename(path, "lv1_s", "lv2_s"), "device lv1 has no column lv1_s"),
    (lambda path: rename(path, "hv1_d", "xv1_d"), "column xv1_d fits no device"),
    (lambda path: spoil_line(path, 30, "1e-11 1 1 1 1 1"), "line 31 holds 6 values"),
    (lambda path: spoil_line(path, 30, "1e-11 1 1 1 1 1 --1"), "line 31 holds a value that is not a number"),
    (lambda path: spoil_line(path, 30, "1e-14 1 1 1 1 1 1"), "line 31 does not advance in time"),
])
def test_garbled_input_fails(tmp_path, capsys, spoil, message):
    cases.stress_file(tmp_path, "000", {"lv1": LV_HIGH, "hv1": HV_HIGH})
    spoil(cases.stress_file(tmp_path, "111", {"lv1": LV_HIGH, "hv1": HV_HIGH}))
    assert message in fails(capsys, tmp_path, "--codes", "000", "111")


@pytest.mark.parametrize("devices, message", [
    ({"lv1": LV_HIGH}, "no hv device"),
    ({"hv1": HV_HIGH}, "no lv device"),
])
def test_one_kind_only_fails(tmp_path, capsys, devices, message):
    cases.stress_file(tmp_path, "111", devices)
    assert message in fails(capsys, tmp_path, "--codes", "111")


@pytest.mark.parametrize("codes", [["012"], ["111", "111"], [","]])
def test_bad_codes_fail(tmp_path, capsys, codes):
    cases.stress_file(tmp_path, "111", {"lv1": LV_HIGH, "hv1": HV_HIGH})
    fails(capsys, tmp_path, "--codes", *codes)


def test_all_eight_codes_by_default(tmp_path, capsys, monkeypatch):
    for code in stress_post.CODES[:-1]:
        cases.stress_file(tmp_path, code, {"lv1": LV_HIGH, "hv1": HV_HIGH})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert "stress_111.txt" in fails(capsys, tmp_path)
    cases.stress_file(tmp_path, "111", {"lv1": LV_HIGH, "hv1": HV_HIGH})
    status = stress_post.main([])
    assert status == 0
    assert len(capsys.readouterr().out.splitlines()) == 18


# Second simulation: known sines from ngspice

def test_ngspice_sines_against_known_peaks(tmp_path, capsys):
    cases.run_deck(cases.stress_deck("111"), tmp_path)
    status, figures, err = run(capsys, tmp_path, "--codes", "111")
    assert status == 0
    assert figures["lv_peak_v"] == pytest.approx((1.0 - 0.0) + 0.5, abs=1e-3)
    assert figures["hv_peak_v"] == pytest.approx((2.0 - 0.6) + (0.8 + 0.3), abs=1e-3)
    assert "device lv1, |Vds|" in err and "device hv1, |Vgd|" in err
