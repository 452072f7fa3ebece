"""Residue amplifier gain at every trim code, and the code of least gain error."""

import math
import os
import re
import sys
from pathlib import Path

from tafcyc import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "resamp_trim.sp"
STARTUP_DECK = ROOT / "benches" / "resamp_trim_startup.sp"

TARGET = 8.0
CODES = range(32)
BOLTZMANN = 1.380649e-23
CMIM_DENSITY = 1.5e-15
LEVEL_STEP = 0.0625
PHASE_STEP = 0.5

# phase timing (ns after the phase edge)
# The strobe lands late at slow and early at fast, and the comparators and decoder take longer
# at slow, so each corner gets its own window.
STROBE = {"ss": 15.5, "ff": 14.3, "tt": 14.9}
TAPS_CLOSED = {"ss": 17.4, "ff": 15.3, "tt": 16.1}

# gain runs: level 0, so both taps sit at mid-rail and the circuit is symmetric
GAIN_LEVEL = 0
GAIN_RESIDUE = 0.04

# settling runs keep the sampling switch closed until the end
SETTLE_LEVELS = (-7, -2, 0, 2, 7)
SETTLE_RESIDUE = 0.03125
SETTLE_OPEN = "45n"
TAU_SPACING_NS = 2.0

# The headroom run drives the positive output to 0.75 V, the end of the residue range.
HEADROOM_RESIDUE = 0.0625

# One S/H output steps from 0.85 V to 0.55 V, where a plain transmission gate is weakest.
PLATE_RUN = {"level": -2, "residue": 0.025, "vsh_prev": 0.5}

# headroom devices and their drain, gate and source
PROBED = {"XMTP": ("SP", "PQ", "VDDA"), "XMIP": ("DP", "GP", "SP"), "XMCP": ("OUTP", "VCAS", "DP")}


class MeasurementError(ValueError):
    pass


def require(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError("no value for " + ", ".join(missing))
    values = [figures[name] for name in names]
    bad = [name for name, value in zip(names, values) if not math.isfinite(value)]
    if bad:
        raise MeasurementError("not a number: " + ", ".join(bad))
    return values


def previous_vsh(new):
    """S/H output of the phase before, half a volt away and inside full scale."""
    return new - PHASE_STEP if new > 0 else new + PHASE_STEP


def run_of(runs, name):
    if name not in runs:
        raise MeasurementError(f"no run {name}")
    return runs[name]


def run_gain(figures):
    """Held output over the residue that the plates saw."""
    plate_release, plate_end, held = require(figures, ["plate_release", "plate_end", "held_end"])
    residue = plate_release - plate_end
    if residue == 0:
        raise MeasurementError("the plates did not move")
    return held / residue


def code_gain(positive, negative):
    """Slope gain and output offset from the runs at +GAIN_RESIDUE and -GAIN_RESIDUE.

    A gain taken from one residue would carry the amplifier's output offset over 40 mV as gain.
    """
    points = []
    for figures in (positive, negative):
        plate_release, plate_end, held = require(figures, ["plate_release", "plate_end", "held_end"])
        points.append((plate_release - plate_end, held))
    (residue_up, held_up), (residue_down, held_down) = points
    if residue_up - residue_down <= 0:
        raise MeasurementError("the two gain runs saw no residue step")
    gain = (held_up - held_down) / (residue_up - residue_down)
    return gain, held_up - gain * residue_up


def gain_runs(codes):
    """The two gain runs of each code, at level 0 with the residue either side of zero."""
    runs = []
    for code in codes:
        for sign, suffix in ((1, ""), (-1, "_negative")):
            new = GAIN_LEVEL * LEVEL_STEP + sign * GAIN_RESIDUE
            runs.append((f"code{code:02d}{suffix}", {"code": code, "level": GAIN_LEVEL,
                                                     "residue": sign * GAIN_RESIDUE,
                                                     "vsh_prev": previous_vsh(new)}))
    return runs


def gains_of(runs, codes):
    """Slope gain and output offset of each code, from its two gain runs."""
    return {code: code_gain(run_of(runs, f"code{code:02d}"), run_of(runs, f"code{code:02d}_negative"))
            for code in codes}


def coupling_factor(figures):
    """Differential gate step over plate step."""
    gate_release, gate_end, plate_release, plate_end = require(
        figures, ["gate_release", "gate_end", "plate_release", "plate_end"])
    if plate_end == plate_release:
        raise MeasurementError("the plates did not move")
    return (gate_end - gate_release) / (plate_end - plate_release)


def best_code(gains, target=TARGET):
    """Code of least |gain - target|; the lower code wins a tie."""
    if not gains:
        raise MeasurementError("no gains")
    errors = [abs(gain - target) for gain in gains]
    return errors.index(min(errors))


def search_best(gains_for):
    """Code of least gain error from a few codes, and the gains found on the way.

    gains_for(codes) returns {code: gain}. The gain rises with the code, so a code whose two
    neighbours are both worse is the best one. Codes 0, 16 and 31 place a parabola, and the search
    walks from its best code.
    """
    gains = {}

    def run(codes):
        new = sorted({code for code in codes if code in CODES and code not in gains})
        if new:
            gains.update(gains_for(new))

    run([0, 16, 31])
    x0, x1, x2 = 0, 16, 31
    y0, y1, y2 = gains[x0], gains[x1], gains[x2]

    def parabola(code):
        return (y0 * (code - x1) * (code - x2) / ((x0 - x1) * (x0 - x2))
                + y1 * (code - x0) * (code - x2) / ((x1 - x0) * (x1 - x2))
                + y2 * (code - x0) * (code - x1) / ((x2 - x0) * (x2 - x1)))

    guess = min(CODES, key=lambda code: (abs(parabola(code) - TARGET), code))
    run([guess - 1, guess, guess + 1])
    while True:
        best = min(gains, key=lambda code: (abs(gains[code] - TARGET), code))
        missing = [code for code in (best - 1, best + 1) if code in CODES and code not in gains]
        if not missing:
            return best, gains
        run(missing)


def steps_pct(gains):
    """Gain step between neighbouring codes, in percent of the lower code's gain."""
    if len(gains) < 2:
        raise MeasurementError("need two codes for a step")
    return [100.0 * (upper - lower) / lower for lower, upper in zip(gains, gains[1:])]


def is_monotonic(gains):
    return all(step > 0 for step in steps_pct(gains))


def settled_fraction(out_edge, out_final):
    """Share of the final output reached when the sampling switch opens."""
    if out_final == 0:
        raise MeasurementError("no final output")
    return out_edge / out_final


def time_constant_ns(out_early, out_late, out_final, spacing_ns=TAU_SPACING_NS):
    """Output time constant from the remaining error at two times spacing_ns apart."""
    early, late = out_final - out_early, out_final - out_late
    if early == 0 or late == 0 or early / late <= 1:
        raise MeasurementError(f"the output does not settle exponentially ({early:.3g}, {late:.3g})")
    return spacing_ns / math.log(early / late)


def leftover_ppm(gate_release, step):
    """Differential gate voltage at release, in ppm of the S/H step before it."""
    if step == 0:
        raise MeasurementError("no step at the phase edge")
    return 1e6 * abs(gate_release / step)


def headroom_mv(figures):
    """Drain-source voltage over saturation voltage of tail, input device and cascode."""
    margins = {}
    for device in ("tail", "input", "cascode"):
        vds, vdss = require(figures, [f"{device}_vds", f"{device}_vdss"])
        margins[device] = 1e3 * (vds - vdss)
    return margins


def coupling_ktc_uv(cc, alpha, temp_c):
    """Differential kT/C of both gate nodes, referred to the S/H output."""
    if not (0 < alpha <= 1) or cc <= 0:
        raise MeasurementError(f"alpha {alpha} or Cc {cc} out of range")
    total = cc / alpha
    return 1e6 * math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / total) / alpha


def cell_text(text, cell="resamp"):
    """Body of one subcircuit of the netlist, or the whole text if it has none."""
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b", text, re.M | re.I | re.S)
    return match.group(0) if match else text


def cap_from_netlist(text, name="XCCP", nets=("GP", "BOTP")):
    """Coupling capacitance from the cap_cmim size, at the nominal area density.

    An extracted netlist numbers its devices, so the capacitor is also found by its plates.
    """
    plates = r"\s+".join(nets)
    pattern = rf"^(?:{name}\s|\S+\s+{plates}\s+cap_cmim\b).*$"
    match = re.search(pattern, cell_text(text), re.M | re.I)
    if not match:
        raise MeasurementError(f"{name} not found in the netlist")
    width = re.search(r"\bw=([\d.]+)u", match.group(0), re.I)
    length = re.search(r"\bl=([\d.]+)u", match.group(0), re.I)
    if not (width and length):
        raise MeasurementError(f"{name} has no size")
    return float(width.group(1)) * float(length.group(1)) * CMIM_DENSITY


def probed_device(text, name, nets):
    """Instance to probe: the named one, or in an extracted netlist one finger on the same
    drain, gate and source."""
    body = cell_text(text)
    if re.search(rf"^{name}\s", body, re.M | re.I):
        return name.lower()
    wanted = [net.lower() for net in nets]
    for line in body.splitlines():
        words = line.lower().split()
        if len(words) > 5 and words[0].startswith("x") and words[1:4] == wanted \
                and words[5].startswith("sg13_lv_"):
            return words[0]
    raise MeasurementError(f"no device for {name} on {' '.join(nets)}")


def probe_deck(template, text):
    """The deck with its headroom probes on the devices of this netlist."""
    for name, nets in PROBED.items():
        key = f"xdut.{name.lower()}."
        if key not in template:
            raise MeasurementError(f"the deck does not probe {name}")
        template = template.replace(key, f"xdut.{probed_device(text, name, nets)}.")
    return template


# runs

def window(process):
    key = process if process in STROBE else "tt"
    return STROBE[key], TAPS_CLOSED[key]


def run_list(codes=CODES):
    """Name and .param values of every transient that the bench needs."""
    runs = gain_runs(codes)
    for level in SETTLE_LEVELS:
        new = level * LEVEL_STEP + SETTLE_RESIDUE
        runs.append((f"settle{level:+d}", {"level": level, "residue": SETTLE_RESIDUE,
                                           "vsh_prev": previous_vsh(new), "sample_open": SETTLE_OPEN}))
    runs.append(("headroom", {"level": 0, "residue": HEADROOM_RESIDUE,
                              "vsh_prev": previous_vsh(HEADROOM_RESIDUE), "sample_open": SETTLE_OPEN}))
    runs.append(("plate", dict(PLATE_RUN)))
    return runs


def deck(template, header, netlist, params):
    """The plain deck with the models and cells included and the run's .param lines last."""
    title, body = template.split("\n", 1)
    if "\n.end" not in body:
        raise MeasurementError("the deck has no .end line")
    lines = "".join(f".param {name} = {value}\n" for name, value in params.items())
    head, tail = body.rsplit("\n.end", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{head}\n{lines}.end{tail}"


def step_of(params):
    new = params["level"] * LEVEL_STEP + params["residue"]
    return new - params["vsh_prev"]


def figures_from_runs(runs, params, vdd, vddd, cc, temp_c, codes=CODES):
    """Every printed figure of the bench from the figures of each run."""
    found = gains_of(runs, codes)
    gains = [found[code][0] for code in codes]
    offsets = [found[code][1] for code in codes]
    steps = steps_pct(gains)
    code = best_code(gains)
    nominal = run_of(runs, "code16")
    alpha = coupling_factor(nominal)
    idda, iddd = require(nominal, ["idda", "iddd"])
    power_uw = -1e6 * (idda * vdd + iddd * vddd)
    if power_uw <= 0:
        raise MeasurementError(f"supply current has the wrong sign ({power_uw} uW)")

    result = {
        "gain": gains[code], "code": code,
        "gain_code0": gains[0], "gain_code16": gains[16], "gain_code31": gains[31],
        "offset_code16_mv": 1e3 * offsets[16],
        "offset_max_mv": 1e3 * max(offsets, key=abs),
        "untrimmed_error_pct": 100.0 * (gains[16] / TARGET - 1),
        "step_min_pct": min(steps), "step_max_pct": max(steps),
        "monotonic": 1 if is_monotonic(gains) else 0,
        "alpha": alpha, "power_uw": power_uw, "ktc_uv": coupling_ktc_uv(cc, alpha, temp_c),
    }

    # gate hold: the worst run
    leftovers, peaks, drives = [], [], []
    for name, figures in runs.items():
        if name not in params:
            raise MeasurementError(f"no parameters for run {name}")
        gate, peak, drive = require(figures, ["gate_release", "hold_peak", "boot_vgs_max"])
        leftovers.append(leftover_ppm(gate, step_of(params[name])))
        peaks.append(peak)
        drives.append(drive)
    result["gate_left_ppm"] = max(leftovers)
    result["hold_peak_mv"] = 1e3 * max(peaks)
    result["boot_vgs_max"] = max(drives)

    # settling at the phase edge, level by level
    settled, taus = [], []
    for level in SETTLE_LEVELS:
        figures = run_of(runs, f"settle{level:+d}")
        edge, early, late, final = require(figures, ["out_edge", "out_t1", "out_t2", "out_final"])
        fraction = settled_fraction(edge, final)
        tag = f"m{-level}" if level < 0 else f"p{level}"
        result[f"settled_level_{tag}"] = fraction
        settled.append(fraction)
        taus.append(time_constant_ns(early, late, final))
    result["settled_min"] = min(settled)
    result["tau_ns"] = max(taus)

    # stack headroom with the positive output at the top of its range
    margins = headroom_mv(run_of(runs, "headroom"))
    for device, margin in margins.items():
        result[f"headroom_{device}_mv"] = margin
    result["headroom_mv"] = min(margins.values())
    result["out_high_v"] = require(run_of(runs, "headroom"), ["outp_end"])[0]

    # the plate switch where a plain transmission gate is weakest
    lag, gate = require(run_of(runs, "plate"), ["lagp_release", "gate_release"])
    result["plate_lag_uv"] = 1e6 * abs(lag)
    result["plate_gate_left_ppm"] = leftover_ppm(gate, step_of(params["plate"]))

    for code_index, gain in zip(codes, gains):
        result[f"gain_at_{code_index}"] = gain
    return result


def main():
    env = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    header, netlist, folder = env["header"], env["netlist"], env["folder"]
    text = netlist.read_text()
    cc = cap_from_netlist(text)
    strobe, taps = window(process)
    template = probe_deck(DECK.read_text(), text)

    def simulate(run_names):
        runs = {}
        for name, values in run_names:
            values = {**values, "strobe": f"{strobe}n", "tap_close": f"{taps}n"}
            runs[name] = spice.run(deck(template, header, netlist, values), name, folder)
        return runs

    if "--gain-only" in sys.argv[1:]:
        # the residue_gain row alone: a few codes, none of the other figures
        offsets = {}

        def gains_for(codes):
            found = gains_of(simulate(gain_runs(codes)), codes)
            offsets.update({known: offset for known, (_, offset) in found.items()})
            return {known: gain for known, (gain, _) in found.items()}

        code, gains = search_best(gains_for)
        print(f"gain = {gains[code]:.6g}")
        print(f"code = {code}")
        print(f"offset_mv = {1e3 * offsets[code]:.6g}")
        for known in sorted(gains):
            print(f"gain_at_{known} = {gains[known]:.6g}")
        return

    params = dict(run_list())
    runs = simulate(run_list())
    figures = figures_from_runs(runs, params, vdd, vddd, cc, temp_c)

    startup = spice.run(deck(STARTUP_DECK.read_text(), header, netlist, {}), "startup", folder,
                        expect=("startup_us", "current_drift_pct"))
    figures["startup_us"] = startup["startup_us"]
    figures["current_drift_pct"] = startup["current_drift_pct"]

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, KeyError, ValueError) as error:
        print(f"resamp_trim: {error}", file=sys.stderr)
        sys.exit(1)
