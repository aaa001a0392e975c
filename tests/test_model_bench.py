import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import params

# benches/model.py under a name of its own, apart from the model/ folder
_spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parents[1] / "benches" / "model.py")
model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model)


def test_c13_threshold_near_minus_36_lsb():
    weights = params.nominal_weights()
    assert model.c13_threshold(weights) == pytest.approx(2 * 237.99 + 0.1414 - 512, abs=0.01)


def test_mismatch_is_within_five_percent_and_fixed_by_the_seed():
    weights = params.nominal_weights()
    first, again, other = (np.array(model.mismatched(weights, seed)) for seed in (3, 3, 4))
    assert np.all(np.abs(first / weights - 1) <= 0.05)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_calibration_spans_300000_conversions_without_repeating_the_phase():
    plan = model.records(list(params.nominal_weights()), 1, quiet=True)
    chunks = [record for record in plan if record["name"].startswith("calibration")]
    assert sum(record["frames"] for record in chunks) == 300_000
    assert plan[0]["name"] == "quiet" and plan[0]["frames"] == 300_000
    phases = [record["phase"] for record in chunks]
    assert phases[1] == pytest.approx((model.TONE * 10_000) % 1.0)
    assert len(set(round(phase, 9) for phase in phases)) == len(phases)


def seed_result(sndr, inl, ramp_error=None):
    found = {"sndr_db": sndr, "exact_sndr_db": sndr, "inl_lsb": inl, "dnl_lsb": 0.3, "missing_codes": 0,
             "exact_inl_lsb": 0.2, "exact_dnl_lsb": 0.2, "exact_missing_codes": 0, "informative": [1] * 14,
             "updates": [1] * 14, "learnt": [1.0] * 14, "true": [1.0] * 14, "seconds": {"calibration": 1.0}}
    if ramp_error:
        found["ramp_error"] = ramp_error
    return found


def figures_printed(capsys, results):
    model.report("sine", results)
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line and not line.startswith("*"))


def test_worst_seed_picked_in_either_order(capsys):
    for order in ((60.5, 0.3), (58.1, 0.45)), ((58.1, 0.45), (60.5, 0.3)):
        printed = figures_printed(capsys, {seed: seed_result(*values) for seed, values in enumerate(order, 1)})
        assert printed["sndr_db"] == "58.10"
        assert printed["inl_lsb"] == "0.450"


def test_a_ramp_that_misses_an_end_prints_no_linearity(capsys):
    printed = figures_printed(capsys, {1: seed_result(60.0, 0.3), 2: seed_result(55.0, 0.3, "the ramp did not reach both ends")})
    assert printed["sndr_db"] == "55.00"
    assert "inl_lsb" not in printed and "dnl_lsb" not in printed
