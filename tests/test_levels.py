import numpy as np
import pytest

from tafcyc import levels


def test_ideal_code_steps_a_quarter_lsb_early():
    lsb = levels.LSB
    assert levels.ideal_code(0.0) == 256
    assert levels.ideal_code(0.74 * lsb) == 256
    assert levels.ideal_code(0.76 * lsb) == 257
    assert levels.ideal_code(-0.24 * lsb) == 256
    assert levels.ideal_code(-0.26 * lsb) == 255
    assert levels.ideal_code(-0.6) == 0
    assert levels.ideal_code(0.6) == 511


def test_ideal_blocks_meet_the_ideal_code_on_a_fine_ramp():
    ramp = np.arange(-0.5, 0.5, 1e-6)
    errors = levels.ideal_blocks_codes(ramp) - levels.ideal_codes(ramp)
    assert np.count_nonzero(errors) == 0


def test_a_wrong_ideal_code_is_caught_on_the_ramp():
    # floor(vin/LSB) + 256 misses the rounding of raw and is a code off a quarter of the time
    ramp = np.arange(-0.5, 0.5, 1e-6)
    plain = np.clip(np.floor(ramp / levels.LSB) + 256, 0, 511)
    wrong = np.mean(levels.ideal_blocks_codes(ramp) != plain)
    assert wrong == pytest.approx(0.25, abs=0.01)


def test_levels_sit_at_code_centres_over_full_scale():
    values = levels.levels()
    assert len(values) == 16
    assert values[0] == pytest.approx(-0.4995, abs=levels.LSB)
    assert values[-1] == pytest.approx(0.4985, abs=levels.LSB)
    for value in values:
        centre = (levels.ideal_code(value) - 256 + 0.25) * levels.LSB
        assert value == pytest.approx(centre, abs=1e-12)


def test_levels_exercise_both_signs_of_the_later_decisions():
    decisions = [levels.ideal_decisions(value) for value in levels.levels()]
    second = {d2 for _, d2, _ in decisions}
    third = {d3 for _, _, d3 in decisions}
    assert min(second) <= -4 and max(second) >= 4
    assert min(third) <= -4 and max(third) >= 4


def test_an_inverted_second_residue_moves_codes():
    # The last residue with its sign flipped must show as code errors of several LSB.
    worst = 0
    for value in levels.levels():
        d1, d2, d3 = levels.ideal_decisions(value)
        flipped = (64 * d1 + 8 * d2 - d3 + 512) // 2
        worst = max(worst, abs(flipped - levels.ideal_code(value)))
    assert worst >= 3
