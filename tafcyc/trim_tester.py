"""Arithmetic of the test-mode trim search: the gain from four threshold crossings, and the code."""

TARGET = 8.0
NOMINAL_CODE = 16
NOMINAL_STEP = 0.003
CODES = range(32)
REFINEMENTS = 3


def stage_gain(v1a, v1b, v2a, v2b):
    """Gain from comparator 7's crossings at both reference polarities.

    v1a and v1b are the inputs where the first decision changes, v2a and v2b where the second one
    changes. The comparator's offset, its reference gain, the ladder span and the S/H gain cancel.
    """
    if v2a == v2b:
        raise ValueError("the second-decision crossings coincide")
    return (v1a - v1b) / (v2a - v2b)


def clamp(code):
    return max(CODES[0], min(CODES[-1], code))


def predicted_code(code, gain, slope):
    """Code that the slope (gain per code) predicts for the target, rounded and clamped."""
    if slope <= 0:
        raise ValueError("the gain must rise with the code")
    return clamp(code + round((TARGET - gain) / slope))


def search(measure):
    """Trim code from a measure(code) -> gain function, as the tester runs it on the core.

    The first step assumes the nominal slope. Later steps use the slope measured between the last
    two codes, until the code stops moving. The better of the final code and its neighbour toward
    the target is kept.
    """
    gains = {}

    def gain_at(code):
        if code not in gains:
            gains[code] = measure(code)
        return gains[code]

    code = NOMINAL_CODE
    gain = gain_at(code)
    following = predicted_code(code, gain, NOMINAL_STEP * gain)
    for _ in range(REFINEMENTS):
        if following == code:
            break
        slope = (gain_at(following) - gain) / (following - code)
        code, gain = following, gain_at(following)
        if slope <= 0:
            break
        following = predicted_code(code, gain, slope)
    neighbour = clamp(code + (1 if gain < TARGET else -1))
    best = min((code, neighbour), key=lambda c: (abs(gain_at(c) - TARGET), c))
    return best, gains


def best_code(gain_of_code):
    """Code of least gain error over every code, for the row's reference."""
    return min(CODES, key=lambda c: (abs(gain_of_code(c) - TARGET), c))
