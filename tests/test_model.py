import math

import numpy as np
import pytest

from tafcyc import levels
from tafcyc.model import converter, spectrum
from tafcyc.model.converter import Noise, Stage

SAMPLES = 4096
RATE = 10e6


def sine(cycles, amplitude=0.5, samples=SAMPLES):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


def ideal_quantiser(vin):
    return np.clip(np.floor(vin / converter.LSB + 0.25) + 256, 0, 511)


def test_ideal_blocks_give_the_ideal_code_on_a_fine_ramp():
    ramp = np.arange(-0.5, 0.5, 1e-6)
    assert np.array_equal(converter.convert(ramp, Stage()), levels.ideal_codes(ramp))


def test_coherent_cycles_are_odd_and_near_the_frequency():
    cycles = spectrum.coherent_cycles(SAMPLES, RATE, 1e6)
    assert cycles == 409
    assert cycles * RATE / SAMPLES == pytest.approx(1e6, rel=2e-3)


def test_an_ideal_9_bit_quantiser_gives_55_9_db_at_full_scale():
    cycles = spectrum.coherent_cycles(SAMPLES, RATE, 1e6)
    # a hair under full scale, so that no code clips
    codes = ideal_quantiser(sine(cycles, 0.4995))
    assert spectrum.sndr_db(codes, cycles, SAMPLES) == pytest.approx(6.02 * 9 + 1.76, abs=0.3)


def test_added_noise_gives_its_own_figure():
    cycles = spectrum.coherent_cycles(SAMPLES, RATE, 1e6)
    generator = np.random.default_rng(3)
    rms = 2 * converter.LSB
    codes = ideal_quantiser(sine(cycles, 0.45) + generator.normal(0, rms, SAMPLES))
    expected = 10 * math.log10((0.45 ** 2 / 2) / (rms ** 2 + converter.LSB ** 2 / 12))
    assert spectrum.sndr_db(codes, cycles, SAMPLES) == pytest.approx(expected, abs=0.5)


def test_a_misplaced_bin_or_a_halved_gain_is_seen():
    cycles = spectrum.coherent_cycles(SAMPLES, RATE, 1e6)
    codes = converter.convert(sine(cycles, 0.45), Stage())
    good = spectrum.sndr_db(codes, cycles, SAMPLES)
    assert good > 53
    assert spectrum.sndr_db(codes, cycles + 2, SAMPLES) < 0
    halved = converter.convert(sine(cycles, 0.45), Stage(residue_gain=4.0))
    assert spectrum.sndr_db(halved, cycles, SAMPLES) < good - 10


def test_a_truncated_or_garbled_record_fails():
    cycles = spectrum.coherent_cycles(SAMPLES, RATE, 1e6)
    codes = converter.convert(sine(cycles, 0.45), Stage()).astype(float)
    with pytest.raises(spectrum.RecordError):
        spectrum.sndr_db(codes[:-100], cycles, SAMPLES)
    for bad in (np.nan, 600, 12.5, -1):
        garbled = codes.copy()
        garbled[17] = bad
        with pytest.raises(spectrum.RecordError):
            spectrum.sndr_db(garbled, cycles, SAMPLES)
    with pytest.raises(spectrum.RecordError):
        spectrum.sndr_db(codes, 410, SAMPLES)


def test_gain_errors_move_codes_with_the_sign_of_the_residue():
    # +25 mV and -25 mV first residues, each amplified into the next decision
    vin = np.array([0.0875, 0.0375])
    ideal = levels.ideal_codes(vin)
    low = converter.convert(vin, Stage(residue_gain=7.6))
    high = converter.convert(vin, Stage(residue_gain=8.8))
    assert low[0] < ideal[0] and low[1] > ideal[1]
    assert high[0] > ideal[0] and high[1] < ideal[1]


def test_a_gate_that_keeps_the_rise_from_the_park_reads_short():
    vin = np.array([0.2, 0.45])
    ideal = levels.ideal_codes(vin)
    kept = converter.convert(vin, Stage(leftover=0.04))
    assert np.all(kept < ideal)


def test_noise_is_seeded():
    vin = sine(409, 0.45)
    stage = Stage(noise=Noise(hold=0.2e-3, residue=0.2e-3, comparator=0.1e-3))
    first = converter.convert(vin, stage, np.random.default_rng(5))
    again = converter.convert(vin, stage, np.random.default_rng(5))
    assert np.array_equal(first, again)


def test_trim_search_finds_best_code_with_few_runs(monkeypatch):
    from tafcyc.model import blocks
    simulated = []

    def fake_residue(header, netlist, folder, process, codes):
        simulated.extend(codes)
        gains = {code: 7.62 * math.exp(0.0045 * code - 0.00004 * code ** 2) for code in codes}
        return gains, {code: 1e-4 * code for code in codes}, 1e-5, 0.8

    monkeypatch.setattr(blocks, "residue", fake_residue)
    code, gains, offset, leftover, alpha = blocks.trimmed_residue("h", "n", "f", "tt")
    every = {c: 7.62 * math.exp(0.0045 * c - 0.00004 * c ** 2) for c in range(32)}
    assert code == min(every, key=lambda c: abs(every[c] - 8.0))
    assert len(simulated) == len(set(simulated)) <= 8
    assert leftover == 1e-5 and alpha == 0.8
    assert offset == pytest.approx(1e-4 * code)


def test_trim_search_stops_at_the_end_of_the_range(monkeypatch):
    from tafcyc.model import blocks
    monkeypatch.setattr(blocks, "residue",
                        lambda h, n, f, p, codes: ({c: 7.0 + 0.01 * c for c in codes},
                                                   {c: 0.0 for c in codes}, 0.0, 0.8))
    assert blocks.trimmed_residue("h", "n", "f", "tt")[0] == 31


def test_ideal_ladder_gives_the_plan_thresholds_and_levels():
    from tafcyc.model import blocks
    taps = 0.35 + 0.5 * np.arange(1, 32) / 32
    references, levels = blocks.ladder_steps(taps)
    assert np.allclose(references, converter.THRESHOLDS, atol=1e-12)
    assert np.allclose(levels, converter.LEVELS, atol=1e-12)


def test_a_moved_tap_moves_the_two_comparators_that_share_it():
    from tafcyc.model import blocks
    taps = 0.35 + 0.5 * np.arange(1, 32) / 32
    taps[28] += 1e-3  # tap 29, the positive reference of comparator 13
    references, levels = blocks.ladder_steps(taps)
    assert references[13] == pytest.approx(0.40625 + 1e-3)
    assert references[0] == pytest.approx(-0.40625 - 1e-3)
    assert np.allclose(references[1:13], converter.THRESHOLDS[1:13])
    assert np.allclose(levels, converter.LEVELS)
