import numpy as np
import pytest

from measure import waveform


def test_crossings_both_directions_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert waveform.crossings(time, value, 0.25) == pytest.approx([0.25])
    assert waveform.crossings(time, value, 0.25, rising=False) == pytest.approx([2.75])


def test_decode_most_significant_first():
    time = np.array([0.0, 10.0])
    bits = [np.full(2, 1.2), np.zeros(2), np.full(2, 1.2)]
    assert list(waveform.decode(time, bits, [5.0], 1.2)) == [5]
    assert list(waveform.decode(time, bits[::-1], [5.0], 1.2)) == [5]
    bits[0] = np.zeros(2)
    assert list(waveform.decode(time, bits, [5.0], 1.2)) == [1]


def test_decode_refuses_a_bit_midway():
    time = np.array([0.0, 10.0])
    with pytest.raises(ValueError):
        waveform.decode(time, [np.full(2, 0.6)], [5.0], 1.2)


def test_power_known_answer_and_sign():
    time = np.linspace(0, 10e-6, 101)
    # 10 uA from 1.2 V and 2 uA from 1.0 V: 14 uW
    pairs = [(1.2, np.full_like(time, -10e-6)), (1.0, np.full_like(time, -2e-6))]
    assert waveform.average_power(time, pairs, 1e-6, 9e-6) == pytest.approx(14e-6, rel=1e-9)
    # a source that takes power back counts against the total
    pairs[1] = (1.0, np.full_like(time, 2e-6))
    assert waveform.average_power(time, pairs, 1e-6, 9e-6) == pytest.approx(10e-6, rel=1e-9)


def test_power_of_a_pulse_uses_the_window():
    time = np.array([0.0, 0.999e-6, 1.001e-6, 1.999e-6, 2.001e-6, 4e-6])
    current = np.array([0.0, 0.0, -4e-6, -4e-6, 0.0, 0.0])
    # 4 uA for 1 us of a 4 us window at 1 V is 1 uW; a half window around it is 2 uW
    assert waveform.average_power(time, [(1.0, current)], 0.0, 4e-6) == pytest.approx(1e-6, rel=1e-3)
    assert waveform.average_power(time, [(1.0, current)], 0.5e-6, 2.5e-6) == pytest.approx(2e-6, rel=1e-3)


def test_power_window_outside_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        waveform.average_power(time, [(1.0, np.zeros_like(time))], 0.5e-6, 2e-6)


def test_read_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n")
    columns = waveform.read_columns(path, ["a", "b"])
    assert columns["b"] == pytest.approx([2, 2.5]) and columns["time"] == pytest.approx([0, 1e-9])
    with pytest.raises(ValueError):
        waveform.read_columns(path, ["a", "b", "c"])
    path.write_text("0 1 0 nan\n1 1 1 1\n")
    with pytest.raises(ValueError):
        waveform.read_columns(path, ["a", "b"])
    with pytest.raises(ValueError):
        waveform.read_columns(tmp_path / "missing.txt", ["a"])
    path.write_text("garbled text\n")
    with pytest.raises(ValueError):
        waveform.read_columns(path, ["a"])


def test_common_mode_known_answer():
    time = np.array([0.0, 1.0, 2.0])
    first = np.array([0.4, 0.6, 0.8])
    second = np.array([0.6, 0.6, 0.0])
    assert waveform.common_mode_at(time, first, second, [0.5, 2.0]) == pytest.approx([0.55, 0.4])


def test_frames_to_settle_counts_the_last_frame_outside():
    assert waveform.frames_to_settle([0.6, 0.52, 0.49, 0.51], 0.5, 0.025) == 1
    assert waveform.frames_to_settle([0.5, 0.6, 0.5, 0.5], 0.5, 0.025) == 2
    assert waveform.frames_to_settle([0.5, 0.5, 0.5], 0.5, 0.025) == 0
    assert waveform.frames_to_settle([0.5, 0.5, 0.4], 0.5, 0.025) == 3
    # below the target counts as well as above
    assert waveform.frames_to_settle([0.45, 0.5], 0.5, 0.025) == 1


def test_frames_to_settle_refuses_no_frames_or_nan():
    with pytest.raises(ValueError):
        waveform.frames_to_settle([], 0.5, 0.025)
    with pytest.raises(ValueError):
        waveform.frames_to_settle([0.5, float("nan")], 0.5, 0.025)


def test_extremes_over_windows_only():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([-5.0, 0.2, 0.9, 5.0, 0.1, 0.3])
    assert waveform.extremes(time, value, [(0.5, 2.5)]) == pytest.approx((-2.4, 2.95))
    assert waveform.extremes(time, value, [(1.0, 2.0), (4.0, 5.0)]) == pytest.approx((0.1, 0.9))
    assert waveform.extremes(time, value, [(4.0, 5.0), (1.0, 2.0)]) == pytest.approx((0.1, 0.9))


def test_extremes_refuses_a_window_outside_the_run():
    time = np.array([0.0, 1.0])
    with pytest.raises(ValueError):
        waveform.extremes(time, time, [(0.5, 2.0)])
    with pytest.raises(ValueError):
        waveform.extremes(time, time, [])
