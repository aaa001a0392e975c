"""conv_cal's readings: decision vectors from the DAC words, their half sum, the model's frames and the worst terminal pair."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import conv_cal  # noqa: E402

# A step-2 frame of the model at 77 LSB, read after each of its 26 strobes: (DAC word, comparator)
STEP2_FRAME = [
    (8194, 0), (12290, 1), (10242, 1), (9218, 0), (9730, 1), (9474, 0), (9602, 0), (9666, 0), (9698, 1),
    (9682, 1), (9674, 0), (9678, 0), (9679, 1), (8192, 0), (12288, 1), (10240, 1), (9216, 0), (9728, 0),
    (9984, 1), (9856, 1), (9792, 1), (9760, 1), (9744, 1), (9736, 1), (9732, 1), (9729, 1),
]
STEP2_A = 0b10_0101_1100_1100
STEP2_B = 0b10_0110_0000_0000

WEIGHTS_SVH = """
function automatic logic [25:0] reset_weight(input int unsigned index);
  case (index)
""" + "".join(f"    {k}: reset_weight = 26'd{65536 * (k + 1)};\n" for k in range(14)) + """    default: reset_weight = 26'd0;
  endcase
endfunction
"""


def split(frame):
    return [word for word, _ in frame], [bit for _, bit in frame]


# Decision vectors

def test_step2_frame_gives_both_passes():
    assert conv_cal.passes(*split(STEP2_FRAME)) == (STEP2_A, STEP2_B, True, False)


def test_inverted_frame_gives_the_same_vectors():
    words, decisions = split(STEP2_FRAME)
    flipped = conv_cal.passes([word ^ 0x3FFF for word in words], [1 - bit for bit in decisions])
    assert flipped == (STEP2_A, STEP2_B, True, True)


def test_step1_frame_searches_c1_and_keeps_c0_out():
    # c0 forward, every trial kept in pass A and dropped in pass B
    words, decisions, bits = [], [], (1 << 13) | 1
    for k in range(13, 0, -1):
        words.append(bits)
        decisions.append(0)
        if k > 1:
            bits |= 1 << (k - 1)
    bits = 1 << 13
    for k in range(13, 0, -1):
        words.append(bits)
        decisions.append(1)
        bits &= ~(1 << k)
        if k > 1:
            bits |= 1 << (k - 1)
    assert conv_cal.passes(words, decisions) == (0x3FFE, 0, False, False)


def test_misread_frames_fail():
    words, decisions = split(STEP2_FRAME)
    with pytest.raises(ValueError):
        conv_cal.passes(words[1:] + words[:1], decisions[1:] + decisions[:1])
    with pytest.raises(ValueError):
        conv_cal.passes(words[:-1], decisions[:-1])
    wrong = list(decisions)
    wrong[3] ^= 1
    with pytest.raises(ValueError):
        conv_cal.passes(words, wrong)
    with pytest.raises(ValueError):
        conv_cal.passes(words, decisions[:-1] + [2])
    with pytest.raises(ValueError):
        conv_cal.passes([1 << 14] + words[1:], decisions)


# Half sum and weights

def test_half_sum_known_answer():
    weights = np.arange(1, 15, dtype=float)
    # c13 kept by both (+14), c2 and c0 differ (0), c3 to c12 dropped by both (-85)
    first, second = (1 << 13) | (1 << 2), (1 << 13) | 1
    assert conv_cal.half_sum(first, second, True, weights) == pytest.approx(-71.0)
    assert conv_cal.half_sum(second, first, True, weights) == pytest.approx(-71.0)
    # in step 1, c1 is searched and dropped by both
    assert conv_cal.half_sum(first, second, False, weights) == pytest.approx(-73.0)
    assert conv_cal.half_sum(0x3FFE, 0x3FFE, False, weights) == pytest.approx(sum(weights) - weights[0])


def test_code_rounds_and_clips_as_the_controller():
    assert conv_cal.code_of(-71.0) == 441
    assert conv_cal.code_of(10.5) == 523
    assert conv_cal.code_of(-10.5) == 502
    assert conv_cal.code_of(600.0) == 1023
    assert conv_cal.code_of(-600.0) == 0


def test_reset_weights_are_read_in_lsb(tmp_path):
    path = tmp_path / "weights.svh"
    path.write_text(WEIGHTS_SVH)
    assert list(conv_cal.reset_weights(path)) == [float(k + 1) for k in range(14)]
    path.write_text(WEIGHTS_SVH.replace("    13: reset_weight", "    12: reset_weight"))
    with pytest.raises(ValueError):
        conv_cal.reset_weights(path)


def test_project_reset_weights_span_full_scale():
    assert conv_cal.reset_weights().sum() == pytest.approx(512.0, abs=0.01)


# Model readings

def test_model_frames_start_after_the_fall_of_samp_top():
    tracking = [(1, 0, 0)] * 6
    frame = [(0, word, bit) for word, bit in STEP2_FRAME]
    found = conv_cal.model_frames(tracking + [(0, 0, 0)] + frame + [(1, 0, 0)] * 5)
    assert found == [split(STEP2_FRAME)]
    # a frame cut short is left out
    assert conv_cal.model_frames(tracking + [(0, 0, 0)] + frame[:20]) == []


# Terminal stress

def stress_case():
    time = np.linspace(0.0, 10e-9, 11)
    voltages = {"a": np.full(11, 1.0), "b": np.zeros(11), "c": np.zeros(11), "d": np.zeros(11)}
    voltages["b"][4] = -0.3
    voltages["c"][7] = 1.5
    devices = [
        ("x1", "sg13_lv_nmos", ["a", "b", "0", "0"]),
        ("x2", "sg13_lv_nmos", ["d", "c", "a", "0"]),
    ]
    return time, voltages, devices


def test_worst_pair_either_order():
    time, voltages, devices = stress_case()
    for order in (devices, devices[::-1]):
        volts, name, pair, nodes, moment = conv_cal.worst_pair(time, voltages, order, (0.0, 10e-9))
        assert volts == pytest.approx(1.5)
        assert (name, pair, nodes) == ("x2", ("drain", "gate"), ("d", "c"))
        assert moment == pytest.approx(7e-9)


def test_worst_pair_keeps_to_the_window_and_the_pairs():
    time, voltages, devices = stress_case()
    volts, name, pair, _, moment = conv_cal.worst_pair(time, voltages, devices, (0.0, 5e-9))
    assert (volts, name, pair) == (pytest.approx(1.3), "x1", ("drain", "gate"))
    assert moment == pytest.approx(4e-9)
    volts, name, pair, _, _ = conv_cal.worst_pair(time, voltages, devices, (0.0, 10e-9), conv_cal.BULK_PAIRS)
    assert (volts, name, pair) == (pytest.approx(1.5), "x2", ("gate", "bulk"))


def test_worst_pair_refuses_missing_or_garbled_input():
    time, voltages, devices = stress_case()
    with pytest.raises(ValueError):
        conv_cal.worst_pair(time, {k: v for k, v in voltages.items() if k != "c"}, devices, (0.0, 10e-9))
    garbled = dict(voltages, c=np.full(11, np.nan))
    with pytest.raises(ValueError):
        conv_cal.worst_pair(time, garbled, devices, (0.0, 10e-9))
    with pytest.raises(ValueError):
        conv_cal.worst_pair(time, voltages, devices, (20e-9, 30e-9))
    with pytest.raises(ValueError):
        conv_cal.worst_pair(time, voltages, [], (0.0, 10e-9))


def test_devices_of_the_converter():
    text = (ROOT / "design" / "sampler.sp").read_text() + (ROOT / "design" / "dacdrv.sp").read_text() \
        + (ROOT / "design" / "sar_afe.sp").read_text()
    devices = conv_cal.devices_of(text)
    names = {name for name, _, _ in devices}
    assert "xafe.xsampler.xside_p.xs13" in names and "xafe.xsampler.xtop_short" in names
    assert "xafe.xdrv13.xop_pe" in names and "xafe.xdrv0.xon_nd" in names
    assert "xafe.xdrv13.xinb_n" not in names
    switch = dict((name, nodes) for name, _, nodes in devices)["xafe.xsampler.xside_n.xs0"]
    assert switch == ["xafe.bp_n0", "xafe.xsampler.gate_n", "vinn", "0"]
    with pytest.raises(ValueError):
        conv_cal.devices_of((ROOT / "design" / "sampler.sp").read_text() + (ROOT / "design" / "sar_afe.sp").read_text())


def test_families_of_the_breakdown():
    assert conv_cal.family("xafe.xdrv3.xon_pe") == "driver output"
    assert conv_cal.family("xafe.xsampler.xside_p.xs3") == "switch"
    assert conv_cal.family("xafe.xsampler.xtop_short") == "top_switch"
    assert conv_cal.family("xafe.xsampler.xboot_top.xmtop") == "top_boot"
