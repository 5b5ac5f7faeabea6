import itertools
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from cases import passive_cases

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "stability.sp"
CASES = Path(__file__).resolve().parent / "cases"
CODES = ["".join(bits) for bits in itertools.product("01", repeat=3)]
sys.path.insert(0, str(ROOT / "benches"))
import stability_post  # noqa: E402

STAGE_MODELS = """.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
"""


def run_bench(folder, includes, models="", drop=()):
    """The stability deck with the given subcircuits in place of the stage's, and its post script's figures."""
    title, body = DECK.read_text().split("\n", 1)
    body = "\n".join(line for line in body.splitlines() if not line.startswith(drop or "\0"))
    lines = "".join(f".include {path}\n" for path in includes)
    passive_cases.simulate(f"{title}\n{models}.param vdd=1.8\n{lines}{body}\n", folder, [])
    return stability_post.main(["--dir", str(folder)])


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# A unilateral two-port has mu = 1 / |S22|, and the bare stand-in's S22 is (100 - 50) / (100 + 50)
def test_lossy_unilateral_two_port(tmp_path, capsys):
    assert run_bench(tmp_path, [CASES / "unilateral_stage.spice"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["mu_bare_min"] == pytest.approx(3.0, rel=1e-6)

    for band in stability_post.BANDS:
        table = stability_post.read_band(tmp_path, band, "111")
        s22 = np.abs(table["s22_re"] + 1j * table["s22_im"])
        assert np.allclose(table["mu"], 1 / s22, rtol=1e-9)


# The stand-in's -100 ohm output reflects more than it receives, and mu = 1 / |S22| is 1/3 bare
def test_output_that_reflects_more_than_it_receives(tmp_path, capsys):
    assert run_bench(tmp_path, [CASES / "negative_output_stage.spice"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["mu_bare_min"] == pytest.approx(1 / 3, rel=1e-9)
    assert printed["mu_bare_min_low"] == pytest.approx(1 / 3, rel=1e-5)

    tables = [stability_post.read_band(tmp_path, band, "111") for band in stability_post.BANDS]
    mu = np.concatenate([table["mu"] for table in tables])
    s22 = np.concatenate([np.abs(table["s22_re"] + 1j * table["s22_im"]) for table in tables])
    assert np.concatenate([table["output_margin"] for table in tables]).min() < -1
    assert np.allclose(mu, 1 / s22, rtol=1e-9)
    assert printed["mu_min"] == pytest.approx(mu.min(), rel=1e-9) and printed["mu_min"] < 1


# Behind a DC block the input port sees an open at 1 Hz, where mu is not defined
def test_dc_blocked_port_fails(tmp_path, capsys):
    assert run_bench(tmp_path, [CASES / "dc_blocked_stage.spice"], drop=("Xshunt_in ",)) == 1
    captured = capsys.readouterr()
    assert "input_margin" in captured.err and "at 1 Hz" in captured.err
    assert captured.out == ""


def test_bench_shunt_inductor_gives_the_blocked_port_a_dc_path(tmp_path):
    assert run_bench(tmp_path, [CASES / "dc_blocked_stage.spice"]) == 0


# mu of the stage's schematic at tt against scikit-rf's reading of the Touchstone files
@pytest.fixture(scope="module")
def stage_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stability")
    cells = [ROOT / "blocks" / "pa_stage" / f"{name}.spice" for name in ["pa_cell_400", "pa_cell_300", "pa_cell_175",
                                                                          "pa_stage"]]
    assert run_bench(folder, cells, models=STAGE_MODELS) == 0
    return folder


def mu_of(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


@pytest.mark.parametrize("code", CODES)
def test_mu_agrees_with_scikit_rf(stage_run, code):
    network = skrf.Network(str(stage_run / f"stability_{code}.s2p"))
    tables = [stability_post.read_band(stage_run, band, code) for band in stability_post.BANDS]
    frequency = np.concatenate([tables[0]["frequency"][:-1], tables[1]["frequency"]])
    deck_mu = np.concatenate([tables[0]["mu"][:-1], tables[1]["mu"]])
    assert np.allclose(network.f, frequency, rtol=1e-12)
    assert np.allclose(mu_of(network.s), deck_mu, rtol=1e-9)

    # mu > 1 holds exactly where Rollet's K > 1 and |delta| < 1
    determinant = np.abs(np.linalg.det(network.s))
    assert np.array_equal(deck_mu > 1, (network.stability > 1) & (determinant < 1))
