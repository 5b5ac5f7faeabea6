import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cases import latchup_cases

REPO = Path(__file__).resolve().parent.parent

AREA = re.compile(r"N\+Activ beyond 20 um of a tie: x (\S+) to (\S+), y (\S+) to (\S+) um, up to (\S+) um from a tie")


def check(path, *arguments):
    result = subprocess.run([sys.executable, "-m", "duiprimkit.latchup_check", str(path), *arguments],
                            cwd=REPO, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout, result.stderr


def passes(path, *arguments):
    code, out, err = check(path, *arguments)
    assert code == 0, out + err
    assert out.splitlines()[-1] == "latchup check: PASS"
    return out


def fails(path, *arguments):
    code, out, err = check(path, *arguments)
    assert code == 1, out + err
    assert "PASS" not in out
    assert (out + err).splitlines()[-1].startswith("latchup check: FAIL")
    return out + err


def areas(out):
    """Box and greatest distance of each area that the check lists, in um."""
    return [tuple(float(value) for value in match.groups()) for match in AREA.finditer(out)]


# Distance to a tie

def test_tie_within_20um(tmp_path):
    out = passes(latchup_cases.tie_at(tmp_path / "near.gds", 19.9))
    assert out.splitlines()[0] == "top: 1 N+Activ polygon in PWell, 1 pSD-PWell tie with a contact on VSS"


def test_tie_beyond_20um(tmp_path):
    out = fails(latchup_cases.tie_at(tmp_path / "far.gds", 20.1))
    # The portion of the N+Activ box beyond is the 0.1 um along its far side, 20.1 um from the tie
    assert areas(out) == [(0.0, 0.1, 0.0, 2.0, pytest.approx(20.1, abs=0.003))]
    assert out.splitlines()[-1] == "latchup check: FAIL (1 area of N+Activ beyond 20 um of a tie)"


# Every portion of a polygon is judged, not the polygon as a whole

def test_strip_in_ring_just_inside(tmp_path):
    passes(latchup_cases.in_ring(tmp_path / "inside.gds", 19.95))


def test_strip_in_ring_just_beyond(tmp_path):
    # The middle line of the strip is 20.05 um from the top and the bottom side, so the portion of the
    # strip beyond 20 um of both runs 0.05 um either side of it, and from 20 um right of the hole's left
    # side to 20 um left of its right side. The deck, which judges whole polygons, passes it.
    out = fails(latchup_cases.in_ring(tmp_path / "beyond.gds", 20.05))
    [(x0, x1, y0, y1, far)] = areas(out)
    assert (x0, x1, y0, y1) == (20.0, 50.0, 20.0, 20.1)
    assert far == pytest.approx(20.05, abs=0.003)


@pytest.mark.parametrize("offset", [14.135, 14.15])
def test_diagonal_to_a_tie_corner(tmp_path, offset):
    # The box's far corner is 14.135 * sqrt 2 = 19.990 um or 14.15 * sqrt 2 = 20.011 um from the tie's
    # corner. It is within 20 um of the tie along both axes, so a square growth would pass both.
    path = latchup_cases.diagonal(tmp_path / "diagonal.gds", offset)
    if math.hypot(offset, offset) < 20.0:
        passes(path)
        return
    out = fails(path)
    # Only a sliver at the far corner is beyond, where the circle of 20 um about the tie's corner cuts
    # the box, at 20 ** 2 - 14.15 ** 2 = 14.134 ** 2
    [(x0, x1, y0, y1, far)] = areas(out)
    assert (x1, y1) == (offset, offset)
    assert x0 == y0 == pytest.approx(math.sqrt(20.0 ** 2 - offset ** 2), abs=0.003)
    # Its greatest distance is the far corner's, by Pythagoras from the tie's corner
    assert far == pytest.approx(math.hypot(offset, offset), abs=0.003)


# What counts as N+Activ and as a tie

def test_no_tie(tmp_path):
    assert "no pSD-PWell tie with a contact" in fails(latchup_cases.no_tie(tmp_path / "notie.gds"))


def test_uncontacted_tie_alone(tmp_path):
    out = fails(latchup_cases.tie_at(tmp_path / "nocont.gds", 5.0, contact=False))
    assert "1 without, not counted" in out
    assert "no pSD-PWell tie with a contact" in out


@pytest.mark.parametrize("contact", [False, True])
def test_uncontacted_tie_does_not_count(tmp_path, contact):
    path = latchup_cases.uncontacted_near_tie(tmp_path / "nocont.gds", contact=contact)
    if contact:
        passes(path)
    else:
        out = fails(path)
        assert "1 without, not counted" in out
        assert len(areas(out)) == 1


@pytest.mark.parametrize("nwell", [True, False])
def test_n_plus_in_nwell_not_judged(tmp_path, nwell):
    path = latchup_cases.nwell_n_plus(tmp_path / "nwell.gds", nwell=nwell)
    if nwell:
        out = passes(path)
        assert out.splitlines()[0].startswith("top: 1 N+Activ polygon in PWell")
    else:
        assert [area[:2] for area in areas(fails(path))] == [(40.0, 42.0)]


@pytest.mark.parametrize("nwell", [True, False])
def test_p_plus_in_nwell_is_no_tie(tmp_path, nwell):
    path = latchup_cases.nwell_tie(tmp_path / "nwell.gds", nwell=nwell)
    if nwell:
        assert len(areas(fails(path))) == 1
    else:
        passes(path)


# The box is 2 um wide, so that its far side is 19.9 um from a tie at 17.9 um
@pytest.mark.parametrize("left, right", [(5.0, 30.0), (30.0, 5.0), (17.9, 25.0), (25.0, 17.9)])
def test_nearer_of_two_ties(tmp_path, left, right):
    out = passes(latchup_cases.two_ties(tmp_path / "two.gds", left, right))
    assert "2 pSD-PWell ties with a contact on VSS" in out


def test_both_ties_beyond(tmp_path):
    # The middle of the box is 21.1 um from both ties, its sides 20.1 um from the nearer
    [(x0, x1, y0, y1, far)] = areas(fails(latchup_cases.two_ties(tmp_path / "two.gds", 20.1, 20.1)))
    assert (x0, x1, y0, y1) == (0.0, 2.0, 0.0, 2.0)
    assert far == pytest.approx(21.1, abs=0.003)


def test_hierarchy_flattened(tmp_path):
    passes(latchup_cases.hierarchy(tmp_path / "near.gds", second=15.0))
    [area] = areas(fails(latchup_cases.hierarchy(tmp_path / "far.gds", second=20.0)))
    assert area[:4] == (20.0, 22.0, 0.0, 2.0)


# A tie counts only where its contacts' Metal1 is on the net (Design review of the plan, Sixth review, case L3)

def test_two_blocks_without_strip(tmp_path):
    # The inner side of each block is 35.5 um from the ring's nearer side and 42.5 um from its farther one
    out = fails(latchup_cases.two_blocks(tmp_path / "blocks.gds"))
    assert areas(out) == [(20.0, 88.0, 20.0, 35.5, pytest.approx(35.5, abs=0.003)),
                          (20.0, 88.0, 42.5, 58.0, pytest.approx(35.5, abs=0.003))]


@pytest.mark.parametrize("strip", ["floating", "bare"])
def test_two_blocks_with_strip_off_vss(tmp_path, strip):
    out = fails(latchup_cases.two_blocks(tmp_path / "blocks.gds", strip=strip))
    assert out.splitlines()[0] == ("top: 2 N+Activ polygons in PWell, 1 pSD-PWell tie with a contact on VSS, "
                                   "1 contacted but off VSS, not counted")
    assert [area[4] for area in areas(out)] == [pytest.approx(35.5, abs=0.003)] * 2


def test_two_blocks_with_strip_on_vss(tmp_path):
    out = passes(latchup_cases.two_blocks(tmp_path / "blocks.gds", strip="wired"))
    assert "2 pSD-PWell ties with a contact on VSS" in out


@pytest.mark.parametrize("wired", ["lower", "upper"])
def test_one_of_two_contacts_on_vss(tmp_path, wired):
    passes(latchup_cases.two_contacts(tmp_path / "contacts.gds", wired))


def test_ties_on_another_net(tmp_path):
    path = latchup_cases.tie_at(tmp_path / "bulk.gds", 5.0, net="B", vss_line=True)
    out = fails(path)
    assert "0 pSD-PWell ties with a contact on VSS, 1 contacted but off VSS, not counted" in out
    assert "no pSD-PWell tie with a contact on VSS" in out
    assert "1 pSD-PWell tie with a contact on B" in passes(path, "--net", "B")


@pytest.mark.parametrize("net, arguments, missing", [(None, [], "VSS"), ("VSS", ["--net", "B"], "B")])
def test_no_label_of_the_net(tmp_path, net, arguments, missing):
    path = latchup_cases.tie_at(tmp_path / "nolabel.gds", 5.0, net=net)
    assert f"no {missing} label on a metal in cell top" in fails(path, *arguments)


@pytest.mark.parametrize("net", ["", " "])
def test_empty_net(tmp_path, net):
    assert "empty net name" in fails(latchup_cases.tie_at(tmp_path / "near.gds", 5.0), "--net", net)


# Cells with nothing to judge

@pytest.mark.parametrize("net", ["VSS", None])
def test_passive_cell(tmp_path, net):
    path = latchup_cases.passive(tmp_path / "passive.gds", net=net)
    out = passes(path, "--passive")
    assert out.splitlines()[0] == "top: no N+Activ in PWell, nothing to judge"
    assert "give --passive" in fails(path)


def test_passive_does_not_excuse_n_plus(tmp_path):
    out = fails(latchup_cases.passive(tmp_path / "passive.gds", with_n_plus=True), "--passive")
    assert len(areas(out)) == 1


@pytest.mark.parametrize("arguments", [[], ["--passive"]])
def test_empty_cell(tmp_path, arguments):
    assert "cell top is empty" in fails(latchup_cases.empty_cell(tmp_path / "empty.gds"), *arguments)


# Inputs the check cannot judge

def test_missing_file(tmp_path):
    assert "no such file" in fails(tmp_path / "missing.gds")


@pytest.mark.parametrize("spoil", [latchup_cases.garbled, latchup_cases.zero_bytes])
def test_unreadable_file(tmp_path, spoil):
    assert "cannot read" in fails(spoil(tmp_path / "spoilt.gds"))


def test_no_top_cell(tmp_path):
    assert "exactly one top cell" in fails(latchup_cases.no_cell(tmp_path / "nocell.gds"))


def test_two_top_cells(tmp_path):
    path = latchup_cases.two_tops(tmp_path / "tops.gds")
    assert "exactly one top cell" in fails(path)
    passes(path, "top")
    assert "no pSD-PWell tie" in fails(path, "other")


def test_unknown_cell(tmp_path):
    assert "no cell named absent" in fails(latchup_cases.no_tie(tmp_path / "notie.gds"), "absent")


# The power cells of the generator

@pytest.mark.parametrize("name", ["pa_cell_400", "pa_cell_300", "pa_cell_175"])
def test_power_cell(tmp_path, name):
    passes(latchup_cases.power_cell(tmp_path / f"{name}.gds", name))
