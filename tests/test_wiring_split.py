import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cases.primitive_cases import load_block

wiring_split = load_block("wiring_split")
study = load_block("study")

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
STAGE = (CASES / "wiring_split_stage.spice").read_text()
LADDER = (CASES / "wiring_split_ladder.spice").read_text()
SCRIPT = ROOT / "blocks" / "pa_stage" / "wiring_split.py"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def card(text, name):
    found = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(found) <= 1, found
    return found[0] if found else None


def test_net_merged_and_its_resistors_gone():
    removed = {}
    text = wiring_split.merge_nets(STAGE, {"RFOUT"}, removed)
    assert removed == {"RFOUT": 4}
    assert not re.search(r"\bRFOUT__", text)
    for name in ("Rw0", "Rw1", "Rw2", "Rw6"):
        assert card(text, name) is None
    assert not text.count("\n+")


def test_devices_inside_a_net_kept():
    text = wiring_split.merge_nets(STAGE, ["RFOUT"])
    assert card(text, "XR1") == "XR1 RFOUT RFOUT VSS rppd w=1u l=2u"
    assert card(text, "Rfloat0") == "Rfloat0 RFOUT 0 1e15"
    assert card(text, "X1") == "X1 RFOUT RFIN RFOUTX__label3xt0 VSS__label2xt0 sg13_hv_nmos w=1u l=0.45u ng=1"


def test_resistor_between_two_nets_kept():
    removed = {}
    text = wiring_split.merge_nets(STAGE, ["RFOUT", "VSS"], removed)
    assert removed == {"RFOUT": 4, "VSS": 1}
    assert card(text, "Rw4") == "Rw4 RFOUT VSS 1e6"
    assert card(text, "Cw0") == "Cw0 RFOUTX__label3xt0 VSS 1e-15"


def test_order_of_the_nets_changes_nothing():
    assert wiring_split.merge_nets(STAGE, ["RFOUT", "VSS"]) == wiring_split.merge_nets(STAGE, ["VSS", "RFOUT"])


def test_net_of_the_same_first_letters_left_alone():
    text = wiring_split.merge_nets(STAGE, ["RFOUT"])
    assert card(text, "Rw5") == "Rw5 RFOUTX RFOUTX__label3xt0 7"
    assert "RFOUTX__label3xt0" in card(text, "Cw0")


def test_untouched_lines_kept_as_written():
    text = wiring_split.merge_nets(STAGE, ["VDD"])
    assert card(text, "Rw7") is None
    assert text.splitlines()[:3] == STAGE.splitlines()[:3]


@pytest.mark.parametrize("net", ["RFOUTY", "RFOU", "label1xt0"])
def test_unknown_net_fails(net):
    with pytest.raises(wiring_split.SplitError, match=f"no node of net {net}"):
        wiring_split.merge_nets(STAGE, ["RFOUT", net])


@pytest.mark.parametrize("net", ["RFOUT__label1xt0", "RF OUT", ""])
def test_garbled_net_name_fails(net):
    with pytest.raises(wiring_split.SplitError, match="no net name"):
        wiring_split.merge_nets(STAGE, [net])


def test_no_net_fails():
    with pytest.raises(wiring_split.SplitError, match="no net to merge"):
        wiring_split.merge_nets(STAGE, [])


@pytest.mark.parametrize("text", [STAGE.replace("pa_stage", "pa_cell_400"), "", "Rw0 RFOUT RFOUT__a 1\n"])
def test_netlist_without_the_stage_fails(text):
    with pytest.raises(wiring_split.SplitError, match="no line '.subckt pa_stage'"):
        wiring_split.merge_nets(text, ["RFOUT"])


# Ladder by hand: 10 ohm, two 40 ohm in parallel, the 100 ohm load and 25 ohm on VSS

def ladder_current(tmp_path, text):
    (tmp_path / "stage.spice").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "run.sp").write_text("* DC current through the ladder\n.include stage.spice\nV1 in 0 1\n"
                                     "Xdut in 0 pa_stage\n.control\nop\nlet current = -i(V1)\nprint current\n"
                                     ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = re.findall(rf"^current = ({NUMBER})$", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and len(found) == 1, result.stdout + result.stderr
    return float(found[0])


@pytest.mark.parametrize("nets, ohms", [((), 10 + 20 + 100 + 25), (("RFOUT",), 100 + 25), (("VSS",), 10 + 20 + 100),
                                        (("RFOUT", "VSS"), 100)])
def test_ladder_current_by_hand(tmp_path, nets, ohms):
    text = wiring_split.merge_nets(LADDER, nets) if nets else LADDER
    assert ladder_current(tmp_path, text) == pytest.approx(1 / ohms, rel=1e-6)


# Command line

def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          cwd=ROOT)


def test_command_line_counts_each_net(tmp_path):
    out = tmp_path / "merged.spice"
    result = run_script(CASES / "wiring_split_stage.spice", out, "--net", "RFOUT", "--net", "VSS")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["RFOUT: 4 wire resistors removed", "VSS: 1 wire resistors removed",
                                          "total: 5 wire resistors removed"]
    assert out.read_text() == wiring_split.merge_nets(STAGE, ["RFOUT", "VSS"])


@pytest.mark.parametrize("source, net, message", [("missing.spice", "RFOUT", "No such file"),
                                                  (CASES / "wiring_split_stage.spice", "nokit", "no node of net nokit")])
def test_command_line_fails(tmp_path, source, net, message):
    out = tmp_path / "merged.spice"
    result = run_script(source, out, "--net", net)
    assert result.returncode != 0 and message in result.stderr
    assert not out.exists()


# study.py --netlist

def test_study_takes_a_given_stage(tmp_path, monkeypatch):
    path = tmp_path / "stage.spice"
    path.write_text(STAGE)
    netlist = study.stage_netlist(path, "schematic")
    monkeypatch.setattr(study, "EXTRACTED_STAGE", netlist)
    monkeypatch.setattr(study, "CELL_NETLISTS", [netlist])
    includes = [line for line in study.header("slow", "* title").splitlines() if line.startswith(".include")]
    assert includes == [f".include {path.resolve()}"]


@pytest.mark.parametrize("text, cells, message", [(None, "schematic", "is no file"),
                                                  (LADDER.replace("pa_stage", "pa_cell_400"), "schematic",
                                                   "holds no subcircuit pa_stage"),
                                                  (LADDER, "stage", "cannot go with --cells stage")])
def test_study_refuses_a_wrong_stage(tmp_path, text, cells, message):
    path = tmp_path / "stage.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SystemExit, match=message):
        study.stage_netlist(path, cells)


def test_study_command_line_refuses_a_missing_stage(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "blocks" / "pa_stage" / "study.py"), "bench", "--bench", "power",
                             "--netlist", str(tmp_path / "missing.spice"), "--out", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode != 0 and "is no file" in result.stderr
    assert not (tmp_path / "bench").exists()
