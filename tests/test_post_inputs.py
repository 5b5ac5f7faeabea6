import argparse
import math

import pytest

from benches import post_inputs


def parse(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir")
    return parser.parse_args(argv)


def run(capsys, figures, argv=()):
    def measure(options, folder):
        if isinstance(figures, Exception):
            raise figures
        return figures

    status = post_inputs.run("bench_post", parse, measure, list(argv))
    out, err = capsys.readouterr()
    return status, out, err


def test_figures_are_printed_in_full(tmp_path, capsys):
    status, out, _ = run(capsys, [("mu_min", 1.0548269104), ("step_min_db", -0.5)], ["--dir", str(tmp_path)])
    assert status == 0
    assert out == "mu_min = 1.05482691\nstep_min_db = -0.5\n"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_figure_that_is_not_finite_fails(tmp_path, capsys, value):
    status, out, err = run(capsys, [("mu_min", 1.1), ("mu_bare_min", value)], ["--dir", str(tmp_path)])
    assert status == 1 and out == ""
    assert f"bench_post: mu_bare_min is {value}" in err


@pytest.mark.parametrize("error", [post_inputs.PostError("no output"), post_inputs.TableError("no output"),
                                   OSError("no output")])
def test_measurement_error_fails(tmp_path, capsys, error):
    status, out, err = run(capsys, error, ["--dir", str(tmp_path)])
    assert status == 1 and out == ""
    assert "bench_post: no output" in err


def test_folder_from_the_environment(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run(capsys, [("mu_min", 1.1)])[0] == 0
    monkeypatch.delenv("SIGNOFF_DIR")
    status, out, err = run(capsys, [("mu_min", 1.1)])
    assert status == 1 and out == "" and "no folder given" in err


def test_unknown_option_fails(capsys):
    assert run(capsys, [("mu_min", 1.1)], ["--folder", "x"])[0] == 2
