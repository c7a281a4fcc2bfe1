"""Ring frequency at every code"""

import math

CODES = 256
MEASURED_CODES = (0, 128, 255)


class InterpolationError(ValueError):
    """Input that gives no frequency law"""


def positive(value, name):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise InterpolationError(f"{name} is {value!r}, a positive finite number is needed")
    return float(value)


def power_law(current_low, frequency_low, current_high, frequency_high):
    """Return a and k of f = a * I^k through two measured points."""
    current_low = positive(current_low, "the lower current")
    current_high = positive(current_high, "the upper current")
    frequency_low = positive(frequency_low, "the lower frequency")
    frequency_high = positive(frequency_high, "the upper frequency")
    if current_low == current_high:
        raise InterpolationError(f"both points have the current {current_low!r}, so no exponent follows")
    exponent = math.log(frequency_high / frequency_low) / math.log(current_high / current_low)
    return frequency_low / current_low ** exponent, exponent


def frequencies(currents, measured):
    """Return the frequency at every code and the exponents below and above code 128.

    The currents are given by code. The measured frequencies are given as
    {0: f, 128: f, 255: f}, and each law runs through its two end points.
    """
    if len(currents) != CODES:
        raise InterpolationError(f"{len(currents)} currents, one for each of the {CODES} codes is needed")
    currents = [positive(current, f"the current at code {code}") for code, current in enumerate(currents)]
    missing = [code for code in MEASURED_CODES if code not in measured]
    if missing:
        raise InterpolationError(f"no measured frequency at code {', '.join(map(str, missing))}")

    low, middle, high = MEASURED_CODES
    lower = power_law(currents[low], measured[low], currents[middle], measured[middle])
    upper = power_law(currents[middle], measured[middle], currents[high], measured[high])
    result = []
    for code, current in enumerate(currents):
        scale, exponent = lower if code <= middle else upper
        result.append(scale * current ** exponent)
    return result, lower[1], upper[1]


def largest_step(frequencies_by_code):
    """Return the largest step between neighbouring codes, in % of the lower code's frequency, and that code."""
    if len(frequencies_by_code) < 2:
        raise InterpolationError(f"{len(frequencies_by_code)} frequencies, at least two are needed for a step")
    steps = [(abs(after - before) / before * 100, code)
             for code, (before, after) in enumerate(zip(frequencies_by_code, frequencies_by_code[1:]))]
    return max(steps)


def below_pct(frequency, target):
    """Return how far a frequency lies below the target, in %."""
    return (1 - positive(frequency, "the frequency") / positive(target, "the target")) * 100


def above_pct(frequency, target):
    """Return how far a frequency lies above the target, in %."""
    return (positive(frequency, "the frequency") / positive(target, "the target") - 1) * 100
