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
