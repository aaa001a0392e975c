"""Agreement of the model's codes with the transistor codes."""


def largest_difference(transistor, model):
    """Largest |model - transistor| in LSB over codes given in the same order."""
    transistor, model = list(transistor), list(model)
    if not transistor or len(transistor) != len(model):
        raise ValueError(f"{len(transistor)} transistor codes against {len(model)} model codes")
    for code in transistor + model:
        if int(code) != code or not 0 <= code <= 1023:
            raise ValueError(f"{code} is not a 10-bit code")
    return max(abs(int(a) - int(b)) for a, b in zip(transistor, model))
