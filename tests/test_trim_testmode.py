import math
import random
from pathlib import Path

import pytest

from tafcyc import trim_testmode as tester
from tafcyc.trim_testmode import Conversion, Crossing, SearchError

CASES = Path(__file__).parent / "cases"
NAMES = ["held1", "strobe1", "bus1", "c71"]


def record(name):
    return (CASES / name).read_text().splitlines()


def test_measures_from_a_known_record():
    values = tester.parse_measures(record("trim_testmode_measures.txt"), NAMES)
    assert values["held1"] == pytest.approx(0.0312731)
    assert values["strobe1"] == pytest.approx(6.49123e-08)
    assert values["bus1"] == pytest.approx(-2.41e-05)
    assert values["c71"] == pytest.approx(1.19987)


def test_a_missing_measure_fails():
    lines = [line for line in record("trim_testmode_measures.txt") if not line.startswith("bus1")]
    with pytest.raises(SearchError, match="bus1"):
        tester.parse_measures(lines, NAMES)


def test_a_garbled_record_fails():
    with pytest.raises(SearchError):
        tester.parse_measures(record("trim_testmode_garbled.txt"), NAMES)


def test_a_failed_measure_fails():
    lines = record("trim_testmode_measures.txt") + [" meas tran c72 find v(xadc.op7) at=1e-6 failed!"]
    with pytest.raises(SearchError, match="failed"):
        tester.parse_measures(lines, NAMES)


def comparator(gain, offset, trip):
    """Held value and decision of a linear stage in front of an ideal comparator."""
    def decide(vin):
        held = gain * vin + offset
        return held, held > trip
    return decide


def run_crossing(crossing, decide, limit=40):
    count = 0
    while not crossing.done():
        vin = crossing.next_input()
        crossing.add(vin, *decide(vin))
        count += 1
        assert count < limit
    return count


@pytest.mark.parametrize("gain, offset, trip", [(8.24, 1.5e-3, 0.0305), (7.71, -1.9e-3, 0.0321),
                                                (8.0, 0.0, -0.0318), (-8.0, 0.0, 0.0310)])
def test_crossing_brackets_the_trip(gain, offset, trip):
    if gain < 0:
        # a stage of the wrong sign never gives monotonic decisions around the guess
        crossing = Crossing(2, 0.03125, 3e-3, 8.0, 3e-6)
        with pytest.raises((SearchError, AssertionError)):
            run_crossing(crossing, comparator(gain, offset, trip))
        return
    crossing = Crossing(2, 0.03125 if trip > 0 else -0.03125, 3e-3, 8.0, 3e-6)
    run_crossing(crossing, comparator(gain, offset, trip))
    vin, held = crossing.value()
    true = (trip - offset) / gain
    assert abs(vin - true) <= 3e-6
    low, high = crossing.bounds()
    assert low[0] < true < high[0]
    assert high[0] - low[0] <= 6e-6


def test_crossing_with_a_good_guess_takes_few_conversions():
    generator = random.Random(7)
    counts = []
    for _ in range(50):
        trip = 0.03125 + generator.uniform(-1e-3, 1e-3)
        crossing = Crossing(2, trip + generator.uniform(-20e-6, 20e-6), 60e-6, 8.0, 3e-6)
        counts.append(run_crossing(crossing, comparator(8.0, 0.0, trip)))
    assert max(counts) <= 4


def preamp_comparator(gain, offset, zero, preamp_gain, latch_level=0.0):
    """A linear stage, a preamplifier of tanh shape that crosses zero at a held value of zero, and
    a latch that turns over where the preamplifier output reaches latch_level."""
    def decide(vin):
        held = gain * vin + offset
        preamp = 0.035 * preamp_gain * math.tanh((held - zero) / 0.035)
        return held, math.copysign(1.0, preamp_gain) * (preamp - latch_level) > 0, preamp
    return decide


def true_crossing(gain, offset, zero, preamp_gain, latch_level):
    held = zero + 0.035 * math.atanh(latch_level / (0.035 * preamp_gain))
    return (held - offset) / gain


@pytest.mark.parametrize("offset, latch_level", [(6e-3, 0.0), (-4e-3, 0.0), (8e-3, 4e-3), (8e-3, -3e-3)])
def test_first_crossing_from_a_poor_seed(offset, latch_level):
    # the seed ignores a 6 mV output offset and the latch's level is not known yet
    crossing = Crossing(2, 0.03125, 1e-3, 8.0, 3e-6, preamp_gain=-2.5)
    decide = preamp_comparator(7.97, offset, 0.0311, -3.0, latch_level)
    count = run_crossing(crossing, decide)
    vin, _ = crossing.value()
    assert abs(vin - true_crossing(7.97, offset, 0.0311, -3.0, latch_level)) <= 3e-6
    assert count <= 10
    assert crossing.latch_reading() == pytest.approx(latch_level, abs=0.2e-3)


@pytest.mark.parametrize("offset, latch_level", [(8e-3, 4e-3), (-5e-3, -3e-3)])
def test_latch_level_from_an_earlier_crossing_closes_in_few(offset, latch_level):
    crossing = Crossing(2, 0.03125, 1e-3, 8.0, 3e-6, preamp_gain=-2.5,
                        latch_level=latch_level + 0.05e-3)
    decide = preamp_comparator(7.97, offset, 0.0311, -3.0, latch_level)
    count = run_crossing(crossing, decide)
    vin, _ = crossing.value()
    assert abs(vin - true_crossing(7.97, offset, 0.0311, -3.0, latch_level)) <= 3e-6
    assert count <= 4


def test_crossing_refuses_decisions_out_of_order():
    crossing = Crossing(1, 0.03125, 0.5e-3, 1.0, 15e-6)
    crossing.add(0.031, 0.031, True)
    crossing.add(0.032, 0.032, False)
    with pytest.raises(SearchError, match="monotonic"):
        crossing.bounds()


def test_normal_gain_known_answer():
    conversion = Conversion(3, 0.0905, 16, False, False)
    # r1 = +28 mV gives 224 mV, r2 = 224 - 250 = -26 mV gives -208 mV, offset 1 mV
    conversion.held = {1: 0.0905, 2: 8 * 0.028 + 0.001, 3: 8 * -0.026 + 0.001}
    conversion.bus = {1: 0.0625, 2: 0.250 + 0.001}
    assert tester.normal_gain(conversion) == pytest.approx(8.0)
    conversion.held = {1: 0.0905, 2: 0.001, 3: 0.002}
    conversion.bus = {1: 0.0905, 2: 0.001}
    with pytest.raises(SearchError):
        tester.normal_gain(conversion)


class FakeCore:
    """Normal conversions of a stage whose gain rises 0.3 % a code from G0 at code 0."""

    def __init__(self, base):
        self.base = base
        self.codes = []

    def convert(self, vin, code, test, swapped):
        assert not test and not swapped
        self.codes.append(code)
        gain = self.base * 1.003 ** code
        conversion = Conversion(len(self.codes), vin, code, test, swapped)
        conversion.held = {1: 0.0905, 2: gain * 0.028, 3: gain * -0.026}
        conversion.bus = {1: 0.0625, 2: gain * 0.028 + 0.026}
        return conversion


@pytest.mark.parametrize("base, around, best", [(7.626, 16, 16), (7.626, 10, 16), (7.626, 25, 16),
                                                (7.0, 30, 31), (8.4, 2, 0)])
def test_reference_walks_to_the_best_code(base, around, best):
    core = FakeCore(base)
    code, gains = tester.reference(core, around)
    assert code == best
    assert gains[code] == pytest.approx(base * 1.003 ** code)
    neighbours = [neighbour for neighbour in (code - 1, code + 1) if 0 <= neighbour <= 31]
    assert all(neighbour in gains for neighbour in neighbours)


class StageCore:
    """A behavioural core for the whole search: an S/H, a residue stage with an output offset, and
    comparator 7, whose two decisions trip with their own offsets and whose preamplifier reads its
    own level at each trip point, as on the transistors."""

    # trip offsets by decision, and preamplifier levels at the trip by decision and reference swap
    OFFSETS = {1: -0.9e-3, 2: 1.4e-3}
    LEVELS = {(1, False): 2.5e-3, (2, False): 6.1e-3, (1, True): -1.5e-3, (2, True): -5.0e-3}

    def __init__(self, gain16=7.92, step=0.0032, offset=9e-3):
        self.gain16, self.step, self.offset = gain16, step, offset
        self.history = []

    def gain(self, code):
        return self.gain16 * (1 + self.step) ** (code - 16)

    def convert(self, vin, code, test, swapped):
        gain = self.gain(code)
        conversion = Conversion(len(self.history) + 1, vin, code, test, swapped)
        if test:
            # the mid tap throughout, and comparator 7 at +-28.9 mV in held volts
            threshold = -0.0289 if swapped else 0.0289
            held = {1: 0.998 * vin}
            held[2] = gain * held[1] + self.offset
            held[3] = gain * held[2] + self.offset
            for phase in (1, 2):
                trip = threshold + self.OFFSETS[phase]
                conversion.preamp[phase] = (-3.0 * 0.035 * math.tanh((held[phase] - trip) / 0.035)
                                            + self.LEVELS[phase, swapped])
                conversion.c7[phase] = held[phase] > trip
            conversion.preamp[3] = 0.0
        else:
            first = vin - 0.0625
            held = {1: vin, 2: gain * first + self.offset}
            held[3] = gain * (held[2] - 0.25) + self.offset
            conversion.bus = {1: 0.0625, 2: 0.25}
        conversion.held = held
        self.history.append(conversion)
        return conversion


@pytest.mark.parametrize("gain16, step", [(7.92, 0.0032), (7.70, 0.0025), (8.20, 0.0045)])
def test_whole_search_on_a_behavioural_core(gain16, step):
    core = StageCore(gain16, step)
    found = tester.Tester(core).search()[0]
    best, _ = tester.reference(core, found)
    assert best == min(range(32), key=lambda code: abs(core.gain(code) - 8.0))
    assert abs(found - best) <= 1
    # The search takes 55 to 65 conversions here, about three times what the bench's budget buys
    # on the transistors; this bound only catches a search that runs away.
    assert len(core.history) <= 80
