"""SNDR of a sine record and INL, DNL and missing codes of a ramp histogram."""

import numpy as np

CODES = 1024
# four-term Blackman-Harris, whose main lobe spans four bins each side
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE = 4


def window(length):
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(WINDOW_TERMS))


def sndr_db(codes):
    """SNDR of a record holding one sine, windowed, so the tone need not be coherent."""
    codes = np.asarray(codes, float)
    if codes.ndim != 1 or len(codes) < 256:
        raise ValueError(f"a record of at least 256 codes is needed, got {codes.shape}")
    if not np.all(np.isfinite(codes)):
        raise ValueError("the record holds a value that is not a number")
    spectrum = np.abs(np.fft.rfft((codes - codes.mean()) * window(len(codes)))) ** 2
    spectrum[:LOBE + 1] = 0.0
    peak = int(np.argmax(spectrum))
    if spectrum[peak] == 0.0:
        raise ValueError("the record holds no tone")
    tone = slice(max(peak - LOBE, 0), peak + LOBE + 1)
    signal = spectrum[tone].sum()
    rest = spectrum.sum() - signal
    if rest <= 0.0:
        raise ValueError("the record holds no noise at all, so its SNDR is not defined")
    return float(10 * np.log10(signal / rest))


def linearity(hits):
    """Largest |INL| and |DNL| in LSB and the number of missing codes, from a ramp's code histogram.

    The end codes collect the ramp beyond full scale and are left out. INL is taken against the
    straight line through the first and last inner transitions.
    """
    hits = np.asarray(hits, float)
    if hits.shape != (CODES,):
        raise ValueError(f"a histogram of {CODES} codes is needed, got {hits.shape}")
    if np.any(hits < 0) or not np.all(np.isfinite(hits)):
        raise ValueError("a histogram holds counts")
    inner = hits[1:-1]
    if hits[0] == 0 or hits[-1] == 0:
        raise ValueError("the ramp did not reach both ends of the code range")
    if inner.sum() == 0:
        raise ValueError("the histogram is empty")
    dnl = inner / inner.mean() - 1.0
    edges = np.concatenate([[0.0], np.cumsum(inner)]) / inner.mean()
    inl = edges - np.linspace(0.0, edges[-1], len(edges))
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl))), int(np.sum(inner == 0))
