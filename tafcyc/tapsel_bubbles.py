"""Tap selector checks outside CI: the decision path's timing and the one-bubble words.

Run it as `python3 -m tafcyc.tapsel_bubbles [corner [part [folder]]]`, where part is
all, timing or bubbles. Both decks are plain decks in benches/. This module picks the
words for the bubble deck, runs the decks and measures what they write.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from tafcyc import spice

ROOT = Path(__file__).resolve().parent.parent
TIMING_DECK = ROOT / "benches" / "tapsel_timing.sp"
BUBBLE_DECK = ROOT / "benches" / "tapsel_bubbles.sp"
TIMING_DATA = "tapsel_timing.txt"
BUBBLE_DATA = "tapsel_bubbles.txt"

COMPARATORS = 14
LEVELS = 15
MID_LEVEL = 7
REFERENCE_LOW = 0.35
STEP = 0.5 / 32

# bubble deck
SLOT = 6e-9
WORD_AT = 1e-9
SKEW = 0.2e-9
WORDS_A_RUN = 16
FLICKER = 0.25
BUS_TOLERANCE = 2e-3

# timing deck
TCLK = 25e-9
PHASES = [(phase, phase - 1, phase - 1) for phase in range(1, 16)] + [(16, 9, MID_LEVEL), (17, 9, 9)]
FORCED_PHASE = 16
RECOVERY = 1.5e-9
SETTLED_AFTER_STROBE = 8e-9
LADDER_NODES = range(1, 32)


def tap_level(node):
    return REFERENCE_LOW + node * STEP


def bus_nodes(level):
    """Ladder nodes on BUSP and BUSN for SEL index level (d = level - 7)."""
    return 2 + 2 * level, 30 - 2 * level


def reference_nodes(index):
    """Ladder nodes on REFP and REFN of comparator index."""
    return 16 + (2 * index - 13), 16 - (2 * index - 13)


def switch_gate(level, side):
    """Gate node of the tap switch of level on side "p" or "n", and its kind: "n" and "p"
    for a plain NMOS or PMOS switch, "b" for a bootstrapped NMOS switch."""
    if level == 0:
        return ("gn0", "n") if side == "p" else ("gp0", "p")
    if level == LEVELS - 1:
        return ("gp14", "p") if side == "p" else ("gn14", "n")
    if level == MID_LEVEL:
        return "sg7", "b"
    return f"sg{side}{level}", "b"


def gate_closed(value, level, side, vddd):
    """True where the switch of level on side conducts, from its gate voltage."""
    _, kind = switch_gate(level, side)
    if kind == "p":
        return value < vddd / 2
    if kind == "n":
        return value > vddd / 2
    node = bus_nodes(level)[0 if side == "p" else 1]
    return value > tap_level(node) + vddd / 2


def gate_moved(values, level, side, vddd):
    """True if an open switch's gate moved a quarter of the supply towards closing."""
    _, kind = switch_gate(level, side)
    if kind == "p":
        return values.min(initial=vddd) < (1 - FLICKER) * vddd
    return values.max(initial=0.0) > FLICKER * vddd


# bubble words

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


def plan():
    """Slots as (bits, force, fired): every word, then the clean words forced."""
    slots = [(bits, False, fired) for fired, _, bits in words()]
    slots += [(clean_word(fired), True, fired) for fired in range(LEVELS)]
    return slots


def resolve_delay(index):
    """Extra delay of comparator index, as in the bubble deck. Any four neighbours,
    which is all that one level's decoder sees, resolve at different times and out of
    order."""
    return (3 * index) % 4 * SKEW


def runs(slots, per_run=WORDS_A_RUN):
    """Groups of slots for one deck each. Every group starts with the slot before it
    (a mid-scale word for the first), so each checked word follows a word."""
    groups = []
    previous = (clean_word(MID_LEVEL), False, MID_LEVEL)
    for start in range(0, len(slots), per_run):
        group = [previous] + slots[start:start + per_run]
        groups.append(group)
        previous = group[-1]
    return groups


def run_params(group):
    """The .param values of the bubble deck for one group of slots."""
    params = {"slots": len(group)}
    for index in range(COMPARATORS):
        params[f"op{index}"] = sum(bits[index] << slot for slot, (bits, _, _) in enumerate(group))
    params["force"] = sum(int(forced) << slot for slot, (_, forced, _) in enumerate(group))
    return params


# records

def read_data(path):
    """Columns of a wrdata file by vector name, v() taken off. Raises on a missing or garbled file."""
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
    data = {}
    for column, name in enumerate(names):
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        data.setdefault(name, rows[:, column])
    return data


def column(data, name):
    if name not in data:
        raise spice.SimulationError(f"{name} is not in the data")
    return data[name]


def at(data, name, time):
    return float(np.interp(time, data["time"], column(data, name)))


def crossing(data, name, level, after, rising=True):
    """First time after `after` that name crosses level in the given direction, or None."""
    time, values = data["time"], column(data, name)
    start = max(int(np.searchsorted(time, after)), 1)
    before, now = values[start - 1:-1], values[start:]
    hits = np.nonzero((before < level) & (now >= level) if rising else (before > level) & (now <= level))[0]
    if not len(hits):
        return None
    index = start + hits[0]
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def high_levels(data, prefix, time, threshold):
    return [level for level in range(LEVELS) if at(data, f"{prefix}{level}", time) > threshold]


def closed_taps(data, prefix, time, vddd):
    """Levels whose switch conducts at time, on each side."""
    found = {}
    for side in "pn":
        found[side] = [level for level in range(LEVELS)
                       if gate_closed(at(data, prefix + switch_gate(level, side)[0], time), level, side, vddd)]
    return found


def edge_of(data, prefix, level, side, vddd, after, closing=True):
    """First time after `after` that the switch of level on side starts (closing) or
    stops conducting."""
    gate, kind = switch_gate(level, side)
    if kind == "b":
        threshold = tap_level(bus_nodes(level)[0 if side == "p" else 1]) + vddd / 2
    else:
        threshold = vddd / 2
    rising = (kind != "p") == closing
    return crossing(data, prefix + gate, threshold, after, rising=rising)


# bubble check

def flickers(data, prefix, start, stop, expected, vddd):
    """Switches other than the expected one whose gate moved towards closing in the window."""
    time = data["time"]
    window = (time >= start) & (time <= stop)
    found = []
    for level in range(LEVELS):
        for side in "pn":
            if level == expected:
                continue
            values = column(data, prefix + switch_gate(level, side)[0])[window]
            if gate_moved(values, level, side, vddd):
                found.append(level)
    return sorted(set(found))


def check(data, slots, vddd, prefix="xdut.", first=1):
    """Failures as text, one for each checked slot that goes wrong. Slots before first
    only set what SEL must hold through the next reset."""
    failures = []
    half = vddd / 2
    held = None
    for slot, (bits, forced, fired) in enumerate(slots):
        start = slot * SLOT
        name = f"slot {slot} word {''.join(map(str, bits))}{' forced' if forced else ''}"
        settled = start + SLOT - 0.2e-9
        checked = slot >= first

        # reset: no tap, SEL still holds the last level
        reset_time = start + WORD_AT - 0.1e-9
        if checked and slot:
            closed = closed_taps(data, prefix, reset_time, vddd)
            if closed["p"] or closed["n"]:
                failures.append(f"{name}: tap while reset")
            if held is not None and high_levels(data, "sel", reset_time, half) != [held]:
                failures.append(f"{name}: SEL did not hold {held} through the reset")

        selected = high_levels(data, "sel", settled, half)
        held = selected[0] if len(selected) == 1 else None
        if not checked:
            continue
        if len(selected) != 1:
            failures.append(f"{name}: SEL {selected}")
            continue
        level = selected[0]
        if abs(level - fired) > 1 or (bits == clean_word(fired) and level != fired):
            failures.append(f"{name}: SEL {level} for {fired} fired")
        expected = MID_LEVEL if forced else level
        closed = closed_taps(data, prefix, settled, vddd)
        if closed["p"] != [expected] or closed["n"] != [expected]:
            failures.append(f"{name}: taps {closed['p']} and {closed['n']}, expected {expected}")
            continue
        wrong = flickers(data, prefix, start + 0.5e-9, start + SLOT, expected, vddd)
        if wrong:
            failures.append(f"{name}: taps {wrong} moved while the word resolved")
        for bus, node in zip(("busp", "busn"), bus_nodes(expected)):
            error = abs(at(data, bus, settled) - tap_level(node))
            if error > BUS_TOLERANCE:
                failures.append(f"{name}: {bus} {error * 1e3:.2f} mV from node {node}")
    return failures


# timing deck

def time_constant(time, error, start, stop):
    """Time constant of a decaying error, from the last times it exceeds 30 % and 3 % of
    its value at start, before stop. None when it never falls that far."""
    window = (time >= start) & (time < stop)
    times, values = time[window], np.abs(error[window])
    if not len(values) or values[0] <= 0:
        return None
    first = values[0]

    def last_above(fraction):
        above = np.nonzero(values > fraction * first)[0]
        return times[above[-1]] if len(above) else times[0]

    late = last_above(0.03)
    if late >= times[-1]:
        return None
    return (late - last_above(0.3)) / np.log(10)


def timing(data, vddd):
    """Figures and failures of the timing deck. Raises when an edge is missing."""
    half = vddd / 2
    figures, failures = {}, []
    time = data["time"]
    rows = []
    level_errors = 0
    for phase, decided, tap in PHASES:
        edge = crossing(data, "clk", half, phase * TCLK - 1e-9)
        following = crossing(data, "clk", half, (phase + 1) * TCLK - 1e-9)
        if edge is None or following is None:
            raise spice.SimulationError(f"phase {phase}: no clock edge")
        strobe = crossing(data, "stb", half, edge + 5e-9)
        smp_fall = crossing(data, "smp", half, edge + 5e-9, rising=False)
        if strobe is None or smp_fall is None:
            raise spice.SimulationError(f"phase {phase}: no strobe or SMP fall")

        # A level next to the ideal one is within the redundancy. It is counted, and the
        # timing is taken on the tap that was chosen.
        settled = strobe + SETTLED_AFTER_STROBE
        chosen = high_levels(data, "sel", settled, half)
        if len(chosen) != 1 or abs(chosen[0] - decided) > 1:
            failures.append(f"phase {phase}: SEL {chosen}, expected {decided}")
            continue
        if chosen[0] != decided:
            level_errors += 1
            decided = chosen[0]
            if phase != FORCED_PHASE:
                tap = decided

        resolved = []
        for index in range(COMPARATORS):
            rails = [crossing(data, f"{rail}{index}", half, strobe - 0.1e-9) for rail in ("op", "on")]
            rails = [moment for moment in rails if moment is not None and moment < following]
            if not rails:
                raise spice.SimulationError(f"phase {phase}: comparator {index} never resolves")
            resolved.append(min(rails))
        last = max(resolved)

        closes, opens = [], []
        for side in "pn":
            close = edge_of(data, "xtap.", tap, side, vddd, strobe)
            if close is None or close > following:
                raise spice.SimulationError(f"phase {phase}: tap {tap} on side {side} never closes")
            opened = edge_of(data, "xtap.", tap, side, vddd, following - 1e-9, closing=False)
            if opened is None:
                raise spice.SimulationError(f"phase {phase}: tap {tap} on side {side} never opens")
            closes.append(close)
            opens.append(opened)
        close, opened = max(closes), min(opens)

        sample = "s1" if phase % 2 else "s2"
        sample_open = crossing(data, sample, half, following - 1e-9, rising=False)
        smp_rise = crossing(data, "smp", half, following - 1e-9)
        kick = crossing(data, "xcomp0.clkb", half, strobe - 0.5e-9, rising=False)
        releases = []
        for side in "pn":
            gap = column(data, f"xresamp.bg{side}") - column(data, f"vsh{side}")
            release = crossing({"time": time, "gap": gap}, "gap", 0.3, smp_fall - 1e-9, rising=False)
            releases.append(release)
        if None in (sample_open, smp_rise, kick) or None in releases:
            raise spice.SimulationError(f"phase {phase}: no S/H sampling, SMP, kick or plate release edge")

        # Each node's own level is where it sits at the end of the phase, so that the
        # drop of the reference sources is not taken for settling.
        quiet = following - 0.5e-9
        taus, left = [], []
        for side, node in zip("pn", bus_nodes(tap)):
            error = column(data, f"bot{side}") - at(data, f"n{node}", quiet)
            tau = time_constant(time, error, strobe, following)
            if tau is None:
                failures.append(f"phase {phase}: plate {side} never settles")
                tau = float("nan")
            taus.append(tau)
            step = abs(np.interp(strobe, time, error))
            left.append(abs(np.interp(following, time, error)) / step if step else float("nan"))

        sample_time = close + RECOVERY
        ladder = max(abs(at(data, f"n{node}", sample_time) - at(data, f"n{node}", quiet)) for node in LADDER_NODES)

        closed = closed_taps(data, "xtap.", settled, vddd)
        if closed["p"] != [tap] or closed["n"] != [tap]:
            failures.append(f"phase {phase}: taps {closed['p']} and {closed['n']}, expected {tap}")
        before = closed_taps(data, "xtap.", strobe - 0.5e-9, vddd)
        if before["p"] or before["n"]:
            failures.append(f"phase {phase}: taps {before['p']} and {before['n']} closed before the strobe")

        rows.append({
            "phase": phase, "tap": tap,
            "strobe": (strobe - edge) * 1e9,
            "lead": (strobe - smp_fall) * 1e9,
            "decision": (last - strobe) * 1e9,
            "decode": (close - last) * 1e9,
            "close": (close - edge) * 1e9,
            "tau": max(taus) * 1e9,
            "left": max(left) * 100,
            "ladder": ladder * 1e3,
            "open_after_sample": (opened - sample_open) * 1e9,
            "smp_after_open": (smp_rise - opened) * 1e9,
            "release_before_kick": (kick - max(releases)) * 1e9,
        })

    if not rows:
        return {"level_errors": level_errors}, failures
    figures["level_errors"] = level_errors
    levels_run = [row for row in rows if row["phase"] < FORCED_PHASE]
    for row in levels_run:
        figures[f"plate_tau_ns_{row['tap']}"] = row["tau"]
    figures["plate_tau_ns"] = max(row["tau"] for row in levels_run)
    figures["plate_left_pct"] = max(row["left"] for row in levels_run)
    figures["strobe_ns_min"] = min(row["strobe"] for row in rows)
    figures["strobe_ns_max"] = max(row["strobe"] for row in rows)
    figures["smp_lead_ns"] = min(row["lead"] for row in rows)
    figures["decision_ns"] = max(row["decision"] for row in rows)
    figures["decode_ns"] = max(row["decode"] for row in rows)
    figures["tap_close_ns"] = max(row["close"] for row in rows)
    figures["ladder_error_mv"] = max(row["ladder"] for row in rows)
    figures["tap_open_after_sample_ns"] = min(row["open_after_sample"] for row in rows)
    figures["smp_after_tap_open_ns"] = min(row["smp_after_open"] for row in rows)
    figures["release_before_kick_ns"] = min(row["release_before_kick"] for row in rows)
    forced = [row for row in rows if row["phase"] == FORCED_PHASE]
    decided = [row for row in rows if row["phase"] == FORCED_PHASE + 1]
    if forced and decided:
        figures["forced_skew_ns"] = forced[0]["close"] - decided[0]["close"]
    return figures, failures


# runs

def deck(template, header, netlist, params=None):
    """The plain deck with the models and cells included and the run's .param lines last."""
    title, body = template.split("\n", 1)
    if "\n.end" not in body:
        raise spice.SimulationError("the deck has no .end line")
    lines = "".join(f".param {name} = {value}\n" for name, value in (params or {}).items())
    head, tail = body.rsplit("\n.end", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{head}\n{lines}.end{tail}"


def simulate():
    """Both decks under signoff; prints the figures, returns the exit code."""
    found = spice.environment()
    if "SIGNOFF_VDDD" not in os.environ:
        raise spice.SimulationError("SIGNOFF_VDDD is not set")
    vddd = float(os.environ["SIGNOFF_VDDD"])
    part = os.environ.get("TAPSEL_PART", "all")
    failures = []

    if part in ("all", "timing"):
        text = deck(TIMING_DECK.read_text(), found["header"], found["netlist"])
        printed = spice.run(text, "tapsel_timing", found["folder"], expect=("ladder_kohm",))
        figures, failed = timing(read_data(found["folder"] / TIMING_DATA), vddd)
        figures["ladder_kohm"] = printed["ladder_kohm"]
        for name, value in figures.items():
            print(f"{name} = {value:.4f}", flush=True)
        failures += failed

    count = 0
    if part in ("all", "bubbles"):
        template = BUBBLE_DECK.read_text()
        for number, group in enumerate(runs(plan())):
            folder = found["folder"] / f"bubbles{number:02d}"
            spice.run(deck(template, found["header"], found["netlist"], run_params(group)),
                      "tapsel_bubbles", folder)
            failures += [f"run {number} {line}" for line in check(read_data(folder / BUBBLE_DATA), group, vddd)]
            count += len(group) - 1

    for line in failures:
        print(line)
    print(f"words = {count}")
    print(f"failures = {len(failures)}")
    return 1 if failures else 0


def launch(corner, part, out):
    """Run this module through signoff sim at one corner, from the project root."""
    folder = ROOT / out
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "tapsel_bubbles.toml"
    config.write_text('include = "signoff/tafcyc.toml"\n\n'
                      '[[bench]]\n'
                      'name = "tapsel_bubbles"\n'
                      'command = "python3 -m tafcyc.tapsel_bubbles"\n'
                      'cell = ["comparator", "ladder", "tapsel", "clkgen", "resamp", "bias"]\n'
                      'minutes = 60\n')
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "tapsel_bubbles",
               "--corner", corner, "--out", f"{out}/{corner}_{part}", "-j", "1"]
    environment = dict(os.environ, TAPSEL_PART=part)
    return subprocess.run(command, cwd=ROOT, env=environment).returncode


def main(arguments):
    if "SIGNOFF_HEADER" in os.environ:
        return simulate()
    corner = arguments[0] if arguments else "tt"
    part = arguments[1] if len(arguments) > 1 else "all"
    out = arguments[2] if len(arguments) > 2 else "build/tapsel_bubbles"
    if part not in ("all", "timing", "bubbles"):
        raise SystemExit(f"unknown part {part}")
    return launch(corner, part, out)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
