"""The converter as a chain of held values: S/H, three decisions, two residues, and the code."""

from dataclasses import dataclass, field

import numpy as np

LSB = 1.0 / 512
STEP = 0.0625
WEIGHTS = (64, 8, 1)
THRESHOLDS = np.array([(2 * i - 13) * 0.03125 for i in range(14)])
LEVELS = np.array([d * STEP for d in range(-7, 8)])


@dataclass
class Noise:
    """Input-referred rms noise of each step, in volts, from kT/C and .noise (an estimate)."""

    hold: float = 0.0
    residue: float = 0.0
    comparator: float = 0.0


@dataclass
class Stage:
    """One pass through the stage, the same in every cycle.

    A held value x gives the decision d = (comparators that fire) - 7 and the next held value
    x' = residue_hold * (residue_gain * settled * r + residue_offset) + sh_offset, with the residue
    r = x - level(d) - leftover * (x - x_before), where x_before is the S/H output of the phase
    before, which the amplifier's gates have not quite forgotten when they are released.
    """

    sh_gain: float = 1.0
    residue_hold: float = 1.0
    sh_offset: float = 0.0
    residue_gain: float = 8.0
    settled: float = 1.0
    residue_offset: float = 0.0
    leftover: float = 0.0
    thresholds: np.ndarray = field(default_factory=lambda: THRESHOLDS.copy())
    levels: np.ndarray = field(default_factory=lambda: LEVELS.copy())
    noise: Noise = field(default_factory=Noise)


def decide(held, thresholds, comparator_noise, generator):
    noise = 0.0
    if comparator_noise > 0:
        noise = generator.normal(0.0, comparator_noise, held.shape + (len(thresholds),))
    return np.sum(held[..., None] + noise > thresholds, axis=-1) - 7


def convert(vin, stage, generator=None):
    """Output codes of input voltages, one conversion each, from a park at zero."""
    generator = generator or np.random.default_rng(0)
    noise = stage.noise
    vin = np.asarray(vin, dtype=float)

    def gaussian(rms):
        return generator.normal(0.0, rms, vin.shape) if rms > 0 else 0.0

    held = stage.sh_gain * vin + stage.sh_offset + gaussian(noise.hold)
    before = np.zeros_like(vin)
    raw = np.zeros(vin.shape, dtype=int)
    for cycle, weight in enumerate(WEIGHTS):
        decision = decide(held, stage.thresholds, noise.comparator, generator)
        raw += weight * decision
        if cycle == len(WEIGHTS) - 1:
            break
        residue = held - stage.levels[decision + 7] - stage.leftover * (held - before) + gaussian(noise.residue)
        amplified = stage.residue_gain * stage.settled * residue + stage.residue_offset
        before = held
        held = stage.residue_hold * amplified + stage.sh_offset + gaussian(noise.hold)
    return np.clip((raw + 512) // 2, 0, 511)
