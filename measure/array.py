"""Input-referred weights of the capacitor array from its top-plate steps."""

import numpy as np

FULL_SCALE = 512
PLATES = 14
HOLD = 100e-9


def step_starts(plates=PLATES, hold=HOLD):
    """Start of each step: plate 0 to plates - 1 one at a time, then every plate together.

    A step holds for `hold` and is followed by `hold` at rest.
    """
    return [(1 + 2 * index) * hold for index in range(plates + 1)]


def top_steps(time, difference, starts, hold=HOLD):
    """Settled change of the differential top-plate voltage over each step.

    Each step is read hold/5 before its start and hold/5 before its end, against the level
    2 hold/5 before its end, so that an unsettled step raises instead of reading short.
    """
    time, difference = np.asarray(time, float), np.asarray(difference, float)
    if time.ndim != 1 or time.shape != difference.shape or len(time) < 2:
        raise ValueError("time and the top-plate difference must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(difference))):
        raise ValueError("the top-plate waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    margin = hold / 5
    starts = np.asarray(starts, float)
    if time[0] > starts.min() - margin or time[-1] < starts.max() + hold:
        raise ValueError(f"the run covers {time[0]:g} to {time[-1]:g} s, the steps {starts.min():g} to {starts.max() + hold:g} s")

    before = np.interp(starts - margin, time, difference)
    after = np.interp(starts + hold - margin, time, difference)
    earlier = np.interp(starts + hold - 2 * margin, time, difference)
    steps = after - before

    # A slow plate still moves at the end of its step.
    drift = np.abs(after - earlier)
    limit = 1e-3 * np.abs(steps) + 1e-9
    if np.any(drift > limit):
        index = int(np.argmax(drift - limit))
        raise ValueError(f"step {index} has not settled: it still moves {drift[index]:.3g} V in {margin:g} s")
    return steps


def input_weights(plate_steps, all_step):
    """Weights in LSB: each plate's top-plate step against the step of all plates together.

    The input arrives on every bottom plate at once, so this ratio is the weight that the
    comparator sees, with the top plate's parasitic attenuation cancelled.
    """
    plate_steps = np.asarray(plate_steps, float)
    if plate_steps.ndim != 1 or len(plate_steps) < 3 or not np.all(np.isfinite(plate_steps)):
        raise ValueError("plate steps must be three or more finite values")
    if not np.isfinite(all_step) or all_step <= 0:
        raise ValueError(f"the step of all plates is {all_step:g} V, it must be positive")
    return FULL_SCALE * plate_steps / all_step


def largest_difference(measured, nominal, relative=False):
    """(index, measured - nominal) of the weight farthest from its nominal value, sign kept.

    With relative set, the difference is a fraction of the nominal weight.
    """
    measured, nominal = np.asarray(measured, float), np.asarray(nominal, float)
    if measured.shape != nominal.shape or measured.ndim != 1 or len(measured) == 0:
        raise ValueError("measured and nominal weights must be equal lists")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(nominal))) or (relative and np.any(nominal == 0)):
        raise ValueError("weights must be finite, and nominal ones nonzero for a relative difference")
    difference = measured - nominal
    if relative:
        difference = difference / nominal
    index = int(np.argmax(np.abs(difference)))
    return index, float(difference[index])
