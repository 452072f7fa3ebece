import pytest

from tafcyc import trim_tester as tester


def linear(gain16, step):
    return lambda code: gain16 * (1 + step * (code - 16))


@pytest.mark.parametrize("gain16", [7.68, 8.32])
@pytest.mark.parametrize("step", [0.002, 0.004])
def test_search_lands_within_one_step_of_the_best(gain16, step):
    measure = linear(gain16, step)
    code, gains = tester.search(measure)
    best = tester.best_code(measure)
    assert abs(code - best) <= 1
    assert len(gains) <= 6


def test_search_at_the_nominal_step_finds_the_best_code():
    # 7.8 (1 + 0.003 (c - 16)): code 25 gives 8.0106, code 24 gives 7.9872
    measure = linear(7.80, 0.003)
    code, _ = tester.search(measure)
    assert code == tester.best_code(measure) == 25


def test_low_gain_moves_the_code_up_and_high_gain_down():
    assert tester.search(linear(7.9, 0.003))[0] > 16
    assert tester.search(linear(8.1, 0.003))[0] < 16


def test_codes_are_clamped_to_five_bits():
    code, gains = tester.search(linear(7.2, 0.002))
    assert code == 31
    assert all(0 <= c <= 31 for c in gains)
    code, gains = tester.search(linear(8.9, 0.002))
    assert code == 0


def test_nonlinear_steps_still_converge():
    # steps from 0.37 % at code 0 to 0.24 % at code 31, as the schematic shows
    def measure(code):
        gain = 7.6
        for c in range(code):
            gain *= 1 + 0.0037 - 0.00013 * c / 31 * 10
        return gain
    code, _ = tester.search(measure)
    assert abs(code - tester.best_code(measure)) <= 1


def test_stage_gain_from_crossings():
    # first-decision crossings at +-31.25 mV around an offset of 3 mV, second ones G times closer
    offset, gain = 0.003, 8.0
    v1a, v1b = 0.03125 + offset, -0.03125 + offset
    v2a, v2b = offset + 0.03125 / gain, offset - 0.03125 / gain
    assert tester.stage_gain(v1a, v1b, v2a, v2b) == pytest.approx(8.0)
    assert tester.stage_gain(v1b, v1a, v2b, v2a) == pytest.approx(8.0)
    assert tester.stage_gain(v1a, v1b, v2b, v2a) == pytest.approx(-8.0)


def test_stage_gain_needs_two_crossings():
    with pytest.raises(ValueError):
        tester.stage_gain(0.03, -0.03, 0.001, 0.001)


def test_falling_gain_is_refused():
    with pytest.raises(ValueError):
        tester.predicted_code(16, 7.9, -0.01)
