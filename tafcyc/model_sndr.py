"""SNDR at 1 MHz and 10 MS/s from the model, with its parameters from block simulations at the corner."""

import math
import sys

import numpy as np

from tafcyc import resamp_trim, spice
from tafcyc.model import blocks, converter, spectrum

RATE = 10e6
FREQUENCY = 1e6
SAMPLES = 4096
AMPLITUDE_DBFS = -1.0
FULL_SCALE = 0.5
MISMATCH_SAMPLES = 10
SEED = 20261222


def stage_at_corner(env, cc):
    """The stage at the corner, at the code of least gain error as the residue_gain row chooses it."""
    folder = env["folder"]
    holds = blocks.sh_holds(env["header"], env["netlist"], folder)
    code, gains, offset, leftover, alpha = blocks.trimmed_residue(env["header"], env["netlist"],
                                                                  folder, env["process"])
    offsets = blocks.comparator_offsets(env["header"], env["netlist"], folder)
    sigma = blocks.comparator_sigma(env["header"], env["netlist"], folder, MISMATCH_SAMPLES)
    noise = blocks.noise(env["header"], env["netlist"], folder, cc, alpha, env["temp"])
    taps = blocks.ladder_taps(env["header"], env["netlist"], folder, SEED)
    references, levels = blocks.ladder_steps(taps)
    generator = np.random.default_rng(SEED)
    stage = converter.Stage(sh_gain=holds[0], residue_hold=holds[1], residue_gain=gains[code],
                            residue_offset=offset, leftover=leftover, noise=noise, levels=levels,
                            thresholds=blocks.thresholds(offsets, sigma, generator, references))
    ideal = 0.35 + 0.5 * np.arange(1, 32) / 32
    return stage, {"code": code, "sigma": sigma, "offsets": offsets, "alpha": alpha,
                   "ladder_error": np.max(np.abs(taps - ideal))}


def sine_codes(stage, cycles, generator):
    amplitude = FULL_SCALE * 10 ** (AMPLITUDE_DBFS / 20)
    vin = amplitude * np.sin(2 * np.pi * cycles * np.arange(SAMPLES) / SAMPLES)
    return converter.convert(vin, stage, generator)


def main():
    try:
        env = blocks.environment()
        cc = resamp_trim.cap_from_netlist(env["netlist"].read_text())
        stage, found = stage_at_corner(env, cc)
        cycles = spectrum.coherent_cycles(SAMPLES, RATE, FREQUENCY)
        codes = sine_codes(stage, cycles, np.random.default_rng(SEED))
        sndr = spectrum.sndr_db(codes, cycles, SAMPLES)
        # kept for the datasheet's spectrum plot
        np.savetxt(env["folder"] / "sine_codes.txt", codes, fmt="%d",
                   header=f"model output codes, {SAMPLES} samples, {cycles} cycles")
        quiet = converter.Stage(**{**stage.__dict__, "noise": converter.Noise()})
        distortion = spectrum.sndr_db(sine_codes(quiet, cycles, np.random.default_rng(SEED)), cycles,
                                      SAMPLES)
    except (spice.SimulationError, blocks.ParameterError, resamp_trim.MeasurementError,
            spectrum.RecordError, KeyError, ValueError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        return 1
    print(f"input_mhz = {cycles * RATE / SAMPLES / 1e6:.6f}")
    print(f"amplitude_dbfs = {AMPLITUDE_DBFS}")
    print(f"trim_code = {found['code']}")
    print(f"residue_gain = {stage.residue_gain:.6f}")
    print(f"input_hold_gain = {stage.sh_gain:.6f}")
    print(f"residue_hold_gain = {stage.residue_hold:.6f}")
    print(f"gate_leftover_ppm = {1e6 * stage.leftover:.3f}")
    print(f"comparator7_offset_mv = {1e3 * found['offsets'][7]:.4f}")
    print(f"comparator13_offset_mv = {1e3 * found['offsets'][13]:.4f}")
    print(f"comparator_sigma_mv = {1e3 * found['sigma']:.4f}")
    print(f"ladder_tap_error_mv = {1e3 * found['ladder_error']:.4f}")
    print(f"hold_noise_uv = {1e6 * stage.noise.hold:.2f}")
    print(f"residue_noise_uv = {1e6 * stage.noise.residue:.2f}")
    quantisation = converter.LSB / math.sqrt(12)
    print(f"quantisation_noise_uv = {1e6 * quantisation:.2f}")
    print(f"sndr_without_noise_db = {distortion:.3f}")
    print(f"sndr_db = {sndr:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
