from pathlib import Path

import numpy as np
import pytest

from tafcyc import spice, tapsel_bubbles as bubbles

CASES = Path(__file__).parent / "cases"
VDDD = 1.2


def test_word_list():
    words = bubbles.words()
    assert len(words) == 15 + 14 * 15
    fired, bit, bits = words[15 + 14 * 3 + 5]
    assert (fired, bit) == (3, 5)
    assert bits == [1, 1, 1, 0, 0, 1] + [0] * 8


def test_bus_nodes_follow_the_level():
    assert bubbles.bus_nodes(7) == (16, 16)
    assert bubbles.bus_nodes(0) == (2, 30)
    assert bubbles.bus_nodes(14) == (30, 2)


def test_read_data():
    data = bubbles.read_data(CASES / "tapsel_wrdata.txt")
    assert data["v(busp)"][1] == pytest.approx(0.38125)
    assert bubbles.at(data, "v(sel0)", 0.5e-9) == pytest.approx(0.6)


def test_missing_and_garbled_data_raise(tmp_path):
    with pytest.raises(spice.SimulationError):
        bubbles.read_data(tmp_path / "none.txt")
    with pytest.raises(spice.SimulationError):
        bubbles.read_data(CASES / "tapsel_wrdata_garbled.txt")


def synthetic(slots, chosen, closed):
    """Ideal waveforms: gate closed[slot] high while the word is there, SEL chosen[slot]
    high from the word until the next word arrives."""
    times = []
    for slot in range(len(slots)):
        start = slot * bubbles.SLOT
        times += [start, start + bubbles.WORD_AT, start + bubbles.WORD_AT + 0.1e-9, start + bubbles.SLOT - 1e-12]
    time = np.array(times)
    data = {"time": time}
    active = np.array([(t % bubbles.SLOT) > bubbles.WORD_AT for t in time])
    slot_of = (time // bubbles.SLOT).astype(int)
    held_slot = np.where(active, slot_of, slot_of - 1)
    held = np.where(held_slot >= 0, np.array(chosen)[np.maximum(held_slot, 0)], -1)
    for level in range(bubbles.LEVELS):
        data[f"v(sel{level})"] = VDDD * (held == level)
        data[f"v(xdut.gn{level})"] = VDDD * (active & (np.array(closed)[slot_of] == level))
        data[f"v(xdut.gp{level})"] = VDDD - data[f"v(xdut.gn{level})"]
    busp = np.array([bubbles.tap_level(bubbles.bus_nodes(level)[0]) for level in closed])[slot_of]
    busn = np.array([bubbles.tap_level(bubbles.bus_nodes(level)[1]) for level in closed])[slot_of]
    data["v(busp)"], data["v(busn)"] = busp, busn
    return data


def test_clean_words_pass():
    slots = [(bubbles.clean_word(fired), False, fired) for fired in (3, 9)]
    assert bubbles.check(synthetic(slots, [3, 9], [3, 9]), slots, VDDD) == []


def test_tap_other_than_sel_fails():
    slots = [(bubbles.clean_word(fired), False, fired) for fired in (3, 9)]
    failures = bubbles.check(synthetic(slots, [3, 9], [3, 10]), slots, VDDD)
    assert len(failures) == 1 and "slot 1" in failures[0]


def test_force_closes_the_mid_tap_only():
    slots = [(bubbles.clean_word(12), True, 12)]
    assert bubbles.check(synthetic(slots, [12], [7]), slots, VDDD) == []
    assert bubbles.check(synthetic(slots, [12], [12]), slots, VDDD) != []


def test_sel_far_from_the_word_fails():
    slots = [(bubbles.clean_word(5), False, 5)]
    failures = bubbles.check(synthetic(slots, [6], [6]), slots, VDDD)
    assert failures and "fired" in failures[0]


def test_sel_that_drops_in_the_reset_fails():
    slots = [(bubbles.clean_word(fired), False, fired) for fired in (3, 9)]
    data = synthetic(slots, [3, 9], [3, 9])
    reset = (data["time"] >= bubbles.SLOT) & (data["time"] <= bubbles.SLOT + bubbles.WORD_AT)
    data["v(sel3)"][reset] = 0.0
    failures = bubbles.check(data, slots, VDDD)
    assert len(failures) == 1 and "hold" in failures[0]


def test_tap_in_the_reset_fails():
    slots = [(bubbles.clean_word(fired), False, fired) for fired in (3, 9)]
    data = synthetic(slots, [3, 9], [3, 9])
    reset = (data["time"] >= bubbles.SLOT) & (data["time"] <= bubbles.SLOT + bubbles.WORD_AT)
    data["v(xdut.gn3)"][reset] = VDDD
    assert any("reset" in line for line in bubbles.check(data, slots, VDDD))


def test_pmos_tap_in_the_reset_fails():
    slots = [(bubbles.clean_word(fired), False, fired) for fired in (3, 9)]
    data = synthetic(slots, [3, 9], [3, 9])
    reset = (data["time"] >= bubbles.SLOT) & (data["time"] <= bubbles.SLOT + bubbles.WORD_AT)
    data["v(xdut.gp3)"][reset] = 0.0
    assert any("reset" in line for line in bubbles.check(data, slots, VDDD))


def test_flicker_while_the_word_resolves_fails():
    slots = [(bubbles.clean_word(fired), False, fired) for fired in (3, 9)]
    data = synthetic(slots, [3, 9], [3, 9])
    time = data["time"]
    start = bubbles.SLOT + bubbles.WORD_AT
    glitch = np.array([start + 0.05e-9, start + 0.1e-9, start + 0.15e-9])
    order = np.argsort(np.concatenate([time, glitch]))
    for name in list(data):
        values = np.concatenate([data[name], np.interp(glitch, time, data[name])])
        data[name] = values[order]
    data["v(xdut.gn8)"][np.isclose(data["time"], start + 0.1e-9, rtol=0, atol=1e-15)] = 0.5 * VDDD
    failures = bubbles.check(data, slots, VDDD)
    assert len(failures) == 1 and "[8]" in failures[0] and "slot 1" in failures[0]


def test_resolve_order_is_scrambled():
    delays = [bubbles.resolve_delay(index) for index in range(bubbles.COMPARATORS)]
    for first in range(bubbles.COMPARATORS - 3):
        window = delays[first:first + 4]
        assert len(set(window)) == 4 and window != sorted(window)
    assert max(delays) < bubbles.SLOT - bubbles.WORD_AT - 2e-9


def test_reference_nodes_follow_the_threshold():
    assert bubbles.reference_nodes(13) == (29, 3)
    assert bubbles.reference_nodes(0) == (3, 29)
    assert bubbles.reference_nodes(7) == (17, 15)


def test_crossing_finds_the_first_edge_in_both_directions():
    data = {"time": np.array([0.0, 1.0, 2.0, 3.0, 4.0]), "v(a)": np.array([0.0, 0.0, 1.2, 1.2, 0.0])}
    assert bubbles.crossing(data, "v(a)", 0.6, 0.0) == pytest.approx(1.5)
    assert bubbles.crossing(data, "v(a)", 0.6, 0.0, rising=False) == pytest.approx(3.5)
    assert bubbles.crossing(data, "v(a)", 0.6, 2.5) is None


def timing_data(forced_delay, sel_drop):
    """Ideal timing-deck waveforms: taps close 1 ns after each strobe, the forced one
    forced_delay after it; SEL drops sel_drop after the first strobe falls."""
    step = 10e-12
    time = np.arange(0.0, 3 * bubbles.PERIOD, step)
    data = {"time": time}
    phase = time % bubbles.PERIOD
    strobe_index = (time // bubbles.PERIOD).astype(int)
    high = (phase >= bubbles.STROBE_AT) | (phase < bubbles.STROBE_LATE)
    high &= time >= bubbles.STROBE_AT
    data["v(stb)"] = VDDD * high
    fall = bubbles.PERIOD + bubbles.STROBE_LATE
    for level in range(bubbles.LEVELS):
        data[f"v(xdut.gn{level})"] = np.zeros_like(time)
        data[f"v(sel{level})"] = np.zeros_like(time)
    for index in range(bubbles.COMPARATORS):
        data[f"v(op{index})"] = np.zeros_like(time)
        data[f"v(on{index})"] = np.zeros_like(time)
    for strobe, level in enumerate((9, bubbles.MID_LEVEL, 9)):
        delay = forced_delay if strobe == 1 else 1e-9
        start = strobe * bubbles.PERIOD + bubbles.STROBE_AT + delay
        closed = (time >= start) & (time < (strobe + 1) * bubbles.PERIOD + bubbles.STROBE_LATE)
        data[f"v(xdut.gn{level})"][closed] = VDDD
        resolved = (time >= start - 0.4e-9) & (time < (strobe + 1) * bubbles.PERIOD + bubbles.STROBE_LATE)
        for index in range(bubbles.COMPARATORS):
            data[f"v({'op' if index < 9 else 'on'}{index})"][resolved] = VDDD
    for level in range(bubbles.LEVELS):
        data[f"v(xdut.gp{level})"] = VDDD - data[f"v(xdut.gn{level})"]
    data[f"v(sel{9})"][time >= bubbles.STROBE_AT + 1e-9] = VDDD
    data[f"v(sel{9})"][(time >= fall + sel_drop) & (time < fall + sel_drop + 0.2e-9)] = 0.0
    for name, node in (("v(busp)", 2 + 2 * 9), ("v(busn)", 30 - 2 * 9)):
        data[name] = np.full(time.shape, bubbles.tap_level(node))
    for node in range(1, 32):
        data[f"v(n{node})"] = np.full(time.shape, bubbles.tap_level(node))
    data["v(n5)"] = data["v(n5)"] + 0.3e-3
    return data


def test_timing_figures():
    figures, failures = bubbles.timing(timing_data(1.3e-9, 5e-9), VDDD)
    assert failures == []
    assert figures["tap_delay_ns"] == pytest.approx(1.0, abs=0.03)
    assert figures["tap_delay_forced_ns"] == pytest.approx(1.3, abs=0.03)
    assert figures["tap_delay_skew_ns"] == pytest.approx(0.3, abs=0.03)
    assert figures["sel_hold_ns"] == pytest.approx(5.0, abs=0.1)
    assert figures["ladder_error_mv"] == pytest.approx(0.3, abs=1e-6)
    assert figures["decode_delay_ns"] == pytest.approx(0.4, abs=0.03)
    assert figures["tap_delay_gp_ns"] == pytest.approx(1.0, abs=0.03)


def test_timing_without_a_tap_raises():
    data = timing_data(1e-9, 5e-9)
    data[f"v(xdut.gn{bubbles.MID_LEVEL})"][:] = 0.0
    with pytest.raises(spice.SimulationError):
        bubbles.timing(data, VDDD)


def test_timing_without_comparator_outputs_raises():
    data = timing_data(1e-9, 5e-9)
    del data["v(on4)"]
    with pytest.raises(spice.SimulationError):
        bubbles.timing(data, VDDD)
