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


def test_selfcal_burst_is_read_from_the_controller(tmp_path):
    assert model.selfcal_burst() == 4096
    garbled = tmp_path / "ctrl.sv"
    garbled.write_text("module sar_ctrl #(parameter int unsigned SERVICE_PERIOD = 16);\nendmodule\n")
    with pytest.raises(ValueError):
        model.selfcal_burst(garbled)


def test_dc_hold_adds_a_level_on_c13s_threshold_and_freezes_after_each():
    weights = list(params.nominal_weights())
    cases = {"conversions": 300_000, "levels_lsb": [0.0, 123.4], "c13_threshold_offset_lsb": 0.1}
    plan, levels = model.dc_hold_records(weights, 2, cases)
    assert levels[:2] == [0.0, 123.4]
    assert levels[2] == pytest.approx(model.c13_threshold(weights) + 0.1)
    assert [record["name"] for record in plan] == [f"{kind}{index}" if kind == "dc" else f"{kind}_dc{index}"
                                                   for index in range(3) for kind in ("dc", "sndr", "ramp")]
    assert all(record["cal_en"] == 0 for record in plan if not record["name"].startswith("dc"))
    assert all(record.get("cal_en", 1) == 1 and record["frames"] == 300_000 for record in plan if record["name"].startswith("dc"))


def test_selfcal_records_run_the_burst_before_the_input():
    case = {"conversions": 1000, "cycles_per_conversion": 0.01, "amplitude_dbfs": -20.0}
    plan = model.selfcal_records(list(params.nominal_weights()), 1, case, 4096)
    assert plan[0]["frames"] == 5096 and plan[0]["selfcal"] == 1 and plan[0]["cal_en"] == 1
    assert plan[0]["amplitude"] == pytest.approx(51.2, abs=0.01)
    assert [record.get("selfcal", 0) for record in plan[1:]] == [0, 0]


def test_checkpoints_add_up_to_each_count():
    plan = model.checkpoint_records(list(params.nominal_weights()), 1, [500, 2000])
    runs = [record for record in plan if record["name"].startswith("selfcal")]
    assert [record["frames"] for record in runs] == [500, 1500]
    assert all(record["cal_en"] == 0 and record["selfcal"] == 1 for record in runs)


def test_every_record_gets_its_own_seed():
    plan = model.seeded(model.records(list(params.nominal_weights()), 3, quiet=False), 3)
    seeds = [record["seed"] for record in plan]
    assert len(set(seeds)) == len(seeds)
    assert model.seeded(plan, 3) == plan


def frozen_result(sndr, inl, dnl=0.3, missing=0):
    return {"sndr_db": sndr, "inl_lsb": inl, "dnl_lsb": dnl, "missing_codes": missing, "learnt": [1.0] * 14}


def printed_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line and not line.startswith("*"))


def test_frozen_report_picks_the_worst_in_either_order(capsys):
    for order in ((frozen_result(60.2, 0.31), frozen_result(56.4, 0.62, 0.55, 3)),
                  (frozen_result(56.4, 0.62, 0.55, 3), frozen_result(60.2, 0.31))):
        model.report_frozen("dc_hold", [(f"level {k}", found, [1.0] * 14) for k, found in enumerate(order)])
        printed = printed_figures(capsys)
        assert printed == {"dc_hold_sndr_db": "56.40", "dc_hold_inl_lsb": "0.620", "dc_hold_dnl_lsb": "0.550",
                           "dc_hold_missing_codes": "3"}


def test_frozen_report_without_a_ramp_end_leaves_linearity_unprinted(capsys):
    broken = {"sndr_db": 58.0, "learnt": [1.0] * 14, "ramp_error": "the ramp did not reach both ends"}
    model.report_frozen("periodic", [("seed 1", frozen_result(60.0, 0.2), [1.0] * 14), ("seed 2", broken, [1.0] * 14)])
    assert printed_figures(capsys) == {"periodic_sndr_db": "58.00"}


def test_meets_holds_each_limit():
    assert model.meets(frozen_result(57.0, 0.5, 0.5, 0))
    assert not model.meets(frozen_result(56.99, 0.2))
    assert not model.meets(frozen_result(60.0, 0.51))
    assert not model.meets(frozen_result(60.0, 0.2, 0.51))
    assert not model.meets(frozen_result(60.0, 0.2, 0.2, 1))
    assert not model.meets({"sndr_db": 60.0, "learnt": [], "ramp_error": "empty"})


def test_selfcal_conversions_is_the_worst_seeds_first_checkpoint(capsys, monkeypatch):
    # seed 1 meets from 1000 on, seed 2 from 2000 on, and seed 3 never
    table = {(1, 500): 56.0, (1, 1000): 60.0, (1, 2000): 60.0, (2, 500): 50.0, (2, 1000): 56.9, (2, 2000): 60.1,
             (3, 500): 50.0, (3, 1000): 50.0, (3, 2000): 50.0}
    monkeypatch.setattr(model, "frozen", lambda by_name, tag: frozen_result(table[(by_name, int(tag[2:]))], 0.3))
    for seeds in ((1, 2), (2, 1)):
        model.report_checkpoints([(seed, seed, [1.0] * 14) for seed in seeds], [500, 1000, 2000])
        assert printed_figures(capsys) == {"selfcal_conversions": "2000"}
    model.report_checkpoints([(seed, seed, [1.0] * 14) for seed in (1, 3)], [500, 1000, 2000])
    assert printed_figures(capsys) == {}


def test_hold_drift_is_the_largest_change_over_each_level():
    by_name = {"ramp": {"weights": [1.0, 2.0, 3.0]}, "ramp_dc0": {"weights": [1.0, 2.03, 3.0]},
               "ramp_dc1": {"weights": [0.9, 2.03, 3.01]}}
    assert model.hold_drift(by_name, 2) == pytest.approx([0.03, 0.1])
    by_name["ramp_dc1"]["weights"] = [1.0, 2.03, 3.0]
    assert model.hold_drift(by_name, 2) == pytest.approx([0.03, 0.0])
    with pytest.raises(KeyError):
        model.hold_drift(by_name, 3)
