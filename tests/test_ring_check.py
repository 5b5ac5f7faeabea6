import subprocess
import sys
from pathlib import Path

import pytest

from cases import ring_cases

REPO = Path(__file__).resolve().parent.parent


def check(path, *arguments):
    result = subprocess.run([sys.executable, "-m", "duiprimkit.ring_check", str(path), *arguments],
                            cwd=REPO, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout, result.stderr


def passes(path, *arguments):
    code, out, err = check(path, *arguments)
    assert code == 0, out + err
    assert out.splitlines()[-1] == "ring check: PASS"
    return out


def fails(path, *arguments):
    code, out, err = check(path, *arguments)
    assert code != 0, out + err
    assert "PASS" not in out
    return out + err


# Rings that pass

def test_good_ring(tmp_path):
    out = passes(ring_cases.good_ring(tmp_path / "good.gds"))
    assert out.splitlines()[0] == "array 1 at (1.665, 1.000): ring ok"


def test_keyhole_ring(tmp_path):
    passes(ring_cases.good_ring(tmp_path / "keyhole.gds", keyhole=True))


def test_two_arrays_in_one_ring(tmp_path):
    out = passes(ring_cases.two_arrays(tmp_path / "two.gds"))
    assert out.count("ring ok") == 2


def test_thick_gate_array(tmp_path):
    passes(ring_cases.thick_ring(tmp_path / "thick.gds"))


def test_one_contact(tmp_path):
    passes(ring_cases.good_ring(tmp_path / "one_contact.gds", contact_count=1))


def test_tied_through_metal2(tmp_path):
    passes(ring_cases.good_ring(tmp_path / "metal2.gds", label_layer=(10, 25), via_strap="joined"))


def test_tied_through_top_metal2(tmp_path):
    passes(ring_cases.top_metal_ring(tmp_path / "top_metal2.gds"))


def test_top_metal2_label_without_its_cut(tmp_path):
    assert "not connected to a VSS label" in fails(ring_cases.top_metal_ring(tmp_path / "open.gds", joined=False))


def test_hierarchy_flattened(tmp_path):
    out = passes(ring_cases.hierarchy(tmp_path / "hierarchy.gds"))
    assert out.count("ring ok") == 2


def test_named_cell(tmp_path):
    passes(ring_cases.two_tops(tmp_path / "tops.gds"), "top")


# Rings tied to another net

def test_ring_on_named_net(tmp_path):
    out = passes(ring_cases.good_ring(tmp_path / "bulk.gds", label="B"), "--net", "B")
    assert out.splitlines()[0] == "array 1 at (1.665, 1.000): ring ok"


def test_named_net_with_named_cell(tmp_path):
    passes(ring_cases.two_tops(tmp_path / "tops.gds"), "top", "--net", "VSS")


@pytest.mark.parametrize("device, w, l, ng", [("sg13_lv_nmos", 2.0, 0.13, 2), ("sg13_hv_nmos", 5.0, 0.45, 2)])
def test_lone_array_of_sweep(tmp_path, device, w, l, ng):
    path = ring_cases.lone_array(tmp_path / "lone.gds", device, w, l, ng)
    passes(path, "--net", "B")
    assert "not connected to a VSS label" in fails(path)


# Array grouping at the merge distance

def test_channels_just_inside_merge_distance(tmp_path):
    out = passes(ring_cases.spaced_channels(tmp_path / "near.gds", 1.995))
    assert out.count("ring ok") == 1


def test_channels_just_past_merge_distance(tmp_path):
    out = passes(ring_cases.spaced_channels(tmp_path / "far.gds", 2.005))
    assert out.count("ring ok") == 2


# Rings that fail

def test_gap_in_ring(tmp_path):
    out = fails(ring_cases.good_ring(tmp_path / "gap.gds", gap=True))
    assert "no closed p+ ring" in out
    assert "ring check: FAIL (1 of 1 arrays)" in out


def test_keyhole_ring_with_gap(tmp_path):
    fails(ring_cases.good_ring(tmp_path / "keyhole_gap.gds", keyhole=True, gap=True))


def test_n_plus_ring(tmp_path):
    assert "no closed p+ ring" in fails(ring_cases.good_ring(tmp_path / "nplus.gds", p_plus=False))


@pytest.mark.parametrize("label", [None, "GND"])
def test_ring_without_vss_label(tmp_path, label):
    out = fails(ring_cases.good_ring(tmp_path / "label.gds", label=label))
    assert "not connected to a VSS label" in out


def test_bulk_ring_checked_for_vss(tmp_path):
    assert "not connected to a VSS label" in fails(ring_cases.good_ring(tmp_path / "bulk.gds", label="B"))


def test_vss_ring_checked_for_bulk(tmp_path):
    out = fails(ring_cases.good_ring(tmp_path / "vss.gds"), "--net", "B")
    assert "not connected to a B label" in out
    assert "ring check: FAIL (1 of 1 arrays)" in out


def test_vss_label_off_metal(tmp_path):
    fails(ring_cases.good_ring(tmp_path / "off.gds", label_layer=(10, 25)))


def test_metal2_strap_without_via(tmp_path):
    fails(ring_cases.good_ring(tmp_path / "novia.gds", label_layer=(10, 25), via_strap="apart"))


def test_ring_without_contacts(tmp_path):
    assert "ring has no contact" in fails(ring_cases.good_ring(tmp_path / "nocont.gds", contacts=False))


def test_ring_without_metal1(tmp_path):
    assert "not covered by Metal1" in fails(ring_cases.good_ring(tmp_path / "nometal.gds", metal=False))


def test_unringed_thick_gate_array(tmp_path):
    fails(ring_cases.thick_unringed(tmp_path / "thick.gds"))


@pytest.mark.parametrize("ringed, bad", [((True, False), 2), ((False, True), 1)])
def test_one_of_two_arrays_ringed(tmp_path, ringed, bad):
    out = fails(ring_cases.two_arrays(tmp_path / "one.gds", ringed=ringed))
    assert f"array {bad} at" in out
    assert [line for line in out.splitlines() if "no closed p+ ring" in line][0].startswith(f"array {bad} ")
    assert "ring check: FAIL (1 of 2 arrays)" in out


def test_one_of_two_instances_ringed(tmp_path):
    fails(ring_cases.hierarchy(tmp_path / "hierarchy.gds", both_ringed=False))


# Inputs the check cannot judge

def test_missing_file(tmp_path):
    assert "no such file" in fails(tmp_path / "missing.gds")


@pytest.mark.parametrize("spoil", [ring_cases.garbled, ring_cases.truncated])
def test_unreadable_file(tmp_path, spoil):
    assert "cannot read" in fails(spoil(tmp_path / "spoilt.gds"))


@pytest.mark.parametrize("net", ["", " "])
def test_empty_net(tmp_path, net):
    assert "empty net name" in fails(ring_cases.good_ring(tmp_path / "good.gds"), "--net", net)


def test_missing_net(tmp_path):
    assert "--net: expected one argument" in fails(ring_cases.good_ring(tmp_path / "good.gds"), "--net")


def test_no_array(tmp_path):
    assert "no NMOS array" in fails(ring_cases.no_array(tmp_path / "empty.gds"))


def test_no_top_cell(tmp_path):
    assert "exactly one top cell" in fails(ring_cases.no_cell(tmp_path / "nocell.gds"))


def test_two_top_cells(tmp_path):
    assert "exactly one top cell" in fails(ring_cases.two_tops(tmp_path / "tops.gds"))


def test_unknown_cell(tmp_path):
    assert "no cell named absent" in fails(ring_cases.good_ring(tmp_path / "good.gds"), "absent")
