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


def test_reference_nodes_follow_the_threshold():
    assert bubbles.reference_nodes(13) == (29, 3)
    assert bubbles.reference_nodes(0) == (3, 29)
    assert bubbles.reference_nodes(7) == (17, 15)


def test_read_data_takes_v_off_the_names():
    data = bubbles.read_data(CASES / "tapsel_wrdata.txt")
    assert data["busp"][1] == pytest.approx(0.38125)
    assert bubbles.at(data, "sel0", 0.5e-9) == pytest.approx(0.6)


def test_missing_and_garbled_data_raise(tmp_path):
    with pytest.raises(spice.SimulationError):
        bubbles.read_data(tmp_path / "none.txt")
    with pytest.raises(spice.SimulationError):
        bubbles.read_data(CASES / "tapsel_wrdata_garbled.txt")


def test_switch_gates_of_the_end_and_mid_levels():
    assert bubbles.switch_gate(0, "p") == ("gn0", "n")
    assert bubbles.switch_gate(0, "n") == ("gp0", "p")
    assert bubbles.switch_gate(14, "p") == ("gp14", "p")
    assert bubbles.switch_gate(14, "n") == ("gn14", "n")
    assert bubbles.switch_gate(7, "p") == bubbles.switch_gate(7, "n") == ("sg7", "b")
    assert bubbles.switch_gate(3, "n") == ("sgn3", "b")


def test_bootstrapped_gate_closes_above_its_tap():
    # level 3 on BUSP is node 8 at 0.475 V, so the gate must pass 1.075 V
    assert not bubbles.gate_closed(1.0, 3, "p", VDDD)
    assert bubbles.gate_closed(1.1, 3, "p", VDDD)
    # on BUSN the same level is node 24 at 0.725 V
    assert not bubbles.gate_closed(1.1, 3, "n", VDDD)
    assert bubbles.gate_closed(1.4, 3, "n", VDDD)
    assert bubbles.gate_closed(0.1, 0, "n", VDDD) and not bubbles.gate_closed(1.1, 0, "n", VDDD)


def test_run_params_put_each_slot_in_its_bit():
    group = [(bubbles.clean_word(3), False, 3), (bubbles.clean_word(9), True, 9)]
    params = bubbles.run_params(group)
    assert params["slots"] == 2
    assert params["op2"] == 0b11
    assert params["op5"] == 0b10
    assert params["op12"] == 0
    assert params["force"] == 0b10


def test_runs_start_with_the_slot_before():
    slots = bubbles.plan()
    groups = bubbles.runs(slots, per_run=16)
    assert sum(len(group) - 1 for group in groups) == len(slots) == 240
    assert groups[0][0][2] == bubbles.MID_LEVEL
    assert groups[1][0] == groups[0][-1]
    assert groups[1][1] == slots[16]


def test_resolve_order_is_scrambled():
    delays = [bubbles.resolve_delay(index) for index in range(bubbles.COMPARATORS)]
    for first in range(bubbles.COMPARATORS - 3):
        window = delays[first:first + 4]
        assert len(set(window)) == 4 and window != sorted(window)
    assert max(delays) < bubbles.SLOT - bubbles.WORD_AT - 2e-9


def test_crossing_finds_the_first_edge_in_both_directions():
    data = {"time": np.array([0.0, 1.0, 2.0, 3.0, 4.0]), "a": np.array([0.0, 0.0, 1.2, 1.2, 0.0])}
    assert bubbles.crossing(data, "a", 0.6, 0.0) == pytest.approx(1.5)
    assert bubbles.crossing(data, "a", 0.6, 0.0, rising=False) == pytest.approx(3.5)
    assert bubbles.crossing(data, "a", 0.6, 2.5) is None


def test_time_constant_of_an_exponential():
    time = np.linspace(0.0, 5e-9, 5001)
    for tau in (0.2e-9, 0.4e-9):
        error = -0.0125 * np.exp(-time / tau)
        assert bubbles.time_constant(time, error, 0.0, 5e-9) == pytest.approx(tau, rel=0.02)
    assert bubbles.time_constant(time, np.full(time.shape, 0.01), 0.0, 5e-9) is None


def gate_value(level, side, closed):
    """A gate voltage that reads as closed or open for that switch."""
    _, kind = bubbles.switch_gate(level, side)
    if kind == "p":
        return 0.0 if closed else VDDD
    if kind == "n":
        return VDDD if closed else 0.0
    node = bubbles.bus_nodes(level)[0 if side == "p" else 1]
    return bubbles.tap_level(node) + VDDD if closed else 0.0


def synthetic(slots, chosen, closed):
    """Ideal waveforms: the switches of closed[slot] closed while the word is there, SEL
    chosen[slot] high from the word until the next word arrives."""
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
        data[f"sel{level}"] = VDDD * (held == level)
        on = active & (np.array(closed)[slot_of] == level)
        for side in "pn":
            gate = bubbles.switch_gate(level, side)[0]
            data[f"xdut.{gate}"] = np.where(on, gate_value(level, side, True), gate_value(level, side, False))
    for bus, index in (("busp", 0), ("busn", 1)):
        data[bus] = np.array([bubbles.tap_level(bubbles.bus_nodes(level)[index]) for level in closed])[slot_of]
    return data


def test_clean_words_pass():
    slots = [(bubbles.clean_word(fired), False, fired) for fired in (3, 9)]
    assert bubbles.check(synthetic(slots, [3, 9], [3, 9]), slots, VDDD, first=0) == []


def test_tap_other_than_sel_fails():
    slots = [(bubbles.clean_word(fired), False, fired) for fired in (3, 9)]
    failures = bubbles.check(synthetic(slots, [3, 9], [3, 10]), slots, VDDD, first=0)
    assert len(failures) == 1 and "slot 1" in failures[0]


def test_lead_in_slot_is_not_checked():
    slots = [(bubbles.clean_word(fired), False, fired) for fired in (3, 9)]
    assert bubbles.check(synthetic(slots, [3, 9], [4, 9]), slots, VDDD) == []


def test_force_closes_the_mid_tap_only():
    slots = [(bubbles.clean_word(12), True, 12)]
    assert bubbles.check(synthetic(slots, [12], [7]), slots, VDDD, first=0) == []
    assert bubbles.check(synthetic(slots, [12], [12]), slots, VDDD, first=0) != []


def test_sel_far_from_the_word_fails():
    slots = [(bubbles.clean_word(5), False, 5)]
    failures = bubbles.check(synthetic(slots, [6], [6]), slots, VDDD, first=0)
    assert failures and "fired" in failures[0]


def test_sel_that_drops_in_the_reset_fails():
    slots = [(bubbles.clean_word(fired), False, fired) for fired in (3, 9)]
    data = synthetic(slots, [3, 9], [3, 9])
    reset = (data["time"] >= bubbles.SLOT) & (data["time"] <= bubbles.SLOT + bubbles.WORD_AT)
    data["sel3"][reset] = 0.0
    failures = bubbles.check(data, slots, VDDD)
    assert len(failures) == 1 and "hold" in failures[0]


def test_bootstrapped_tap_in_the_reset_fails():
    slots = [(bubbles.clean_word(fired), False, fired) for fired in (3, 9)]
    data = synthetic(slots, [3, 9], [3, 9])
    reset = (data["time"] >= bubbles.SLOT) & (data["time"] <= bubbles.SLOT + bubbles.WORD_AT)
    data["xdut.sgn3"][reset] = gate_value(3, "n", True)
    assert any("reset" in line for line in bubbles.check(data, slots, VDDD))


def test_pmos_tap_in_the_reset_fails():
    slots = [(bubbles.clean_word(fired), False, fired) for fired in (0, 9)]
    data = synthetic(slots, [0, 9], [0, 9])
    reset = (data["time"] >= bubbles.SLOT) & (data["time"] <= bubbles.SLOT + bubbles.WORD_AT)
    data["xdut.gp0"][reset] = 0.0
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
    data["xdut.sgp8"][np.isclose(data["time"], start + 0.1e-9, rtol=0, atol=1e-15)] = 0.5 * VDDD
    failures = bubbles.check(data, slots, VDDD)
    assert len(failures) == 1 and "[8]" in failures[0] and "slot 1" in failures[0]


def test_bus_far_from_its_node_fails():
    slots = [(bubbles.clean_word(fired), False, fired) for fired in (3, 9)]
    data = synthetic(slots, [3, 9], [3, 9])
    data["busn"] = data["busn"] + 3e-3
    failures = bubbles.check(data, slots, VDDD)
    assert len(failures) == 1 and "busn" in failures[0]


# timing deck

STEP_TIME = 10e-12
TAU = 0.2e-9


def timing_data(forced_delay=1.2e-9, open_delay=2.5e-9, smp_rise_delay=3.5e-9, tau=TAU):
    """Ideal timing-deck waveforms. Phase j starts at j*TCLK. The strobe rises 15 ns into
    the phase, SMP falls 0.5 ns before it, the comparators resolve 1 ns after it and the
    taps close 1.3 ns after it (forced_delay for the forced phase). The taps open
    open_delay after the next phase edge, the sampling switch at 0.5 ns and SMP rises
    smp_rise_delay after it. Each plate starts 12.5 mV from its tap and settles with tau,
    and ladder node 5 sits 0.3 mV high from 17 ns to 18.5 ns into every phase."""
    stop = 19 * bubbles.TCLK
    time = np.arange(0.0, stop, STEP_TIME)
    phase_of = (time // bubbles.TCLK).astype(int)
    within = time - phase_of * bubbles.TCLK
    data = {"time": time}
    data["clk"] = VDDD * (within < bubbles.TCLK / 2)
    data["stb"] = VDDD * (within >= 15e-9)
    data["smp"] = VDDD * ~((within >= 14.5e-9) | (within < smp_rise_delay))
    data["xcomp0.clkb"] = VDDD * (within < 15.05e-9)
    data["s1"] = VDDD * ((phase_of % 2 == 1) & (within > 1e-9) | (phase_of % 2 == 0) & (within < 0.5e-9))
    data["s2"] = VDDD * ((phase_of % 2 == 0) & (within > 1e-9) | (phase_of % 2 == 1) & (within < 0.5e-9))
    for side in "pn":
        data[f"vsh{side}"] = np.full(time.shape, 0.6)
        data[f"xresamp.bg{side}"] = np.where(within < 14.7e-9, 0.6 + VDDD, 0.0)
        data[f"bot{side}"] = np.full(time.shape, 0.6)
    for index in range(bubbles.COMPARATORS):
        data[f"op{index}"] = np.zeros(time.shape)
        data[f"on{index}"] = np.zeros(time.shape)
    for level in range(bubbles.LEVELS):
        data[f"sel{level}"] = np.zeros(time.shape)
        for side in "pn":
            data[f"xtap.{bubbles.switch_gate(level, side)[0]}"] = np.full(time.shape, gate_value(level, side, False))
    for node in bubbles.LADDER_NODES:
        data[f"n{node}"] = np.full(time.shape, bubbles.tap_level(node))
    data["n5"] = data["n5"] + 0.3e-3 * ((within > 17e-9) & (within < 18.5e-9))

    for phase, decided, tap in bubbles.PHASES:
        start = phase * bubbles.TCLK
        word = (time >= start + 16e-9) & (time < start + bubbles.TCLK + 2e-9)
        for index in range(bubbles.COMPARATORS):
            data[f"{'op' if index < decided else 'on'}{index}"][word] = VDDD
        sel = (time >= start + 16.2e-9) & (time < start + 2 * bubbles.TCLK + 16.2e-9)
        for level in range(bubbles.LEVELS):
            data[f"sel{level}"][sel] = VDDD * (level == decided)
        delay = forced_delay if phase == bubbles.FORCED_PHASE else 1.3e-9
        closed = (time >= start + 15e-9 + delay) & (time < start + bubbles.TCLK + open_delay)
        for side in "pn":
            gate = f"xtap.{bubbles.switch_gate(tap, side)[0]}"
            data[gate] = np.where(closed, gate_value(tap, side, True), data[gate])
        for side, node in zip("pn", bubbles.bus_nodes(tap)):
            settle = (phase_of == phase) & (within >= 15e-9)
            offset = 12.5e-3 * (1 if side == "p" else -1)
            data[f"bot{side}"] = np.where(
                settle, bubbles.tap_level(node) + offset * np.exp(-np.maximum(within - 15e-9, 0) / tau),
                data[f"bot{side}"])
    return data


def test_timing_figures():
    figures, failures = bubbles.timing(timing_data(), VDDD)
    assert failures == []
    assert figures["strobe_ns_min"] == pytest.approx(15.0, abs=0.02)
    assert figures["smp_lead_ns"] == pytest.approx(0.5, abs=0.02)
    assert figures["decision_ns"] == pytest.approx(1.0, abs=0.02)
    assert figures["decode_ns"] == pytest.approx(0.3, abs=0.02)
    assert figures["tap_close_ns"] == pytest.approx(16.3, abs=0.02)
    assert figures["plate_tau_ns"] == pytest.approx(0.2, rel=0.03)
    assert figures["plate_tau_ns_14"] == pytest.approx(0.2, rel=0.03)
    assert figures["ladder_error_mv"] == pytest.approx(0.3, abs=1e-6)
    assert figures["tap_open_after_sample_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["smp_after_tap_open_ns"] == pytest.approx(1.0, abs=0.02)
    assert figures["release_before_kick_ns"] == pytest.approx(0.35, abs=0.02)
    assert figures["forced_skew_ns"] == pytest.approx(-0.1, abs=0.02)
    assert figures["level_errors"] == 0


def test_timing_time_constant_follows_the_plate():
    figures, _ = bubbles.timing(timing_data(tau=2 * TAU), VDDD)
    assert figures["plate_tau_ns"] == pytest.approx(0.4, rel=0.03)


def test_timing_gaps_keep_their_sign():
    figures, _ = bubbles.timing(timing_data(open_delay=4e-9, smp_rise_delay=3.5e-9), VDDD)
    assert figures["smp_after_tap_open_ns"] == pytest.approx(-0.5, abs=0.02)
    assert figures["tap_open_after_sample_ns"] == pytest.approx(3.5, abs=0.02)


def test_timing_with_a_wrong_tap_fails():
    data = timing_data()
    gate = f"xtap.{bubbles.switch_gate(3, 'p')[0]}"
    extra = (data["time"] > 10 * bubbles.TCLK + 17e-9) & (data["time"] < 10 * bubbles.TCLK + 24e-9)
    data[gate][extra] = gate_value(3, "p", True)
    _, failures = bubbles.timing(data, VDDD)
    assert failures and any("taps" in line for line in failures)


def test_timing_without_a_tap_raises():
    data = timing_data()
    data[f"xtap.{bubbles.switch_gate(bubbles.MID_LEVEL, 'p')[0]}"][:] = 0.0
    with pytest.raises(spice.SimulationError):
        bubbles.timing(data, VDDD)


def test_timing_without_comparator_outputs_raises():
    data = timing_data()
    del data["on4"]
    with pytest.raises(spice.SimulationError):
        bubbles.timing(data, VDDD)


def shifted_phases(phase, shift):
    """PHASES with the ideal level of one phase moved by shift, so that the data's word is
    that far from it."""
    return [(number, decided + shift, tap + shift) if number == phase else (number, decided, tap)
            for number, decided, tap in bubbles.PHASES]


def test_timing_counts_a_neighbouring_level(monkeypatch):
    data = timing_data()
    monkeypatch.setattr(bubbles, "PHASES", shifted_phases(5, 1))
    figures, failures = bubbles.timing(data, VDDD)
    assert failures == []
    assert figures["level_errors"] == 1
    assert figures["tap_close_ns"] == pytest.approx(16.3, abs=0.02)


def test_timing_with_a_level_two_away_fails(monkeypatch):
    data = timing_data()
    monkeypatch.setattr(bubbles, "PHASES", shifted_phases(5, -2))
    figures, failures = bubbles.timing(data, VDDD)
    assert any("phase 5: SEL" in line for line in failures)
    assert figures["level_errors"] == 0
