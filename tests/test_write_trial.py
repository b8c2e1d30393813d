import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "study" / "cfgbit_write_trial.sh"


def trial(tmp_path, *arguments, path=None):
    environment = dict(os.environ, RUN_DIR=str(tmp_path / "run"))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run(["bash", str(SCRIPT), *arguments], capture_output=True, text=True, env=environment)


# ONE CASE AT ITS LEAST PULSE
# doc/cfgbit.rst gives 170 ps as the least writing pulse at ss, 125 C and 2 fF.

@pytest.mark.parametrize("width, status, writes", [("170", 0, "yes"), ("169", 1, "no"), ("2000", 0, "yes")])
def test_least_pulse_writes_and_one_ps_less_does_not(tmp_path, width, status, writes):
    result = trial(tmp_path, "ss", "125", "2f", width)
    assert result.returncode == status, result.stderr
    assert f"writes {writes}" in result.stdout
    assert "held Q at its rail yes" in result.stdout


# BAD INPUT

@pytest.mark.parametrize("arguments, words", [
    (("nokit", "125", "2f", "170"), "unknown corner nokit"),
    (("ss", "hot", "2f", "170"), "temperature hot is not a whole number of C"),
    (("ss", "125", "2", "170"), "load 2 is not a whole number of fF"),
    (("ss", "125", "2f", "40"), "width 40 is not a whole number of ps above the 40 ps edge"),
    (("ss", "125", "2f"), "give no arguments, or CORNER TEMPERATURE LOAD WIDTH_PS"),
])
def test_bad_arguments_fail(tmp_path, arguments, words):
    result = trial(tmp_path, *arguments)
    assert result.returncode == 1
    assert words in result.stderr


def test_missing_ngspice_fails(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in ("bash", "dirname", "mktemp", "mkdir", "cp", "sed", "awk", "seq"):
        (folder / tool).symlink_to(shutil.which(tool))
    result = trial(tmp_path, "ss", "125", "2f", "170", path=str(folder))
    assert result.returncode == 1
    assert "ngspice not found" in result.stderr


# A stand-in ngspice prints one measure garbled and leaves another out.
@pytest.mark.parametrize("printed, words", [
    ("error_write1 = 1.2.3\n", "error_write1 is 1.2.3"),
    ("", "error_write1 is missing"),
])
def test_garbled_or_missing_measure_fails(tmp_path, printed, words):
    folder = tmp_path / "bin"
    folder.mkdir()
    stand_in = folder / "ngspice"
    stand_in.write_text(f"#!/bin/bash\nprintf '{printed}'\n")
    stand_in.chmod(0o755)
    result = trial(tmp_path, "ss", "125", "2f", "170", path=f"{folder}:{os.environ['PATH']}")
    assert result.returncode == 1
    assert words in result.stderr
