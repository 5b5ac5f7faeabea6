import os
import shutil
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def project(tmp_path):
    """A copy of .ci/run in a bare project whose make and signoff are stand-ins."""
    (tmp_path / ".ci").mkdir()
    shutil.copy(ROOT / ".ci" / "run", tmp_path / ".ci" / "run")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("")
    (tmp_path / "kit" / "ihp-sg13g2").mkdir(parents=True)
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "signoff").write_text("#!/bin/sh\nexit 0\n")
    (tools / "signoff").chmod(0o755)
    return tmp_path


def stand_in_make(project, body):
    make = project / "tools" / "make"
    make.write_text(f"#!/bin/sh\n{body}\n")
    make.chmod(0o755)


def ci(project, limit):
    environment = dict(os.environ, PATH=f"{project / 'tools'}:{os.environ['PATH']}", PDK_ROOT=str(project / "kit"))
    environment.pop("CI_LIMIT_SECONDS", None)
    if limit is not None:
        environment["CI_LIMIT_SECONDS"] = limit
    start = time.monotonic()
    result = subprocess.run(["bash", str(project / ".ci" / "run")], env=environment, capture_output=True,
                            text=True, timeout=120)
    return result, time.monotonic() - start


def test_run_past_the_limit_is_stopped(project):
    stand_in_make(project, "sleep 60")
    result, seconds = ci(project, "2")
    assert result.returncode != 0
    assert "CI: FAIL, stopped at the time limit of 2 s" in result.stderr
    assert seconds < 30


def test_run_within_the_limit_passes(project):
    stand_in_make(project, "exit 0")
    result, _ = ci(project, "20")
    assert result.returncode == 0, result.stderr
    assert "stopped" not in result.stderr


def test_failure_within_the_limit_keeps_its_status(project):
    stand_in_make(project, "exit 2")
    result, _ = ci(project, "20")
    assert result.returncode == 2
    assert "stopped" not in result.stderr


@pytest.mark.parametrize("limit", ["3601", "0", "ten", "", "-5", "1.5"])
def test_limit_only_shortened(project, limit):
    stand_in_make(project, "exit 0")
    result, _ = ci(project, limit)
    if limit == "":
        # an empty variable means no variable, and the specification's 60 minutes hold
        assert result.returncode == 0, result.stderr
    else:
        assert result.returncode != 0
        assert "CI_LIMIT_SECONDS must be a whole number of seconds from 1 to 3600" in result.stderr


def test_default_limit_is_the_specifications_hour():
    text = (ROOT / ".ci" / "run").read_text()
    assert "\nlimit=3600\n" in text
