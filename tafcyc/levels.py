"""Test levels of the whole-converter benches and the ideal converter they are judged against."""
import math

import numpy as np

LSB = 1.0 / 512
STEP = 0.0625
THRESHOLDS = [(2 * i - 13) * 0.03125 for i in range(14)]
LEVELS = 16


def ideal_code(vin):
    return min(511, max(0, math.floor(vin / LSB + 0.25) + 256))


def code_centre(vin):
    # Codes change at (k - 0.25) LSB, so a code's centre is a quarter LSB above k.
    return (math.floor(vin / LSB + 0.25) + 0.25) * LSB


def levels(count=LEVELS, low=-0.499, high=0.499):
    return [code_centre(low + k * (high - low) / (count - 1)) for k in range(count)]


def decide(x):
    return sum(x > t for t in THRESHOLDS) - 7


def ideal_decisions(vin, gain=8.0):
    decisions = []
    x = vin
    for _ in range(3):
        d = decide(x)
        decisions.append(d)
        x = gain * (x - d * STEP)
    return decisions


def ideal_blocks_code(vin, gain=8.0):
    d1, d2, d3 = ideal_decisions(vin, gain)
    return (64 * d1 + 8 * d2 + d3 + 512) // 2


def ideal_codes(vin):
    """ideal_code over an array."""
    return np.clip(np.floor(np.asarray(vin) / LSB + 0.25) + 256, 0, 511).astype(int)


def ideal_blocks_codes(vin, gain=8.0):
    """ideal_blocks_code over an array: exact thresholds and taps, residue gain as given."""
    thresholds = np.array(THRESHOLDS)
    x = np.asarray(vin, dtype=float)
    raw = np.zeros(x.shape, dtype=int)
    for weight in (64, 8, 1):
        d = np.sum(x[..., None] > thresholds, axis=-1) - 7
        raw += weight * d
        x = gain * (x - d * STEP)
    return (raw + 512) // 2
