"""Static code error of a few DC conversions after an endpoint fit."""

import math


def endpoint_error(inputs, codes):
    """Largest |code - line| in LSB, where the line joins the codes of the lowest and highest input.

    The fit takes out offset and gain, so what is left is the converter's static nonlinearity
    at these inputs plus its quantization.
    """
    inputs, codes = list(inputs), list(codes)
    if len(inputs) != len(codes):
        raise ValueError(f"{len(inputs)} inputs but {len(codes)} codes")
    if len(inputs) < 3:
        raise ValueError("an endpoint fit needs three or more conversions")
    if any(not math.isfinite(float(value)) for value in inputs + codes):
        raise ValueError("an input or a code is not a finite number")
    pairs = sorted(zip(map(float, inputs), map(float, codes)))
    (low, code_low), (high, code_high) = pairs[0], pairs[-1]
    if high == low or any(a[0] == b[0] for a, b in zip(pairs, pairs[1:])):
        raise ValueError("the inputs must differ")
    slope = (code_high - code_low) / (high - low)
    return max(abs(code - (code_low + slope * (vin - low))) for vin, code in pairs)
