import pytest

from measure.endpoint import endpoint_error

INPUTS = [-0.9, -0.6, -0.35, -0.1, 0.15, 0.4, 0.65, 0.88]


def ideal(vin, gain=512.0, offset=512.0):
    return offset + gain * vin


def test_gain_and_offset_are_fitted_out():
    codes = [ideal(v, gain=530.0, offset=505.0) for v in INPUTS]
    assert endpoint_error(INPUTS, codes) == pytest.approx(0.0, abs=1e-9)


def test_known_bump_either_sign():
    for bump in (2.5, -2.5):
        codes = [ideal(v) for v in INPUTS]
        codes[3] += bump
        assert endpoint_error(INPUTS, codes) == pytest.approx(2.5, abs=1e-9)


def test_largest_of_two_in_both_orders():
    for first, second in ((1.25, 3.5), (3.5, 1.25)):
        codes = [ideal(v) for v in INPUTS]
        codes[2] += first
        codes[5] -= second
        assert endpoint_error(INPUTS, codes) == pytest.approx(3.5, abs=1e-9)


def test_bump_at_an_end_moves_the_line():
    codes = [ideal(v) for v in INPUTS]
    codes[-1] += 4.0
    # the line now rises by 4 LSB over the span, so the input at 0.65 V sits below it
    expected = 4.0 * (0.65 + 0.9) / (0.88 + 0.9)
    assert endpoint_error(INPUTS, codes) == pytest.approx(expected, abs=1e-9)


def test_order_of_conversions_does_not_matter():
    codes = [ideal(v) for v in INPUTS]
    codes[4] += 1.5
    pairs = list(zip(INPUTS, codes))[::-1]
    assert endpoint_error([p[0] for p in pairs], [p[1] for p in pairs]) == pytest.approx(1.5)


@pytest.mark.parametrize("inputs, codes", [
    (INPUTS, [512] * 7),
    ([0.1, 0.2], [600, 700]),
    (INPUTS, [512] * 7 + [float("nan")]),
    ([0.1] * 8, list(range(8))),
    (INPUTS, ["garbled"] * 8),
])
def test_bad_input_fails(inputs, codes):
    with pytest.raises((ValueError, TypeError)):
        endpoint_error(inputs, codes)
