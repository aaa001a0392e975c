import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def failures(text):
    found = re.findall(r"(?m)^failures = (\d+)$", text)
    if len(found) != 1:
        raise ValueError(f"ctrl_bench printed no single figure:\n{text[-2000:]}")
    return int(found[0])


def verdicts(text):
    return {name: verdict for verdict, name in re.findall(r"(?m)^(PASS|FAIL): (.+?) \(", text)}


@pytest.fixture
def copy(tmp_path):
    for folder in ("rtl", "model", "crossings", "flow"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    shutil.copy(ROOT / "Makefile", tmp_path)
    return tmp_path


def test_figure_is_read_once():
    assert failures("PASS: a (b)\nfailures = 0\n") == 0
    assert failures("FAIL: a (b)\nfailures = 12\n") == 12


@pytest.mark.parametrize("text", ["", "failures = \n", "failures = 1\nfailures = 0\n", "failures = -1\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(ValueError):
        failures(text)


def test_inverted_lms_sign_fails_the_bench(copy):
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "lms_sign_inverted.patch")],
                   cwd=copy, check=True)
    subprocess.run(["verilator", "--lint-only", "-Wall", "-Irtl", "--top-module", "sar_ctrl",
                    "rtl/sar_ctrl.sv"], cwd=copy, check=True)
    run = subprocess.run(["make", "-s", "ctrl-bench"], cwd=copy, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert failures(run.stdout) > 0
    found = verdicts(run.stdout)
    assert found["weights follow the floating-point LMS loop"] == "FAIL"
    assert found["step size matches the informative counts in every frame"] == "PASS"
