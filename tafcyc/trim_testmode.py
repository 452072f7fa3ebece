"""Test-mode trim search on the whole core, against the code of least gain error in normal conversions."""

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from tafcyc import spice, trim_tester

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim_testmode.sp"
FCLK = 40e6
READY = "tester-ready"
MEASURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# Comparator 7's threshold is +-31.25 mV, so the second decision trips near 31.25 mV / G.
THRESHOLD = 0.03125
# Crossings are bracketed by two decisions this far apart in the input, or closer. The first
# decision's bracket costs 0.05 % of G, the second decision's 0.08 % for both polarities.
RESOLUTION = {1: 15e-6, 2: 3e-6}
# How far the comparator's trip point, in S/H output volts, may lie from a guess taken from
# another crossing, and from the ideal threshold at the start
PRIOR_WIDTH = {1: 60e-6, 2: 60e-6}
FIRST_WIDTH = 1e-3
# Conversions allowed for one crossing and for the whole search, reference included. A conversion
# of the core with resamp extracted takes about 50 s of CPU under a full CI load, so 18 of them stay
# within the search's 20 CPU-minutes a corner and keep CI within its own budget.
MAX_TRIES = 12
MAX_CONVERSIONS = 18
# Normal conversions for the reference: vin = 90.5 mV gives d1 = 1 with r1 = +28 mV, then
# 8 r1 = 224 mV gives d2 = 4 with r2 = -26 mV, two residues of opposite sign at one code.
REFERENCE_INPUT = 0.0905
# Held values of the two decisions of one conversion this far apart give the preamplifier's gain
PREAMP_SPAN = (5e-3, 40e-3)
# A bracket this many resolutions wide or less is halved in the input
BISECT_SPAN = 16
# Held values and the preamplifier are read this far ahead of the strobe
STROBE_LEAD = 0.2e-9
# The bus and comparator 7 are read a little before the phase ends.
PHASE_END_LEAD = 0.5e-9


class SearchError(RuntimeError):
    pass


# measures and their records

def parse_measures(lines, names):
    """Values of the named measures from ngspice's output; every name must appear once, as a number."""
    found = {}
    for line in lines:
        if "failed" in line.lower() and "meas" in line.lower():
            raise SearchError(f"measure failed: {line.strip()}")
        match = MEASURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SearchError(f"measure {match.group(1)} printed twice")
            value = float(match.group(2))
            if not math.isfinite(value):
                raise SearchError(f"measure {match.group(1)} is not a number")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SearchError("no value for " + ", ".join(missing))
    return found


class Conversion:
    """What the tester set for one conversion and what the core did with it."""

    def __init__(self, index, vin, code, test, swapped):
        self.index, self.vin, self.code, self.test, self.swapped = index, vin, code, test, swapped
        self.start = None
        self.held = {}
        self.preamp = {}
        self.bus = {}
        self.c7 = {}
        self.pins = None

    def __repr__(self):
        pins = "" if self.pins is None else f" D[1:0]={self.pins[1]}{self.pins[0]}"
        return (f"conversion {self.index}: vin {1e3 * self.vin:+.6f} mV, code {self.code}, "
                f"test {int(self.test)}, swapped {int(self.swapped)}, C7 {self.c7}{pins}")


# the running core

class Core:
    """The whole core in one ngspice run, stopped before each conversion to take new settings.

    The settings of a conversion go in a tenth of a clock before the edge that starts it, which
    is where the sequencer takes TRIM and TEST, while pair A holds and is off the input.
    """

    def __init__(self, folder, header, netlist, vddd, fclk=FCLK):
        self.folder = Path(folder)
        self.vddd = vddd
        self.period = 1.0 / fclk
        self.history = []
        self.started = False
        # the warm-up conversion starts at the first edge after reset
        self.next_start = 5 * self.period
        self.log = open(self.folder / "trim_testmode.log", "w")
        text = DECK.read_text().replace("$ROOT", str(ROOT))
        title, body = text.split("\n", 1)
        (self.folder / "trim_testmode.sp").write_text(
            f"{title}\n.include {header}\n.include {netlist}\n.param fclk = {fclk}\n" + body)
        spice.write_spiceinit(self.folder)
        self.process = subprocess.Popen(["ngspice", "-p", "trim_testmode.sp"], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command([])

    def command(self, lines):
        """Send commands and return what ngspice printed, up to the echo that ends them."""
        if self.process.poll() is not None:
            raise spice.SimulationError(f"ngspice exited {self.process.returncode}")
        for line in lines + [f"echo {READY}"]:
            self.log.write(f"> {line}\n")
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise spice.SimulationError("ngspice stopped before answering")
            line = line.rstrip("\n")
            self.log.write(line + "\n")
            if line.strip() == READY:
                break
            output.append(line)
        self.log.flush()
        spice.check_log("\n".join(output))
        return output

    def run_to(self, when):
        lines = ["delete all", f"stop when time > {when:.6e}"]
        lines.append("resume" if self.started else f"tran {self.period / 50:.4e} 1e-3")
        self.started = True
        output = self.command(lines)
        if not any("interrupted" in line for line in output):
            raise spice.SimulationError(f"the transient did not stop at {when:.4e} s")

    def measure(self, requests):
        """Named measures; a name must never be a node's, or v(name) would read the measure."""
        names = [name for name, _ in requests]
        # a let takes a copy, so the differences are made again after every stop
        lines = ["let held = v(xadc.vshp) - v(xadc.vshn)", "let bus = v(xadc.botp) - v(xadc.botn)",
                 "let preamp = v(xadc.xcomp7.pa) - v(xadc.xcomp7.qa)"]
        output = self.command(lines + [f"meas tran {name} {how}" for name, how in requests])
        return parse_measures(output, names)

    def settings(self, vin, code, test, swapped):
        high, low = (0.35, 0.85) if swapped else (0.85, 0.35)
        lines = [f"alter vin dc = {vin:.9e}", f"alter vtest dc = {self.vddd if test else 0}",
                 f"alter vrefp dc = {high}", f"alter vrefn dc = {low}"]
        for bit in range(5):
            lines.append(f"alter vtrim{bit} dc = {self.vddd if (code >> bit) & 1 else 0}")
        self.command(lines)

    def convert(self, vin, code, test, swapped):
        """One conversion with these settings; its held values, bus and comparator 7 decisions."""
        if not 0 <= code <= 31:
            raise SearchError(f"code {code} is outside 0..31")
        if len(self.history) >= MAX_CONVERSIONS:
            raise SearchError(f"no result within {MAX_CONVERSIONS} conversions")
        lead = 0.1 * self.period
        if not self.started:
            self.run_to(self.next_start - lead)
        self.settings(vin, code, test, swapped)
        start = self.next_start
        self.next_start = start + 4 * self.period
        self.run_to(self.next_start - lead)

        conversion = Conversion(len(self.history) + 1, vin, code, test, swapped)
        conversion.start = start
        half = self.vddd / 2
        strobes = self.measure([(f"strobe{phase}", f"when v(xadc.stb)={half} rise=1 "
                                 f"td={start + phase * self.period:.6e}") for phase in (1, 2, 3)])
        for phase in (1, 2, 3):
            if not 0 < strobes[f"strobe{phase}"] - (start + phase * self.period) < self.period:
                raise SearchError(f"no strobe in phase {phase} of conversion {conversion.index}")

        # The held value and the preamplifier are read just ahead of the strobe, since the latch
        # kicks both at the strobe and a reading on the edge depends on where the time steps fall.
        requests = []
        for phase in (1, 2, 3):
            before = strobes[f"strobe{phase}"] - STROBE_LEAD
            requests.append((f"held{phase}", f"find held at={before:.6e}"))
            requests.append((f"preamp{phase}", f"find preamp at={before:.6e}"))
        for phase in (1, 2):
            end = start + (phase + 1) * self.period - PHASE_END_LEAD
            requests.append((f"bus{phase}", f"find bus at={end:.6e}"))
            requests.append((f"c7{phase}", f"find v(xadc.op7) at={end:.6e}"))
        values = self.measure(requests)
        for phase in (1, 2, 3):
            conversion.held[phase] = values[f"held{phase}"]
            conversion.preamp[phase] = values[f"preamp{phase}"]
        for phase in (1, 2):
            conversion.bus[phase] = values[f"bus{phase}"]
            conversion.c7[phase] = values[f"c7{phase}"] > half
        self.check_pins(start)
        self.history.append(conversion)
        return conversion

    def check_pins(self, edge):
        """D[1:0] of the last conversion, out since this edge, must repeat comparator 7 in test mode."""
        if not self.history:
            return
        last = self.history[-1]
        half = self.vddd / 2
        read = edge + self.period / 2
        values = self.measure([(f"pin_{pin}", f"find v({pin}) at={read:.6e}") for pin in ("dv", "d1", "d0")])
        if values["pin_dv"] < half:
            raise SearchError(f"no DV after conversion {last.index}")
        last.pins = (values["pin_d0"] > half, values["pin_d1"] > half)
        if last.test and last.pins != (last.c7[1], last.c7[2]):
            raise SearchError(f"D[1:0] disagrees with comparator 7 in {last!r}")

    def finish(self):
        """Let the last conversion's D come out, check it, and stop ngspice."""
        if self.history:
            edge = self.next_start
            self.run_to(edge + 0.6 * self.period)
            self.check_pins(edge)
        try:
            self.command(["quit"])
        except spice.SimulationError:
            pass
        self.process.wait(timeout=60)
        self.log.close()


# crossings

class Crossing:
    """Input at which one of comparator 7's decisions changes, bracketed by two decisions.

    The next input is picked from the held S/H value that the decision was made on: the trip
    point in S/H volts lies between the largest held value decided below and the smallest decided
    above, and a straight line through the held values maps it back to the input. Once a point
    carries comparator 7's preamplifier output at the strobe, the trip point is guessed where that
    output reaches the latch's trip level, on a line through the two points nearest to it, or
    through one point and the preamplifier's gain. Only the decisions bound the result.
    """

    def __init__(self, decision, trip, width, slope, resolution, intercept=0.0, preamp_gain=None,
                 latch_level=None, rough_level=0.0):
        self.decision = decision
        self.trip = trip
        self.width = width
        self.slope = slope
        self.intercept = intercept
        self.resolution = resolution
        self.preamp_gain = preamp_gain
        self.latch_level = latch_level
        self.rough_level = rough_level
        self.points = []

    def add(self, vin, held, above, preamp=None):
        self.points.append((vin, held, above, preamp))

    def preamp_trip(self):
        """Held value at which the preamplifier output reaches the latch's trip level.

        The trip level is the preamplifier output at which the latch turns over, learnt from an
        earlier crossing of the same decision. Without one a rough level stands in (the other
        decision's, or zero), and the guess is not taken as close. None without a reading.
        """
        level = self.rough_level if self.latch_level is None else self.latch_level
        known = sorted((point for point in self.points if point[3] is not None),
                       key=lambda point: abs(point[3] - level))
        if not known or not self.preamp_gain:
            return None
        gain = self.preamp_gain
        if len(known) >= 2:
            (_, h0, _, q0), (_, h1, _, q1) = known[0], known[1]
            # a secant over two points far enough apart for the held values' few-uV scatter
            if abs(h1 - h0) > 4 * self.resolution * abs(self.slope):
                local = (q1 - q0) / (h1 - h0)
                if 0.5 * gain < local < 2 * gain or 2 * gain < local < 0.5 * gain:
                    gain = local
        _, held, _, preamp = known[0]
        return held + (level - preamp) / gain

    def latch_reading(self):
        """Preamplifier output at the trip, halfway between the bracket's two readings."""
        low, high = self.bounds()
        if not (low and high) or low[3] is None or high[3] is None:
            return None
        return (low[3] + high[3]) / 2

    def bounds(self):
        below = [point for point in self.points if not point[2]]
        above = [point for point in self.points if point[2]]
        low = max(below, key=lambda point: point[0]) if below else None
        high = min(above, key=lambda point: point[0]) if above else None
        if low and high and low[0] >= high[0]:
            raise SearchError(f"decisions are not monotonic in the input: {self.points}")
        return low, high

    def done(self):
        low, high = self.bounds()
        return bool(low and high) and high[0] - low[0] <= 2 * self.resolution * (1 + 1e-6)

    def value(self):
        low, high = self.bounds()
        return (low[0] + high[0]) / 2, (low[1] + high[1]) / 2

    def input_for(self, held):
        """Input that gives this held value, on a line through the points so far."""
        if len(self.points) >= 2:
            ordered = sorted(self.points, key=lambda point: point[0])
            (v0, h0, *_), (v1, h1, *_) = ordered[0], ordered[-1]
            if v1 != v0:
                slope = (h1 - h0) / (v1 - v0)
                # two points a few microvolts apart give a noisy slope, so keep it near the guess
                if 0.5 * self.slope < slope < 2 * self.slope:
                    return v0 + (held - h0) / slope
        if self.points:
            v0, h0, *_ = self.points[-1]
            return v0 + (held - h0) / self.slope
        return (held - self.intercept) / self.slope

    def line(self):
        """Slope and intercept of the held value against the input, from the outermost points."""
        ordered = sorted(self.points, key=lambda point: point[0])
        (v0, h0, *_), (v1, h1, *_) = ordered[0], ordered[-1]
        slope = (h1 - h0) / (v1 - v0) if v1 != v0 else self.slope
        if not 0.5 * self.slope < slope < 2 * self.slope:
            slope = self.slope
        return slope, h1 - slope * v1

    def next_input(self):
        resolution = self.resolution
        estimate = self.preamp_trip()
        if estimate is not None:
            self.trip = estimate
            if self.latch_level is not None:
                self.width = min(self.width, 2 * resolution * abs(self.slope))
        low, high = self.bounds()
        bottom = low[0] if low else -math.inf
        top = high[0] if high else math.inf
        # The held values scatter by some tens of microvolts from one conversion to the next, so a
        # narrow bracket is halved in the input itself.
        if top - bottom <= BISECT_SPAN * resolution:
            return (bottom + top) / 2

        # While the decisions agree with a close guess of the trip point, aim at it and close on it.
        step = resolution * self.slope
        close = self.width <= 4 * step
        agree = (not low or low[1] < self.trip + step) and (not high or high[1] > self.trip - step)
        if close and agree:
            guess = min(max(self.input_for(self.trip), bottom + resolution), top - resolution)
            if top - guess <= 2 * resolution and top - 2 * resolution > bottom:
                return top - 2 * resolution
            if guess - bottom <= 2 * resolution and bottom + 2 * resolution < top:
                return bottom + 2 * resolution
            return guess
        if not self.points:
            return self.input_for(self.trip)

        # Otherwise halve the bracket in held volts, or widen by the guess's width until there is one.
        if low and high:
            vin = self.input_for((low[1] + high[1]) / 2)
            return vin if bottom < vin < top else (bottom + top) / 2
        # the widening starts from the guess, or from the last decision where that lies beyond it
        reach = self.width * 2 ** (len(self.points) - 1)
        if low:
            return max(self.input_for(max(self.trip, low[1]) + reach), bottom + 2 * resolution)
        return min(self.input_for(min(self.trip, high[1]) - reach), top - 2 * resolution)


class Tester:
    """The plan's tester procedure on one running core."""

    def __init__(self, core):
        self.core = core
        self.first = {}
        self.second = {}
        self.trip_second = {}
        self.trip_first = {}
        self.line = None
        self.gains = {}
        self.slope = 8.0
        self.preamp_gain = None
        # The latch turns over at a different preamplifier output for each decision and reference
        # polarity (+6.1 mV and +2.5 mV for the second and first decisions, about -5 mV for the
        # second with the reference swapped, at tt), so each keeps its own.
        self.latch_level = {}

    def learn_preamp(self, conversion):
        """Comparator 7's preamplifier gain from the two decisions of one test conversion.

        Both decisions compare the held value with the same tap, so their preamplifier outputs lie
        on one line. Near a second-decision crossing the first held value sits about 27 mV from
        the trip point, where the preamplifier is a few percent short of linear, which is good
        enough for a seed. Near a first-decision crossing the second held value is far out and the
        preamplifier saturated, so those conversions are not used.
        """
        (h1, q1), (h2, q2) = ((conversion.held[phase], conversion.preamp[phase]) for phase in (1, 2))
        if PREAMP_SPAN[0] < abs(h2 - h1) < PREAMP_SPAN[1]:
            self.preamp_gain = (q2 - q1) / (h2 - h1)

    def polarity_sign(self, swapped):
        return -1.0 if swapped else 1.0

    def find(self, crossing, code, swapped):
        key = (crossing.decision, swapped)
        for _ in range(MAX_TRIES):
            if crossing.done():
                return self.closed(crossing, key)
            crossing.preamp_gain = self.preamp_gain
            crossing.latch_level = self.latch_level.get(key)
            crossing.rough_level = self.latch_level.get((3 - crossing.decision, swapped), 0.0)
            vin = crossing.next_input()
            conversion = self.core.convert(vin, code, True, swapped)
            self.learn_preamp(conversion)
            decision = crossing.decision
            crossing.add(vin, conversion.held[decision], conversion.c7[decision],
                         conversion.preamp[decision])
            # the search's record, in the bench's log
            print(f"{conversion!r}, held {1e3 * conversion.held[decision]:+.6f} mV, "
                  f"preamplifier {1e3 * conversion.preamp[decision]:+.4f} mV", file=sys.stderr, flush=True)
        if crossing.done():
            return self.closed(crossing, key)
        raise SearchError(f"no bracket after {MAX_TRIES} conversions: {crossing.points}")

    def closed(self, crossing, key):
        """A closed crossing's value; its preamplifier readings give the latch's trip level."""
        reading = crossing.latch_reading()
        if reading is not None:
            self.latch_level[key] = reading
        return crossing.value()

    def second_crossing(self, code, swapped):
        sign = self.polarity_sign(swapped)
        if swapped in self.trip_second:
            trip, width = self.trip_second[swapped], PRIOR_WIDTH[2]
        elif self.trip_second:
            # the other polarity's trip point moved by twice the threshold, same offset
            trip, width = self.trip_second[not swapped] + 2 * sign * THRESHOLD, PRIOR_WIDTH[2]
        else:
            trip, width = sign * THRESHOLD, FIRST_WIDTH
        slope, intercept = self.gain_guess(code), 0.0
        if self.line:
            # Both polarities use the mid tap, so one line serves both, and it scales with the gain.
            known, (known_slope, known_intercept) = self.line
            ratio = slope / self.gain_guess(known)
            slope, intercept = known_slope * ratio, known_intercept * ratio
        crossing = Crossing(2, trip, width, slope, RESOLUTION[2], intercept)
        vin, held = self.find(crossing, code, swapped)
        self.trip_second[swapped] = held
        self.line = code, crossing.line()
        return vin

    def first_crossing(self, code, swapped):
        if swapped not in self.first:
            sign = self.polarity_sign(swapped)
            if self.trip_first:
                # the other polarity's trip point moved by twice the threshold
                trip, width = self.trip_first[not swapped] + 2 * sign * THRESHOLD, PRIOR_WIDTH[1]
            else:
                # the second decision's trip point, a few millivolts away
                trip, width = self.trip_second.get(swapped, sign * THRESHOLD), FIRST_WIDTH
            crossing = Crossing(1, trip, width, 1.0, RESOLUTION[1])
            self.first[swapped], self.trip_first[swapped] = self.find(crossing, code, swapped)
        return self.first[swapped]

    def gain_guess(self, code):
        if not self.gains:
            return self.slope
        nearest = min(self.gains, key=lambda known: abs(known - code))
        return self.gains[nearest] * (1 + trim_tester.NOMINAL_STEP) ** (code - nearest)

    def measure(self, code):
        """G at one code from the four crossings; the first-decision ones are found once."""
        # Keep the reference swap count low: start each code in the polarity left by the last one.
        order = [False, True]
        if self.core.history and self.core.history[-1].swapped:
            order.reverse()
        second = {}
        for swapped in order:
            second[swapped] = self.second_crossing(code, swapped)
            self.first_crossing(code, swapped)
        gain = trim_tester.stage_gain(self.first[False], self.first[True], second[False], second[True])
        self.second[code] = second
        self.gains[code] = gain
        return gain

    def search(self):
        return trim_tester.search(self.measure)


# reference from normal conversions

def normal_gain(conversion):
    """Stage gain from the two residues of one normal conversion, which cancels the output offset."""
    first = conversion.held[1] - conversion.bus[1]
    second = conversion.held[2] - conversion.bus[2]
    if abs(second - first) < 0.01:
        raise SearchError(f"residues too close for a gain: {conversion!r}")
    return (conversion.held[3] - conversion.held[2]) / (second - first)


def reference(core, around):
    """Code of least gain error in normal conversions, searched outward from a code."""
    gains = {}

    def gain_at(code):
        if code not in gains:
            gains[code] = normal_gain(core.convert(REFERENCE_INPUT, code, False, False))
        return gains[code]

    for code in (around - 1, around, around + 1):
        if 0 <= code <= 31:
            gain_at(code)
    # walk on while the far end is still the best, so the best code has a worse code on each side
    while True:
        best = min(gains, key=lambda code: (abs(gains[code] - trim_tester.TARGET), code))
        if best == min(gains) and best > 0:
            gain_at(best - 1)
        elif best == max(gains) and best < 31:
            gain_at(best + 1)
        else:
            return best, gains


def run(core):
    tester = Tester(core)
    found, _ = tester.search()
    best, normal = reference(core, found)
    return tester, found, best, normal


def cpu_minutes(started):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (children.ru_utime + children.ru_stime + time.process_time() - started) / 60


def main():
    started = time.process_time()
    core = None
    try:
        env = spice.environment()
        vddd = float(os.environ.get("SIGNOFF_VDDD", os.environ["SIGNOFF_VDD"]))
        fclk = float(os.environ.get("SIGNOFF_FCLK", FCLK))
        core = Core(env["folder"], env["header"], env["netlist"], vddd, fclk)
        try:
            tester, found, best, normal = run(core)
            core.finish()
        except BaseException:
            core.process.kill()
            core.process.wait()
            raise
    except (spice.SimulationError, SearchError, KeyError, ValueError) as error:
        print(f"trim_testmode: {error}", file=sys.stderr)
        if core is not None:
            # what the search reached, for the record; the row gets no figure
            print(f"conversions = {len(core.history)}", file=sys.stderr)
            print(f"tester_cpu_min = {cpu_minutes(started):.2f}", file=sys.stderr)
        return 1

    print(f"v1a_mv = {1e3 * tester.first[False]:.6f}")
    print(f"v1b_mv = {1e3 * tester.first[True]:.6f}")
    for code in sorted(tester.gains):
        print(f"v2a_{code}_mv = {1e3 * tester.second[code][False]:.6f}")
        print(f"v2b_{code}_mv = {1e3 * tester.second[code][True]:.6f}")
        print(f"test_gain_{code} = {tester.gains[code]:.6f}")
    for code in sorted(normal):
        print(f"normal_gain_{code} = {normal[code]:.6f}")
    print(f"code_found = {found}")
    print(f"code_best = {best}")
    print(f"code_distance = {abs(found - best)}")
    print(f"conversions = {len(core.history)}")
    print(f"tester_cpu_min = {cpu_minutes(started):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
