import numpy as np
import pytest

from model import params

VDD, VREF = 1.2, 1.0
GAIN = 0.9  # top-plate volts per volt of input
PER_LSB = GAIN * 2 * VREF / 1024


def synthetic(weights, cubic=(2e-3, GAIN, -0.01, 0.02), residue=(1e-3, 2e-3), flip_sign=1.0):
    plan, _ = params.schedule(VDD, VREF, params.nominal_weights())
    steps = 2 * np.asarray(weights) * PER_LSB * flip_sign

    def dac(bits):
        return sum(s / 2 if bits >> k & 1 else -s / 2 for k, s in enumerate(steps))

    def held(x, previous):
        return np.polyval(cubic[::-1], x) + (residue[0] + residue[1] * x) * (previous - x)

    inputs = [level * VREF / 512 for level in params.STATIC_LSB]
    previous_inputs = [0.0] + inputs[:-1]

    def frame_held(k):
        frame = plan.pairs[k][4]
        return held(inputs[frame], previous_inputs[frame])

    rows = []
    for when, (kind, what) in plan.reads:
        if kind == "base":
            level = dac(plan.pairs[what][0]) - frame_held(what)
        elif kind == "flip":
            level = dac(plan.pairs[what][1]) - frame_held(what)
        else:
            x, previous, bits = what
            level = dac(bits) - held(x, previous)
        rows.append((when, level))
    time, level = np.array(rows).T
    return plan, time, 0.5 + level / 2, 0.5 - level / 2


def measured(**kwargs):
    weights = kwargs.pop("weights", params.nominal_weights() * np.linspace(0.97, 1.03, 14))
    plan, time, top_p, top_n = synthetic(weights, **kwargs)
    return weights, params.measure(time, top_p, top_n, plan.reads, plan.pairs, VREF)


def test_weights_come_back_in_lsb():
    weights, found = measured()
    assert found["weights"] == pytest.approx(list(weights), rel=1e-6)
    assert found["top_volts_per_lsb"] == pytest.approx(PER_LSB, rel=1e-6)


def test_sampler_fit_and_residue():
    _, found = measured()
    assert found["fit"] == pytest.approx([2e-3 / GAIN, 1.0, -0.01 / GAIN, 0.02 / GAIN], rel=1e-6, abs=1e-9)
    assert found["track"][:2] == pytest.approx([1e-3 / GAIN, 2e-3 / GAIN], rel=1e-6)


def test_bits_moving_the_wrong_way_fail():
    with pytest.raises(ValueError, match="wrong way"):
        measured(flip_sign=-1.0)


def staircase(threshold):
    plan, _ = params.comparator_schedule(VDD, VREF, params.nominal_weights())
    time = np.array([when for when, _ in plan.reads])
    comp = np.array([VDD if level > threshold else 0.0 for _, (_, level) in plan.reads])
    return time, comp, plan.reads


def test_threshold_sign_and_size():
    # half a step: 0.25 mV within +-2 mV, 0.5 mV beyond
    assert params.threshold(*staircase(1.3e-3), VDD) == pytest.approx(1.3e-3, abs=0.26e-3)
    assert params.threshold(*staircase(-0.7e-3), VDD) == pytest.approx(-0.7e-3, abs=0.26e-3)
    assert params.threshold(*staircase(-2.1e-3), VDD) == pytest.approx(-2.1e-3, abs=0.51e-3)
    assert params.step_at(-2.1e-3) == pytest.approx(1e-3)


def test_threshold_outside_the_staircase_fails():
    with pytest.raises(ValueError, match="every step"):
        params.threshold(*staircase(20e-3), VDD)
    with pytest.raises(ValueError, match="every step"):
        params.threshold(*staircase(-20e-3), VDD)


def test_decisions_out_of_order_fail():
    time, comp, reads = staircase(0.0)
    comp = comp.copy()
    comp[2] = VDD
    with pytest.raises(ValueError, match="do not rise"):
        params.threshold(time, comp, reads, VDD)


def test_swaps_keep_the_top_plates_near_balance():
    weights = params.nominal_weights()
    plan, _ = params.schedule(VDD, VREF, weights)
    for k, (base, flip, lower, distance, frame) in enumerate(plan.pairs):
        assert not base >> k & 1 and flip >> k & 1
        assert all(base >> j & 1 and not flip >> j & 1 for j in lower)
        level = params.STATIC_LSB[frame]
        assert abs(params.level_of(base, weights) - level) < 1.0
        assert abs(params.level_of(flip, weights) - level) < 1.0


def test_search_lands_within_the_lowest_weight():
    weights = params.nominal_weights()
    for level in (-300.7, -0.2, 0.0, 123.4, 450.0):
        bits = params.search(level, weights)
        assert bits & 1
        assert abs(params.level_of(bits, weights) - level) < 2 * weights[1]


class Done:
    """A finished deck's process."""

    def wait(self):
        return 0


def started_without_comparator(tmp_path):
    weights = params.nominal_weights() * np.linspace(0.97, 1.03, 14)
    plan, time, top_p, top_n = synthetic(weights)
    rows = np.column_stack([time, top_p, time, top_n])
    np.savetxt(tmp_path / "model_params.txt", rows)
    log = open(tmp_path / "model_params.log", "w")
    return {"folder": tmp_path, "vdd": VDD, "vref": VREF, "runs": {"model_params": (Done(), log, plan)}}


def test_threshold_of_another_run_sets_the_offset(tmp_path):
    # a threshold 0.9 mV above zero at the top plates is an offset of -0.9 mV / PER_LSB (about -0.512 LSB)
    found = params.finish(started_without_comparator(tmp_path), threshold_volts=0.9e-3)
    assert found["offset_lsb"] == pytest.approx(-0.9e-3 / PER_LSB, rel=1e-6)
    assert found["threshold_v"] == pytest.approx(0.9e-3)
    found = params.finish(started_without_comparator(tmp_path), threshold_volts=-0.4e-3)
    assert found["offset_lsb"] == pytest.approx(0.4e-3 / PER_LSB, rel=1e-6)


def test_no_comparator_deck_and_no_threshold_fails(tmp_path):
    with pytest.raises(ValueError, match="no comparator deck"):
        params.finish(started_without_comparator(tmp_path))


def test_garbled_parameter_deck_output_fails(tmp_path):
    started = started_without_comparator(tmp_path)
    (tmp_path / "model_params.txt").write_text("0 0.5 0 0.5\nnot numbers\n")
    with pytest.raises(ValueError, match="cannot read"):
        params.finish(started, threshold_volts=0.0)
