"""SNDR of a coherently sampled sine, from the output codes."""

import math

import numpy as np

CODES = 512


class RecordError(ValueError):
    pass


def coherent_cycles(samples, rate, frequency):
    """Odd cycle count nearest frequency * samples / rate, so that every code is hit once a cycle."""
    cycles = int(round(frequency * samples / rate))
    if cycles % 2 == 0:
        cycles += 1 if frequency * samples / rate >= cycles else -1
    if math.gcd(cycles, samples) != 1 or not 0 < cycles < samples // 2:
        raise RecordError(f"{cycles} cycles in {samples} samples is not coherent")
    return cycles


def sndr_db(codes, cycles, samples):
    """Signal over noise and distortion of a record of output codes.

    The record must hold exactly `samples` integer codes from 0 to 511. The signal is the one bin
    of the sine, DC is left out, and everything else counts as noise and distortion.
    """
    record = np.asarray(codes)
    if record.ndim != 1 or record.size != samples:
        raise RecordError(f"{record.size} codes where {samples} were expected")
    if not np.issubdtype(record.dtype, np.number) or not np.all(np.isfinite(record)):
        raise RecordError("the record holds something other than numbers")
    if np.any(record != np.round(record)) or record.min() < 0 or record.max() >= CODES:
        raise RecordError("the record holds values that are no codes")
    if math.gcd(cycles, samples) != 1 or not 0 < cycles < samples // 2:
        raise RecordError(f"{cycles} cycles in {samples} samples is not coherent")
    spectrum = np.abs(np.fft.rfft(record - record.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise RecordError("no signal or no noise in the record")
    return 10 * math.log10(signal / rest)
