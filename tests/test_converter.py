import numpy as np
import pytest

from measure.converter import linearity, sndr_db


def quantized_sine(amplitude, noise=0.0, length=8192, cycles=0.48903, seed=1):
    index = np.arange(length)
    rng = np.random.default_rng(seed)
    value = 512 + amplitude * np.sin(2 * np.pi * cycles * index + 0.3) + noise * rng.standard_normal(length)
    return np.clip(np.round(value), 0, 1023)


def test_ideal_quantizer_at_minus_one_dbfs():
    # 6.02 N + 1.76 less 1 dB for a -1 dBFS tone
    assert sndr_db(quantized_sine(456.3)) == pytest.approx(60.74, abs=0.4)


def test_known_noise_sets_the_figure():
    # noise of 2 LSB rms dominates: 10 log10(456.3^2 / 2 / (4 + 1/12))
    assert sndr_db(quantized_sine(456.3, noise=2.0)) == pytest.approx(44.06, abs=0.3)


def test_halving_the_tone_loses_six_db():
    assert sndr_db(quantized_sine(456.3, noise=2.0)) - sndr_db(quantized_sine(228.15, noise=2.0)) == pytest.approx(6.02, abs=0.4)


def test_short_or_garbled_record_fails():
    with pytest.raises(ValueError):
        sndr_db(np.arange(100))
    with pytest.raises(ValueError):
        sndr_db(np.full(8192, np.nan))
    with pytest.raises(ValueError):
        sndr_db(np.full(8192, 512.0))


def ramp_hits(widths):
    hits = np.concatenate([[500.0], 100.0 * np.asarray(widths), [500.0]])
    return hits


def test_one_wide_code():
    widths = np.ones(1022)
    widths[300], widths[301] = 1.5, 0.5
    inl, dnl, missing = linearity(ramp_hits(widths))
    assert dnl == pytest.approx(0.5, abs=1e-9)
    assert inl == pytest.approx(0.5, abs=0.01)
    assert missing == 0


def test_missing_code_counted_and_order_does_not_matter():
    first = np.ones(1022)
    first[100], first[101] = 0.0, 2.0
    second = first[::-1].copy()
    for widths in (first, second):
        inl, dnl, missing = linearity(ramp_hits(widths))
        assert missing == 1
        assert dnl == pytest.approx(1.0, abs=1e-9)
        assert inl == pytest.approx(1.0, abs=0.01)


def test_bow_gives_inl_not_dnl():
    codes = np.arange(1022)
    widths = 1 + 0.002 * (codes - 511) / 511
    inl, dnl, _ = linearity(ramp_hits(widths))
    assert dnl == pytest.approx(0.002, abs=1e-4)
    # a parabola of depth a N / 4
    assert inl == pytest.approx(0.002 * 1022 / 4, rel=0.02)


def test_garbled_histogram_fails():
    with pytest.raises(ValueError):
        linearity(np.ones(1000))
    with pytest.raises(ValueError):
        linearity(np.concatenate([[0.0], np.ones(1023)]))
    with pytest.raises(ValueError):
        linearity(np.concatenate([[1.0], -np.ones(1022), [1.0]]))
