import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import array_check as ac  # noqa: E402


def test_plate_capacitance_from_area_and_edge():
    # 1.3110 um2 at 1.5 fF/um2 plus 4.58 um of edge at 40 aF/um
    assert ac.plate_ff(1.14, 1.15) == pytest.approx(2.1497, abs=1e-4)
    assert ac.plate_ff(3.2, 3.2) == pytest.approx(15.872, abs=1e-4)


def test_weights_sum_to_full_scale_and_keep_ratios():
    weight = ac.weights([1.0, 1.0, 2.0, 4.0])
    assert weight.sum() == pytest.approx(512)
    assert weight[3] == pytest.approx(256)
    assert weight[0] == pytest.approx(64)


def test_fixed_point_words_sum_exactly():
    words = ac.fixed_point(ac.weights(ac.capacitances()))
    assert words.sum() == 512 * 2**16
    assert words[0] == pytest.approx(0.1414 * 2**16, rel=1e-3)


def test_margins_known_answer_and_gap():
    caps = np.array([1.0, 1.5, 2.0, 4.5, 7.0])
    step1 = ac.margins(caps, dither=0)  # c1 searched: 2 * 1.5 = 3
    assert step1[2] == pytest.approx((3 - 2) / 2)
    assert step1[3] == pytest.approx((5 - 4.5) / 4.5)
    step2 = ac.margins(caps, dither=1)  # c0 searched: 2 * 1 = 2
    assert step2[2] == pytest.approx(0.0)
    assert step2[3] == pytest.approx((4 - 4.5) / 4.5)  # a gap
    assert step2[3] < 0 < step1[3]


def test_project_array_is_redundant_in_both_steps():
    caps = ac.capacitances()
    for dither in (0, 1):
        assert min(ac.margins(caps, dither).values()) > 0.07


def test_conversion_known_codes_and_sign():
    weight = ac.weights(ac.capacitances())
    codes, _, _ = ac.convert([-300.0, 0.0, 100.3, 300.0], weight, weight)
    assert list(codes) == [212, 512, 612, 812]


def test_dither_bits_differ_between_passes():
    weight = ac.weights(ac.capacitances())
    _, bits_a, bits_b = ac.convert([10.0], weight, weight)
    assert (weight * (bits_b[0] ^ bits_a[0])).sum() > 0


def test_exact_weights_are_linear_and_a_gap_is_seen():
    weight = ac.weights(ac.capacitances())
    dnl, inl, missing = ac.linearity(weight, weight, points_per_code=16)
    assert missing == 0 and np.abs(dnl).max() < 0.5 and np.abs(inl).max() < 0.5
    # the largest weight 20% high against its estimate opens wide codes and missing codes
    wrong = weight.copy()
    wrong[13] *= 1.2
    wrong *= 512 / wrong.sum()
    dnl, inl, missing = ac.linearity(wrong, weight, points_per_code=16)
    assert missing > 0 or np.abs(dnl).max() > 1


@pytest.mark.parametrize("caps", [[], [1.0, 2.0], [1.0, -1.0, 2.0], [[1.0, 2.0, 3.0]]])
def test_bad_capacitances_fail(caps):
    with pytest.raises(ValueError):
        ac.weights(caps)


def test_bad_dither_fails():
    with pytest.raises(ValueError):
        ac.margins(ac.capacitances(), 2)


def test_generated_files_are_current():
    root = Path(__file__).resolve().parents[1]
    assert (root / "rtl" / "sar_weights.svh").read_text() == ac.svh(ac.fixed_point(ac.weights(ac.capacitances())))
    assert (root / "design" / "cdac.sp").read_text() == ac.netlist()
