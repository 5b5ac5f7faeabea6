import re

import numpy as np
import pytest

from benches import post_inputs
from cases import post_cases
from cases.primitive_cases import load_block
from test_stability_post import AT_1GHZ, UNDER_1GHZ, stability_files

study = load_block("study")


# A bare output margin below zero is read here with its code
def test_stability_leasts_read_a_port_that_reflects_more(tmp_path):
    stability_files(tmp_path, [("101", "high", "bare_output_margin", 150, -0.002),
                               ("101", "high", "mu_bare", 150, 0.9)])
    found = study.stability_leasts(tmp_path)
    assert found["bare_output_margin"][:2] == (-0.002, "101")
    assert found["mu_bare"][:2] == (0.9, "101")
    assert found["mu"][0] == pytest.approx(1.5)


# Unequal least values in two codes, in both orders
@pytest.mark.parametrize("first, second, expected", [(0.8, 0.95, "001"), (0.95, 0.8, "110")])
def test_stability_leasts_take_the_least_code(tmp_path, first, second, expected):
    stability_files(tmp_path, [("001", "low", "mu", 30, first), ("110", "high", "mu", 40, second)])
    assert study.stability_leasts(tmp_path)["mu"][:2] == (min(first, second), expected)


@pytest.mark.parametrize("band, index", [("low", 150), ("high", UNDER_1GHZ)])
def test_stability_leasts_leave_the_bare_stage_under_1ghz(tmp_path, band, index):
    stability_files(tmp_path, [("011", band, "mu_bare", index, 0.5), ("011", "high", "mu_bare", AT_1GHZ, 1.1)])
    assert study.stability_leasts(tmp_path)["mu_bare"][:2] == (1.1, "011")


def test_stability_leasts_missing_bare_column_fails(tmp_path):
    path = stability_files(tmp_path)["100", "high"]
    table = post_inputs.read_table(path, scale="frequency")
    del table["bare_output_margin"]
    post_cases.write_table(path, table)
    with pytest.raises(Exception, match="code 100: the high band's column bare_output_margin is missing"):
        study.stability_leasts(tmp_path)


def test_stability_leasts_missing_table_fails(tmp_path):
    paths = stability_files(tmp_path)
    paths["111", "low"].unlink()
    # study.py loads the post scripts' module by its own path, so its error class is another object
    with pytest.raises(Exception, match="cannot read .*stability_low_111.txt") as caught:
        study.stability_leasts(tmp_path)
    assert type(caught.value).__name__ == post_inputs.TableError.__name__


def test_bench_posts_name_each_bench_of_the_configuration():
    posts = study.bench_posts()
    assert set(posts) == {"power", "power_mc", "stress", "ladder", "stability"}
    assert posts["power_mc"][:2] == ("power_mc", "power_post.py")
    assert "--rated-drive" in posts["power"][2]
    assert posts["ladder"][2] == ["--widths", "400,300,175"]


def test_hybrid_header_includes_the_extracted_cells(monkeypatch):
    netlists = study.cell_netlists("extracted")
    monkeypatch.setattr(study, "CELL_NETLISTS", netlists)
    text = study.header("slow", "* title")
    assert [line for line in text.splitlines() if "pa_cell_" in line] == [f".include {path}" for path in netlists]
    assert all("build/extracted" in str(path) for path in netlists)


def test_sample_header_loads_the_mismatch_sections():
    text = study.header("tt", "* title", sample=3)
    assert ".lib cornerMOSlv.lib mos_tt_mismatch" in text and ".lib cornerCAP.lib cap_typ_mismatch" in text
    assert ".option seed=3" in text
    assert "_mismatch" not in study.header("tt", "* title")


def test_header_carries_the_configured_options(monkeypatch):
    monkeypatch.setattr(study, "SPICE_OPTIONS", "klu")
    assert ".option seed=1 klu" in study.header("tt", "* title").splitlines()


@pytest.mark.parametrize("text", ['[spice]\noptions = 3\n', '[spice]\noptions = ["klu"]\n'])
def test_configured_options_refuse_a_garbled_value(tmp_path, monkeypatch, text):
    (tmp_path / "stage.toml").write_text(text)
    monkeypatch.setattr(study, "CONFIGURATION", tmp_path / "stage.toml")
    with pytest.raises(SystemExit, match="not a string"):
        study.configured_options()


def test_configured_options_default_to_none(tmp_path, monkeypatch):
    (tmp_path / "stage.toml").write_text('name = "stage"\n')
    monkeypatch.setattr(study, "CONFIGURATION", tmp_path / "stage.toml")
    assert study.configured_options() == ""


# One instance a finger, as an extraction writes the devices
def test_split_fingers_by_hand():
    text = ("XMS GATE off VSS VSS sg13_lv_nmos w=300u l=0.13u ng=16\n"
            "XMC CG sense VSS VSS sg13_hv_nmos w=30u l=0.45u ng=1\n"
            "XRS RFIN VSS VSS rppd w=4u l=1.5u\n")
    lines = study.split_fingers(text).splitlines()
    assert lines[:2] == ["XMS_1 GATE off VSS VSS sg13_lv_nmos w=18.75u l=0.13u ng=1",
                         "XMS_2 GATE off VSS VSS sg13_lv_nmos w=18.75u l=0.13u ng=1"]
    assert len(lines) == 18 and lines[15].startswith("XMS_16 ")
    assert lines[16:] == ["XMC_1 CG sense VSS VSS sg13_hv_nmos w=30u l=0.45u ng=1", "XRS RFIN VSS VSS rppd w=4u l=1.5u"]


def test_device_count_follows_each_placement():
    text = """.subckt row A B
X1 A B B B sg13_hv_nmos w=20u l=2u ng=1
X2 A B B B sg13_hv_nmos w=20u l=2u ng=1
.ends row
.subckt pa_stage A B
Xrow1 A B row
Xrow2 A B row
XR A B B rppd w=1u l=2u
.ends pa_stage
"""
    assert study.device_count([text]) == {"sg13_hv_nmos": 4, "rppd": 1}
    with pytest.raises(SystemExit, match="no subcircuit pa_stage"):
        study.device_count([text.replace("pa_stage", "other")])


def test_drawn_stage_counts_its_fingers():
    cells = [path.read_text() for path in study.cell_netlists("schematic")]
    stage = (study.ROOT / "blocks" / "pa_stage" / "pa_stage.spice").read_text()
    split = study.device_count(cells + [study.split_fingers(stage)])
    # The cells' LV arrays stay one instance each beside 79 clamp fingers, 3 replicas and the diode
    assert split["sg13_lv_nmos"] == 3 + 36 + 27 + 16 + 3 + 1
    # 35 HV instances of the cells, 170 decoupling fingers, and the cascode clamp and 3 inverters of two fingers
    assert split["sg13_hv_nmos"] == 35 + 170 + 2 + 3 * 2


# Sweeps of the power deck

POWER = post_cases.POWER_DECK.read_text()
OLD_111 = [-10, -7, -4, -1] + list(range(0, 10))
OLD_001 = [-4, -1, 2, 5, 8] + list(range(11, 20))


def staircase(deck, folder):
    """Each code's steps as (dBm, cycles), from the deck's own sources in ngspice."""
    lines = [line for line in post_cases.sweep_lines(deck) if not line.startswith(("Bsource ", "Rsource "))]
    second = re.findall(r"^alterparam (?!ena=|enb=).*$", deck, re.MULTILINE)
    control = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15", "run", "wrdata sweep_111.txt pin_dbm",
               *second, "reset", "run", "wrdata sweep_001.txt pin_dbm", ".endc", ".end"]
    post_cases.run_deck("\n".join(["* sweep of the power bench", *lines, *control]) + "\n", folder)
    steps = {}
    for code in ("111", "001"):
        table = post_inputs.read_table(folder / f"sweep_{code}.txt")
        time, level = table["time"], table["pin_dbm"]
        starts = np.concatenate(([0], np.nonzero(np.diff(level))[0] + 1))
        ends = np.append(time[starts[1:]], time[-1])
        steps[code] = [(float(level[start]), round((end - time[start]) * post_cases.FREQUENCY))
                       for start, end in zip(starts, ends)]
    return steps


def test_reference_sweep_is_the_old_staircase_with_the_decks_holds(tmp_path):
    deck = study.with_sweep(POWER, *study.sweep_variants(POWER)["reference"])
    steps = staircase(deck, tmp_path)
    shared, second = study.sweep_of(POWER)
    for code, levels, hold in (("111", OLD_111, shared["hold"]), ("001", OLD_001, second["hold"])):
        assert [level for level, _ in steps[code]] == pytest.approx(levels, abs=1e-9)
        assert [cycles for _, cycles in steps[code]] == [shared["first_hold"]] + [hold] * 13


def test_study_reads_the_sweep_that_the_deck_runs(tmp_path):
    shared, second = study.sweep_of(POWER)
    steps = staircase(POWER, tmp_path)
    for code, values in (("111", shared), ("001", {**shared, **second})):
        holds = [values["first_hold"]] + [values["hold"]] * (int(values["steps"]) - 1)
        assert [level for level, _ in steps[code]] == pytest.approx(study.sweep_levels(values), abs=1e-9)
        assert [cycles for _, cycles in steps[code]] == holds
        assert sum(holds) == study.sweep_cycles(values)


@pytest.mark.parametrize("line", ["XMS GATE off VSS VSS sg13_lv_nmos w=0.3m l=0.13u ng=16",
                                  "XMS GATE off VSS VSS sg13_lv_nmos w=300u l=0.13u ng=16 m=1"])
def test_split_fingers_refuses_an_instance_it_cannot_split(line):
    with pytest.raises(SystemExit, match="cannot split the MOS instance"):
        study.split_fingers(line + "\n")


@pytest.mark.parametrize("settings", [["timestep"], ["timestep=4p", "=4p"], ["timestep= 4p"]])
def test_garbled_settings_fail(settings):
    with pytest.raises(SystemExit, match="NAME=VALUE"):
        study.parameter_values(settings)


def test_settings_by_name():
    assert study.parameter_values(["timestep=4p", "cycles=6"]) == {"timestep": "4p", "cycles": "6"}


# Hold study

def hold_results(differences):
    """Figures of study hold at one point, each code's tripled hold moved by its difference."""
    results = {}
    for factor in (1, 3):
        results["tt", factor] = {f"p1db_{code}_dbm": 10.0 + (difference if factor == 3 else 0.0)
                                 for code, difference in differences.items()}
    return results


def test_held_sweep_triples_every_hold():
    shared, second = study.sweep_of(POWER)
    held, held_second = study.held_sweep(shared, second, 3)
    assert held["first_hold"] == 3 * shared["first_hold"] and held["hold"] == 3 * shared["hold"]
    assert held_second["hold"] == 3 * second["hold"]
    assert {name: value for name, value in held.items() if "hold" not in name} == \
        {name: value for name, value in shared.items() if "hold" not in name}


def test_hold_study_runs_the_tripled_sweep(tmp_path):
    shared, second = study.sweep_of(POWER)
    steps = staircase(study.with_sweep(POWER, *study.held_sweep(shared, second, 3)), tmp_path)
    for code, values in (("111", shared), ("001", {**shared, **second})):
        assert [cycles for _, cycles in steps[code]] == \
            [3 * values["first_hold"]] + [3 * values["hold"]] * (int(values["steps"]) - 1)


@pytest.mark.parametrize("difference, passes", [(0.199, True), (-0.199, True), (0.201, False), (-0.201, False)])
def test_hold_verdict_either_side_of_its_bound(difference, passes):
    rows = study.hold_differences(hold_results({"111": 0.01, "001": difference}), ["tt"])
    if passes:
        study.hold_verdict(rows)
    else:
        with pytest.raises(SystemExit, match="code 001 at tt moves by"):
            study.hold_verdict(rows)


# Two codes past the bound, in both orders: the one that moves most is named.
@pytest.mark.parametrize("differences, named", [({"111": 0.25, "001": -0.3}, "001"), ({"111": 0.3, "001": -0.25}, "111")])
def test_hold_verdict_names_the_code_that_moves_most(differences, named):
    rows = study.hold_differences(hold_results(differences), ["tt"])
    with pytest.raises(SystemExit, match=f"code {named} at tt"):
        study.hold_verdict(rows)


@pytest.mark.parametrize("spoil", [lambda results: results.pop(("tt", 3)),
                                   lambda results: results["tt", 1].pop("p1db_001_dbm"),
                                   lambda results: results["tt", 3].update(p1db_111_dbm=float("nan"))])
def test_hold_study_without_both_figures_fails(spoil):
    results = hold_results({"111": 0.0, "001": 0.0})
    spoil(results)
    with pytest.raises(SystemExit, match="no finite"):
        study.hold_differences(results, ["tt"])


def test_hold_verdict_without_rows_fails():
    with pytest.raises(SystemExit, match="no figures"):
        study.hold_verdict([])
