import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def unknown_outputs(folder):
    build = folder / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(folder / "rtl"), "-o", str(build),
                    str(ROOT / "tests" / "rtl" / "sar_ctrl_reset_tb.sv"), str(folder / "rtl" / "sar_ctrl.sv")], check=True)
    text = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, check=True).stdout
    found = re.findall(r"(?m)^unknown_outputs = (\d+)$", text)
    if len(found) != 1:
        raise ValueError(f"the reset test printed no single figure:\n{text}")
    return int(found[0])


@pytest.fixture
def copy(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    return tmp_path


def test_controller_resets_every_output(copy):
    assert unknown_outputs(copy) == 0


def test_a_register_without_reset_is_caught(copy):
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "code_without_reset.patch")], cwd=copy, check=True)
    assert unknown_outputs(copy) > 0
