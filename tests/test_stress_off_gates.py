import pytest

from benches import stress_post
from cases import post_cases as cases

LV = {"d": (1.0, 0.5, 0), "g": (0.5, 0.2, 180), "s": (0.0, 0.0, 0)}
HV = {"d": (2.0, 0.8, 0), "g": (0.6, 0.3, 180), "s": (1.0, 0.0, 0)}
RFIN = (0.0, 1.0, 0)
CELLS = "400,300,175"


def gate(amplitude):
    return (0.05, amplitude, 30)


def write(folder, code, gates, **options):
    cases.stress_file(folder, code, {"lv1": LV, "hv1": HV})
    return cases.gates_file(folder, code, RFIN, gates, **options)


def run(capsys, folder, codes, *options):
    status = stress_post.main(["--dir", str(folder), "--codes", *codes, *options])
    out, err = capsys.readouterr()
    return status, cases.printed_figures(out), err


def fails(capsys, folder, codes, *options):
    status, figures, err = run(capsys, folder, codes, *options)
    assert status != 0 and not figures
    return err


# Carrier by hand: the gate's offset and a 0.3 V second harmonic on both columns drop out
def test_ratio_by_hand(tmp_path, capsys):
    write(tmp_path, "011", {"400": gate(0.08), "300": gate(0.6), "175": gate(0.6)}, harmonic=0.3)
    status, figures, err = run(capsys, tmp_path, ["011"], "--off-gates", CELLS)
    assert status == 0
    assert figures["off_gate_ratio_011"] == pytest.approx(0.08, rel=1e-3)
    assert figures["off_gate_ratio"] == pytest.approx(0.08, rel=1e-3)
    assert "cell 400" in err


# An on cell's gate follows RFIN and does not count
def test_on_cells_left_out(tmp_path, capsys):
    write(tmp_path, "101", {"400": gate(0.6), "300": gate(0.05), "175": gate(0.6)})
    _, figures, _ = run(capsys, tmp_path, ["101"], "--off-gates", CELLS)
    assert figures["off_gate_ratio"] == pytest.approx(0.05, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.07, 0.09), (0.09, 0.07)])
def test_greatest_over_cells_and_codes(tmp_path, capsys, first, second):
    write(tmp_path, "000", {"400": gate(first), "300": gate(0.02), "175": gate(second)})
    write(tmp_path, "001", {"400": gate(second), "300": gate(first), "175": gate(0.6)})
    _, figures, err = run(capsys, tmp_path, ["000", "001"], "--off-gates", CELLS)
    assert figures["off_gate_ratio_000"] == pytest.approx(max(first, second), rel=1e-3)
    assert figures["off_gate_ratio_001"] == pytest.approx(max(first, second), rel=1e-3)
    assert figures["off_gate_ratio"] == pytest.approx(0.09, rel=1e-3)
    assert ("code 000, cell 175" if second > first else "code 000, cell 400") in err


def test_code_with_every_cell_on_gives_no_figure(tmp_path, capsys):
    write(tmp_path, "111", {"400": gate(0.6), "300": gate(0.6), "175": gate(0.6)})
    assert "no code of the run has a cell off" in fails(capsys, tmp_path, ["111"], "--off-gates", CELLS)
    cases.stress_file(tmp_path, "000", {"lv1": LV, "hv1": HV})
    cases.gates_file(tmp_path, "000", RFIN, {"400": gate(0.05), "300": gate(0.04), "175": gate(0.03)})
    _, figures, _ = run(capsys, tmp_path, ["000", "111"], "--off-gates", CELLS)
    assert "off_gate_ratio_111" not in figures and figures["off_gate_ratio"] == pytest.approx(0.05, rel=1e-3)


def test_run_shorter_than_window_fails(tmp_path, capsys):
    write(tmp_path, "011", {"400": gate(0.05), "300": gate(0.6), "175": gate(0.6)}, cycles=3.9)
    cases.stress_file(tmp_path, "011", {"lv1": LV, "hv1": HV}, cycles=6.0)
    assert "shorter than the window" in fails(capsys, tmp_path, ["011"], "--off-gates", CELLS)


def spoil_value(path, line, column, text):
    lines = path.read_text().splitlines()
    fields = lines[line].split()
    fields[column] = text
    lines[line] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("spoil, message", [
    (lambda path: path.unlink(), "cannot read"),
    (lambda path: path.write_text(path.read_text().replace("gate300", "gate301", 1)), "no column gate300"),
    (lambda path: path.write_text(path.read_text().replace("rfin", "rfout", 1)), "no column rfin"),
    (lambda path: spoil_value(path, 3, 2, "x"), "not a number"),
    (lambda path: spoil_value(path, 3, 2, "nan"), "not finite"),
])
def test_garbled_gates_file_fails(tmp_path, capsys, spoil, message):
    spoil(write(tmp_path, "011", {"400": gate(0.05), "300": gate(0.6), "175": gate(0.6)}))
    assert message in fails(capsys, tmp_path, ["011"], "--off-gates", CELLS)


def test_still_drive_fails(tmp_path, capsys):
    cases.stress_file(tmp_path, "011", {"lv1": LV, "hv1": HV})
    cases.gates_file(tmp_path, "011", (0.1, 0.0, 0), {"400": gate(0.05), "300": gate(0.6), "175": gate(0.6)})
    assert "RFIN carries no carrier" in fails(capsys, tmp_path, ["011"], "--off-gates", CELLS)


@pytest.mark.parametrize("cells", ["400,300", "400,300,175,99", "400,400,175", "400,3-0,175"])
def test_bad_cell_list_fails(tmp_path, capsys, cells):
    write(tmp_path, "011", {"400": gate(0.05), "300": gate(0.6), "175": gate(0.6)})
    fails(capsys, tmp_path, ["011"], "--off-gates", cells)


# Second simulation: ngspice sines with a known ratio, sampled by the simulator's own time steps
def test_ngspice_sines_against_known_ratio(tmp_path, capsys):
    deck = f"""* off gate against a known ratio
Vrfin rfin 0 SIN(0 0.8 {cases.FREQUENCY:.10g} 0 0 0)
Vg400 g400 0 SIN(0.02 0.064 {cases.FREQUENCY:.10g} 0 0 50)
Vg300 g300 0 SIN(0 0.5 {cases.FREQUENCY:.10g})
Vg175 g175 0 SIN(0 0.5 {cases.FREQUENCY:.10g})
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 4p {7.2 / cases.FREQUENCY:.10g} 0 4p
let gate400 = v(g400)
let gate300 = v(g300)
let gate175 = v(g175)
wrdata gates_011.txt rfin gate400 gate300 gate175
.endc
.end
"""
    cases.run_deck(deck, tmp_path)
    cases.stress_file(tmp_path, "011", {"lv1": LV, "hv1": HV})
    status, figures, _ = run(capsys, tmp_path, ["011"], "--off-gates", CELLS)
    assert status == 0
    assert figures["off_gate_ratio"] == pytest.approx(0.064 / 0.8, rel=2e-3)
