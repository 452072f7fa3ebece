"""Tap selector checks outside CI: one-bubble words and strobe timing.

Run it as `python3 -m tafcyc.tapsel_bubbles [corner [timing]]`. The bubble deck
resolves the comparators of each word in a scrambled order, so a tap that
flickers on a partial word is caught as well as a wrong final tap.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from tafcyc import spice

COMPARATORS = 14
LEVELS = 15
SLOT = 6e-9
WORD_AT = 1e-9
EDGE = 50e-12
REFERENCE_LOW = 0.35
STEP = 0.5 / 32
BUBBLE_DATA = "tapsel_bubbles.txt"
TIMING_DATA = "tapsel_timing.txt"

PERIOD = 25e-9
STROBE_AT = 15e-9
STROBE_LATE = 2e-9
FORCE_AFTER_RESET = 1e-9
TIMING_INPUT = 0.140
MID_LEVEL = 7
RECOVERY = 1.5e-9
SKEW = 0.2e-9
FLICKER = 0.25
ROOT = Path(__file__).resolve().parent.parent


def clean_word(fired):
    return [1 if index < fired else 0 for index in range(COMPARATORS)]


def words():
    """(fired, flipped bit or None, bits) for the clean and one-bubble words."""
    found = []
    for fired in range(LEVELS):
        found.append((fired, None, clean_word(fired)))
    for fired in range(LEVELS):
        for bit in range(COMPARATORS):
            bits = clean_word(fired)
            bits[bit] ^= 1
            found.append((fired, bit, bits))
    return found


def bus_nodes(level):
    """Ladder nodes on BUSP and BUSN for SEL index level (d = level - 7)."""
    return 2 + 2 * level, 30 - 2 * level


def reference_nodes(index):
    """Ladder nodes on REFP and REFN of comparator index."""
    return 16 + (2 * index - 13), 16 - (2 * index - 13)


def pwl(points):
    return " ".join(f"{time:.4e} {value}" for time, value in points)


def resolve_delay(index):
    """Extra delay of comparator index. Any four neighbours, which is all that one
    level's decoder sees, resolve at different times and out of order. Four delays
    keep the number of source breakpoints, and so the run time, small."""
    return (3 * index) % 4 * SKEW


def levels_to_pwl(levels, high, delay=0.0):
    """Piecewise-linear source text for one input over all slots."""
    points = [(0.0, 0)]
    for slot, level in enumerate(levels):
        start = slot * SLOT
        value = high if level else 0
        points += [(start + WORD_AT + delay, 0), (start + WORD_AT + delay + EDGE, value),
                   (start + SLOT - EDGE, value), (start + SLOT, 0)]
    return pwl(points)


def tapsel_instance():
    ops = " ".join(f"op{index}" for index in range(COMPARATORS))
    ons = " ".join(f"on{index}" for index in range(COMPARATORS))
    even = " ".join(f"n{node}" for node in range(2, 31, 2))
    sels = " ".join(f"sel{level}" for level in range(LEVELS))
    return f"Xdut {ops} {ons} force {even} busp busn {sels} vddd 0 tapsel"


def reference_lines():
    taps = " ".join(f"n{node}" for node in range(1, 32))
    return ["VREFP vrefp 0 0.85", "VREFN vrefn 0 0.35", f"Xladder vrefp vrefn {taps} ladder"]


def control(vectors, data, stop, step, largest, saved=(), after=()):
    return [".save " + " ".join(list(vectors) + list(saved)),
            f".tran {step:.4e} {stop:.4e} 0 {largest:.4e}",
            ".control", "set wr_singlescale", "set wr_vecnames", "run",
            f"wrdata {data} " + " ".join(vectors), *after, ".endc", ".end"]


def bubble_deck(header, netlist, slots):
    """slots: list of (bits, force). Returns the deck text."""
    lines = ["* tapsel one-bubble words", f".include {header}", f".include {netlist}", ""]
    lines.append("VDDD vddd 0 {vddd}")
    lines += reference_lines()
    lines.append("")

    lines.append("* comparator outputs through their driver resistance")
    for index in range(COMPARATORS):
        fired = [bits[index] for bits, _ in slots]
        missed = [1 - bits[index] for bits, _ in slots]
        delay = resolve_delay(index)
        lines.append(f"VOP{index} sop{index} 0 PWL({levels_to_pwl(fired, '{vddd}', delay)})")
        lines.append(f"ROP{index} sop{index} op{index} 200")
        lines.append(f"VON{index} son{index} 0 PWL({levels_to_pwl(missed, '{vddd}', delay)})")
        lines.append(f"RON{index} son{index} on{index} 200")
    force_points = [(0.0, 0)]
    for slot, (_, forced) in enumerate(slots):
        start = slot * SLOT
        level = "{vddd}" if forced else 0
        force_points += [(start + EDGE, level), (start + SLOT, level)]
    lines.append(f"VFORCE sforce 0 PWL({pwl(force_points)})")
    lines.append("RFORCE sforce force 200")
    lines.append("")

    lines.append("* coupling capacitors as a plain load")
    lines.append("CBUSP busp 0 0.5p")
    lines.append("CBUSN busn 0 0.5p")
    lines.append(tapsel_instance())
    lines.append("")

    vectors = [f"v(sel{level})" for level in range(LEVELS)]
    vectors += [f"v(xdut.gn{level})" for level in range(LEVELS)]
    vectors += [f"v(xdut.gp{level})" for level in range(LEVELS)]
    vectors += ["v(busp)", "v(busn)"]
    lines += control(vectors, BUBBLE_DATA, len(slots) * SLOT, 20e-12, 50e-12)
    return "\n".join(lines) + "\n"


def timing_deck(header, netlist):
    """Fourteen comparators and tapsel, three strobes: FORCE low, FORCE high, FORCE low."""
    lines = ["* tapsel strobe timing", f".include {header}", f".include {netlist}", ""]
    lines.append("VDDA vdda 0 {vdd}")
    lines.append("VDDD vddd 0 {vddd}")
    lines += reference_lines()
    lines.append("")

    lines.append("* S/H output through its output resistance")
    lines.append(f"VSHP sshp 0 {0.6 + TIMING_INPUT / 2}")
    lines.append(f"VSHN sshn 0 {0.6 - TIMING_INPUT / 2}")
    lines.append("RSHP sshp vshp 300")
    lines.append("RSHN sshn vshn 300")
    lines.append("CSHP vshp 0 1p")
    lines.append("CSHN vshn 0 1p")
    lines.append("")

    # strobe high from 15 ns to a little after the next phase edge
    high = PERIOD - STROBE_AT + STROBE_LATE
    lines.append(f"VSTB sstb 0 PULSE(0 {{vddd}} {STROBE_AT:.4e} 100p 100p {high:.4e} {PERIOD:.4e})")
    lines.append("RSTB sstb stb 100")
    # FORCE moves while the comparators are reset, after the strobe has fallen
    first = PERIOD + STROBE_LATE + FORCE_AFTER_RESET
    second = first + PERIOD
    lines.append(f"VFORCE sforce 0 PWL(0 0 {first:.4e} 0 {first + 100e-12:.4e} {{vddd}}"
                 f" {second:.4e} {{vddd}} {second + 100e-12:.4e} 0)")
    lines.append("RFORCE sforce force 200")
    lines.append("")

    lines.append("* comparators")
    for index in range(COMPARATORS):
        refp, refn = reference_nodes(index)
        lines.append(f"Xcomp{index} vshp vshn n{refp} n{refn} stb op{index} on{index} vdda 0 comparator")
    lines.append("")

    # The bottom plates follow VSH until the strobe and are let go at the strobe,
    # as in the stage. The gate side of each coupling capacitor is held at 0.5 V
    # until the strobe and then floats on its gate and wiring capacitance.
    lines.append("* coupling capacitors and their sampling and hold switches")
    lines.append("Xstbb stbb stb vddd 0 sg13g2_inv_2")
    for side in ("p", "n"):
        lines.append(f"XMBN{side} bus{side} stbb vsh{side} 0 sg13_lv_nmos w=4u l=0.13u ng=1"
                     " ad=1.36p as=1.36p pd=8.68u ps=8.68u")
        lines.append(f"XMBP{side} bus{side} stb vsh{side} vddd sg13_lv_pmos w=8u l=0.13u ng=1"
                     " ad=2.72p as=2.72p pd=16.68u ps=16.68u")
        lines.append(f"XCC{side} bus{side} gate{side} cap_cmim w=20u l=20u")
        lines.append(f"CBOT{side} bus{side} 0 60f")
        lines.append(f"CGATE{side} gate{side} 0 70f")
        lines.append(f"XMH{side} gate{side} stbb vhold 0 sg13_lv_nmos w=2u l=0.13u ng=1"
                     " ad=0.68p as=0.68p pd=4.68u ps=4.68u")
    lines.append("VHOLD vhold 0 0.5")
    lines.append(tapsel_instance())
    lines.append("")

    vectors = ["v(stb)", "v(force)", "v(busp)", "v(busn)"]
    vectors += [f"v(sel{level})" for level in range(LEVELS)]
    vectors += [f"v(xdut.gn{level})" for level in range(LEVELS)]
    vectors += [f"v(xdut.gp{level})" for level in range(LEVELS)]
    vectors += [f"v(op{index})" for index in range(COMPARATORS)]
    vectors += [f"v(on{index})" for index in range(COMPARATORS)]
    vectors += [f"v(n{node})" for node in range(1, 32)]
    ladder = ["let ladder_kohm = 0.5e-3 / abs(i(vrefp)[0])", "print ladder_kohm"]
    lines += control(vectors, TIMING_DATA, 3 * PERIOD, 10e-12, 20e-12, ["i(vrefp)"], ladder)
    return "\n".join(lines) + "\n"


def read_data(path):
    """Columns of a wrdata file by vector name. Raises on a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing")
    text = path.read_text().splitlines()
    if len(text) < 3:
        raise spice.SimulationError(f"{path} holds no data")
    names = text[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in text[1:]])
    except ValueError as error:
        raise spice.SimulationError(f"{path}: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise spice.SimulationError(f"{path}: rows do not match the header")
    if names[0] != "time" or np.any(np.diff(rows[:, 0]) <= 0):
        raise spice.SimulationError(f"{path}: time is missing or not increasing")
    if not np.all(np.isfinite(rows)):
        raise spice.SimulationError(f"{path}: values are not finite")
    return {name.lower(): rows[:, column] for column, name in enumerate(names)}


def at(data, name, time):
    if name not in data:
        raise spice.SimulationError(f"{name} is not in the data")
    return float(np.interp(time, data["time"], data[name]))


def high_levels(data, prefix, time, threshold):
    return [level for level in range(LEVELS) if at(data, f"{prefix}{level})", time) > threshold]


def tap_level(node):
    return REFERENCE_LOW + node * STEP


def crossing(data, name, threshold, start, rising=True):
    """First time after start at which name crosses threshold, or None."""
    if name not in data:
        raise spice.SimulationError(f"{name} is not in the data")
    time, value = data["time"], data[name]
    after = np.nonzero(time >= start)[0]
    if after.size < 2:
        return None
    time, value = time[after], value[after]
    above = value > threshold
    change = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if not change.size:
        return None
    index = change[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def low_levels(data, prefix, time, threshold):
    return [level for level in range(LEVELS) if at(data, f"{prefix}{level})", time) < threshold]


def flickers(data, start, stop, allowed, vddd):
    """Levels other than allowed whose switch gates move a quarter of the supply
    towards closing at any time from start to stop."""
    window = (data["time"] >= start) & (data["time"] <= stop)
    found = []
    for level in range(LEVELS):
        if level == allowed:
            continue
        for name in (f"v(xdut.gn{level})", f"v(xdut.gp{level})"):
            if name not in data:
                raise spice.SimulationError(f"{name} is not in the data")
        gate_n = data[f"v(xdut.gn{level})"][window]
        gate_p = data[f"v(xdut.gp{level})"][window]
        if gate_n.max(initial=0.0) > FLICKER * vddd or gate_p.min(initial=vddd) < (1 - FLICKER) * vddd:
            found.append(level)
    return found


def check(data, slots, vddd):
    """Failures as text, one for each slot that goes wrong."""
    failures = []
    half = vddd / 2
    held = None
    for slot, (bits, forced, fired) in enumerate(slots):
        start = slot * SLOT
        name = f"slot {slot} word {''.join(map(str, bits))}{' forced' if forced else ''}"

        # reset: no tap, SEL still holds the last level
        reset_time = start + WORD_AT - 0.1e-9
        if slot:
            if high_levels(data, "v(xdut.gn", reset_time, half) or low_levels(data, "v(xdut.gp", reset_time, half):
                failures.append(f"{name}: tap while reset")
            if held is not None and high_levels(data, "v(sel", reset_time, half) != [held]:
                failures.append(f"{name}: SEL did not hold {held} through the reset")

        # decision
        settled = start + SLOT - 0.2e-9
        selected = high_levels(data, "v(sel", settled, half)
        closed = high_levels(data, "v(xdut.gn", settled, half)
        closed_p = low_levels(data, "v(xdut.gp", settled, half)
        if len(selected) != 1:
            failures.append(f"{name}: SEL {selected}")
            held = None
            continue
        level = selected[0]
        held = level
        if abs(level - fired) > 1 or (bits == clean_word(fired) and level != fired):
            failures.append(f"{name}: SEL {level} for {fired} fired")
        expected = MID_LEVEL if forced else level
        if closed != [expected] or closed_p != [expected]:
            failures.append(f"{name}: taps {closed} and {closed_p}, expected {expected}")
            continue
        wrong = flickers(data, start + 0.5e-9, start + SLOT, expected, vddd)
        if wrong:
            failures.append(f"{name}: taps {wrong} moved while the word resolved")
        for bus, node in zip(("v(busp)", "v(busn)"), bus_nodes(expected)):
            error = abs(at(data, bus, settled) - tap_level(node))
            if error > 2e-3:
                failures.append(f"{name}: {bus} {error * 1e3:.2f} mV from node {node}")
    return failures


def timing(data, vddd):
    """Figures of the timing deck. Raises when an edge is missing."""
    half = vddd / 2
    figures, failures = {}, []
    closes, closes_p, decodes = [], [], []
    decided = high_levels(data, "v(sel", STROBE_AT + 8e-9, half)
    if len(decided) != 1:
        raise spice.SimulationError(f"SEL {decided} after the first strobe")
    decided = decided[0]
    figures["decided_level"] = decided
    for strobe, level in enumerate((decided, MID_LEVEL, decided)):
        edge = strobe * PERIOD + STROBE_AT
        strobe_rise = crossing(data, "v(stb)", half, edge - 1e-9)
        close = crossing(data, f"v(xdut.gn{level})", half, edge - 1e-9)
        if strobe_rise is None or close is None:
            raise spice.SimulationError(f"strobe {strobe}: no strobe or no tap {level}")
        close_p = crossing(data, f"v(xdut.gp{level})", half, edge - 1e-9, rising=False)
        if close_p is None:
            raise spice.SimulationError(f"strobe {strobe}: PMOS switch of tap {level} never closes")
        closes.append(close - strobe_rise)
        closes_p.append(close_p - strobe_rise)

        # last comparator output to the tap, whichever rail each comparator drives
        resolved = []
        for index in range(COMPARATORS):
            rails = [crossing(data, f"v({rail}{index})", half, edge - 1e-9) for rail in ("op", "on")]
            rails = [time for time in rails if time is not None]
            if not rails:
                raise spice.SimulationError(f"strobe {strobe}: comparator {index} never resolves")
            resolved.append(min(rails))
        decodes.append(close - max(resolved))

        # one tap a side, and none while reset
        before = edge - 0.5e-9
        if high_levels(data, "v(xdut.gn", before, half):
            failures.append(f"strobe {strobe}: tap closed while reset")
        settled = edge + 8e-9
        if high_levels(data, "v(xdut.gn", settled, half) != [level]:
            failures.append(f"strobe {strobe}: taps {high_levels(data, 'v(xdut.gn', settled, half)}")
        if high_levels(data, "v(sel", settled, half) != [decided]:
            failures.append(f"strobe {strobe}: SEL {high_levels(data, 'v(sel', settled, half)}")

        # ladder taps and bus 1.5 ns after the switches close
        sample = close + RECOVERY
        worst = max(abs(at(data, f"v(n{node})", sample) - tap_level(node)) for node in range(1, 32))
        bus = max(abs(at(data, name, sample) - tap_level(node))
                  for name, node in zip(("v(busp)", "v(busn)"), bus_nodes(level)))
        positive, negative = bus_nodes(level)
        differential = (at(data, "v(busp)", sample) - at(data, "v(busn)", sample)
                        - tap_level(positive) + tap_level(negative))
        figures[f"ladder_error_mv_{strobe}"] = worst * 1e3
        figures[f"bus_error_mv_{strobe}"] = bus * 1e3
        figures[f"bus_differential_error_mv_{strobe}"] = abs(differential) * 1e3

    # SEL after the first strobe falls
    strobe_fall = crossing(data, "v(stb)", half, STROBE_AT + 1e-9, rising=False)
    sel_fall = crossing(data, f"v(sel{decided})", half, STROBE_AT + 1e-9, rising=False)
    if strobe_fall is None:
        raise spice.SimulationError("the strobe never falls")
    hold_end = sel_fall if sel_fall is not None else float(data["time"][-1])
    figures["sel_hold_ns"] = (hold_end - strobe_fall) * 1e9

    # The first strobe starts from the power-up state, so the third one is the
    # normal decision that the forced one is compared with.
    figures["tap_delay_first_ns"] = closes[0] * 1e9
    figures["tap_delay_ns"] = closes[2] * 1e9
    figures["tap_delay_forced_ns"] = closes[1] * 1e9
    figures["tap_delay_skew_ns"] = abs(closes[1] - closes[2]) * 1e9
    figures["tap_delay_gp_ns"] = closes_p[2] * 1e9
    figures["tap_delay_gp_forced_ns"] = closes_p[1] * 1e9
    figures["decode_delay_ns"] = decodes[2] * 1e9
    figures["decode_delay_forced_ns"] = decodes[1] * 1e9
    figures["ladder_error_mv"] = max(figures[f"ladder_error_mv_{strobe}"] for strobe in range(3))
    figures["bus_error_mv"] = max(figures[f"bus_error_mv_{strobe}"] for strobe in range(3))
    figures["bus_differential_error_mv"] = max(figures[f"bus_differential_error_mv_{strobe}"]
                                               for strobe in range(3))
    return figures, failures


def plan():
    """Slots as (bits, force, fired): every word, then the clean words forced."""
    slots = [(bits, False, fired) for fired, _, bits in words()]
    slots += [(clean_word(fired), True, fired) for fired in range(LEVELS)]
    return slots


def simulate():
    """Both decks under signoff; prints the figures, returns the exit code."""
    found = spice.environment()
    if "SIGNOFF_VDDD" not in os.environ:
        raise spice.SimulationError("SIGNOFF_VDDD is not set")
    vddd = float(os.environ["SIGNOFF_VDDD"])

    printed = spice.run(timing_deck(found["header"], found["netlist"]), "tapsel_timing",
                        found["folder"], expect=("ladder_kohm",))
    figures, failures = timing(read_data(found["folder"] / TIMING_DATA), vddd)
    figures["ladder_kohm"] = printed["ladder_kohm"]
    for name, value in figures.items():
        print(f"{name} = {value:.4f}", flush=True)

    slots = plan() if os.environ.get("TAPSEL_PART") != "timing" else []
    if slots:
        text = bubble_deck(found["header"], found["netlist"], [(bits, forced) for bits, forced, _ in slots])
        spice.run(text, "tapsel_bubbles", found["folder"])
        failures += check(read_data(found["folder"] / BUBBLE_DATA), slots, vddd)

    for line in failures:
        print(line)
    print(f"words = {len(slots)}")
    print(f"failures = {len(failures)}")
    return 1 if failures else 0


def launch(corner, part):
    """Run this module through signoff sim at one corner, from the project root.
    part "timing" leaves out the bubble deck, which takes about ten minutes at tt."""
    folder = ROOT / "build" / "tapsel_bubbles"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "tapsel_bubbles.toml"
    config.write_text('include = "signoff/tafcyc.toml"\n\n'
                      '[[bench]]\n'
                      'name = "tapsel_bubbles"\n'
                      'command = "python3 -m tafcyc.tapsel_bubbles"\n'
                      'cell = ["comparator", "ladder", "tapsel"]\n'
                      'minutes = 40\n')
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "tapsel_bubbles",
               "--corner", corner, "--out", f"build/tapsel_bubbles/{corner}_{part}", "-j", "1"]
    environment = dict(os.environ, TAPSEL_PART=part)
    return subprocess.run(command, cwd=ROOT, env=environment).returncode


def main(arguments):
    if "SIGNOFF_HEADER" in os.environ:
        return simulate()
    corner = arguments[0] if arguments else "tt"
    part = arguments[1] if len(arguments) > 1 else "all"
    return launch(corner, part)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
