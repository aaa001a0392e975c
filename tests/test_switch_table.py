"""Known answers and failures of the log readers in the sizing tables."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import switch  # noqa: E402

LOG = (ROOT / "tests" / "cases" / "meas_log.txt").read_text()


def test_measured_reads_each_value_by_name():
    assert switch.measured(LOG, "tfall") == pytest.approx(1.385e-9)
    assert switch.measured(LOG, "trise") == pytest.approx(2.273e-9)


def test_printed_keeps_the_sign():
    assert switch.printed(LOG, "i(vlow)") == pytest.approx(-1.232e-11)
    assert switch.printed(LOG, "i(vneg)") == pytest.approx(-1.989e-10)


def test_failed_measure_raises():
    with pytest.raises(RuntimeError):
        switch.measured(LOG.replace("1.385000e-09", "failed"), "tfall")


def test_missing_value_raises():
    with pytest.raises(RuntimeError):
        switch.measured(LOG, "tsetfall")
    with pytest.raises(RuntimeError):
        switch.printed("", "i(vlow)")
