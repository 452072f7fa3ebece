"""Block simulations at the corner that give the model its parameters."""

import math
import os
import re
import statistics
from pathlib import Path

import numpy as np

from tafcyc import resamp_trim, spice
from tafcyc.model import converter

ROOT = Path(__file__).resolve().parent.parent.parent
BENCHES = ROOT / "benches"
MISMATCH = re.compile(r"^(\.lib\s+\S+corner(?:MOSlv|MOShv|RES|CAP)\.lib\s+)(\w+?)(?:_mismatch)?\s*$",
                      re.IGNORECASE | re.MULTILINE)


class ParameterError(ValueError):
    pass


def run_deck(name, header, netlist, folder, params=None, expect=()):
    """One bench deck of benches/ with the corner's models and cells, and .param values last."""
    template = (BENCHES / f"{name}.sp").read_text()
    text = resamp_trim.deck(template, header, netlist, params or {})
    return spice.run(text, name, Path(folder) / name, expect=expect)


def sh_holds(header, netlist, folder):
    """Gain of the input hold (pair A, -0.5 V) and of the residue hold (pair B, +0.5 V)."""
    figures = run_deck("sh_step", header, netlist, folder,
                       expect=("p1_final", "p1_ideal", "p2_final", "p2_ideal"))
    gains = [figures[f"p{hold}_final"] / figures[f"p{hold}_ideal"] for hold in (1, 2)]
    if not all(0.9 < gain < 1.1 for gain in gains):
        raise ParameterError(f"S/H hold gains {gains} are no S/H")
    return gains


def residue(header, netlist, folder, process, codes):
    """Residue gain and output offset at each code, the gate's leftover and the coupling factor,
    from resamp_trim's deck."""
    strobe, taps = resamp_trim.window(process)
    template = resamp_trim.probe_deck((BENCHES / "resamp_trim.sp").read_text(), Path(netlist).read_text())
    runs, params = {}, {}
    for name, values in resamp_trim.run_list(codes):
        if not name.startswith("code"):
            continue
        values = {**values, "strobe": f"{strobe}n", "tap_close": f"{taps}n"}
        params[name] = values
        runs[name] = spice.run(resamp_trim.deck(template, header, netlist, values), name,
                               Path(folder) / "resamp")
    found = resamp_trim.gains_of(runs, codes)
    gains = {code: gain for code, (gain, _) in found.items()}
    offsets = {code: offset for code, (_, offset) in found.items()}
    leftovers = []
    for name, figures in runs.items():
        gate, = resamp_trim.require(figures, ["gate_release"])
        leftovers.append(resamp_trim.leftover_ppm(gate, resamp_trim.step_of(params[name])) * 1e-6)
    nominal = runs[f"code{codes[0]:02d}"]
    return gains, offsets, statistics.mean(leftovers), resamp_trim.coupling_factor(nominal)


def trimmed_residue(header, netlist, folder, process):
    """The code of least gain error and the residue figures, from a few codes rather than all 32."""
    leftovers, alphas, offsets = [], [], {}

    def gains_for(codes):
        found, offset, leftover, alpha = residue(header, netlist, folder, process, codes)
        offsets.update(offset)
        leftovers.append(leftover)
        alphas.append(alpha)
        return found

    code, gains = resamp_trim.search_best(gains_for)
    return code, gains, offsets[code], statistics.mean(leftovers), alphas[0]


def comparator_offsets(header, netlist, folder, indices=(7, 13)):
    """Trip point less threshold of comparators 7 and 13 in a run without mismatch, in volts."""
    offsets = {}
    for index in indices:
        figures = run_deck("comp_offset", header, netlist, Path(folder) / f"comp{index}",
                           {"comp_index": index}, expect=("offset_mv",))
        offsets[index] = 1e-3 * figures["offset_mv"]
    return offsets


def mismatch_header(header, seed, folder):
    """The corner's header with the kit's mismatch sections and another seed."""
    text = Path(header).read_text()
    text, count = MISMATCH.subn(lambda match: f"{match.group(1)}{match.group(2)}_mismatch", text)
    if count < 3:
        raise ParameterError(f"{header}: no model sections to switch to mismatch")
    text = re.sub(r"\bseed=\d+", f"seed={seed}", text)
    if f"seed={seed}" not in text:
        text += f".option seed={seed}\n"
    path = Path(folder) / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


def comparator_sigma(header, netlist, folder, samples):
    """Offset sigma of comparator 13 over fixed-seed mismatch samples, in volts."""
    offsets = []
    for seed in range(1, samples + 1):
        sample = Path(folder) / f"mismatch{seed:02d}"
        sample.mkdir(parents=True, exist_ok=True)
        figures = run_deck("comp_offset", mismatch_header(header, seed, sample), netlist, sample,
                           expect=("offset_mv",))
        offsets.append(1e-3 * figures["offset_mv"])
    return statistics.stdev(offsets)


def ladder_taps(header, netlist, folder, seed=None):
    """The 31 tap voltages of the ladder, in volts; with a seed, of one mismatch sample."""
    sample = Path(folder) / "ladder"
    sample.mkdir(parents=True, exist_ok=True)
    names = [f"tap_{tap}" for tap in range(1, 32)]
    if seed is not None:
        header = mismatch_header(header, seed, sample)
    figures = run_deck("ladder_taps", header, netlist, sample, expect=names)
    taps = np.array([figures[name] for name in names])
    if np.any(np.diff(taps) <= 0):
        raise ParameterError("the ladder taps do not rise")
    return taps


def ladder_steps(taps):
    """Comparator thresholds and residue levels that the taps give, as differences about tap 16.

    Comparator i compares with tap 16 + m against tap 16 - m, m = 2i - 13, and level d subtracts
    tap 16 + 2d against tap 16 - 2d.
    """
    def across(m):
        return taps[16 + m - 1] - taps[16 - m - 1]

    references = np.array([across(2 * i - 13) for i in range(14)])
    levels = np.array([across(2 * d) for d in range(-7, 8)])
    return references, levels


def thresholds(offsets, sigma=0.0, generator=None, references=None):
    """The fourteen trip points: each threshold moved by the offset of the nearer measured
    comparator, mirrored for the negative thresholds, plus a seeded draw of the mismatch sigma."""
    inner, outer = offsets[7], offsets[13]
    references = converter.THRESHOLDS if references is None else references
    trips = []
    for threshold in references:
        share = (abs(threshold) - 0.03125) / (0.40625 - 0.03125)
        offset = inner + share * (outer - inner)
        trips.append(threshold + math.copysign(offset, threshold))
    trips = np.array(trips)
    if sigma > 0:
        trips = trips + (generator or np.random.default_rng(1)).normal(0.0, sigma, trips.shape)
    return trips


def noise(header, netlist, folder, cc, alpha, temp_c):
    """Hold noise of the S/H and the residue amplifier's noise with the coupling kT/C, from .noise."""
    hold = run_deck("sh_loop", header, netlist, folder, expect=("hold_noise_uv", "ktc_diff_uv"))
    amplifier = run_deck("resamp_noise", header, netlist, folder, expect=("amp_noise_uv",))
    coupling = resamp_trim.coupling_ktc_uv(cc, alpha, temp_c)
    return converter.Noise(
        hold=1e-6 * math.hypot(hold["hold_noise_uv"], hold["ktc_diff_uv"]),
        residue=1e-6 * math.hypot(amplifier["amp_noise_uv"], coupling),
        comparator=0.0)


def environment():
    env = spice.environment()
    env["process"] = os.environ.get("SIGNOFF_PROCESS", "tt")
    env["temp"] = float(os.environ.get("SIGNOFF_TEMP", "27"))
    return env
