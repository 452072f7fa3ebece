"""Residue amplifier gain at every trim code, and the code of least gain error."""

import math
import os
import re
import sys

from tafcyc import spice

TARGET = 8.0
CODES = range(32)
BOLTZMANN = 1.380649e-23
CMIM_DENSITY = 1.5e-15

# phase timing (ns after the phase edge)
# The strobe lands late in the slow corner and early in the fast one, and the
# comparator and decoder take longer at slow, so each corner gets its own window.
STROBE = {"ss": 15.5, "ff": 14.3, "tt": 14.9}
TAP_DELAY = {"ss": 1.5, "ff": 1.0, "tt": 1.2}
SAMPLE_OPEN = 25.0
READ = 25.5

# The deck starts 10 ns into the phase. Until the strobe the gates are held and the
# plates sit on a DC VSH, so the operating point is the tracked state and the first
# 10 ns would only cost time steps.
START = 10.0

# residues around level d = 2, whose taps are nodes 20 and 12
TAP_DIFF = 0.125
RESIDUES = {"pos": 0.040, "neg": -0.040}
VSH_CM = 0.6
LADDER_CM = 0.6
CM_PLATE = 0.3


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


def gain_from_points(out_pos, out_neg, residue_pos, residue_neg):
    """Gain from two residues of opposite sign, which cancels the output offset."""
    if residue_pos == residue_neg:
        raise MeasurementError("the two residues must differ")
    return (out_pos - out_neg) / (residue_pos - residue_neg)


def best_code(gains, target=TARGET):
    """Code of least |gain - target|; the lower code wins a tie."""
    if not gains:
        raise MeasurementError("no gains")
    errors = [abs(gain - target) for gain in gains]
    return errors.index(min(errors))


def steps_pct(gains):
    """Gain step between neighbouring codes, in percent of the lower code's gain."""
    if len(gains) < 2:
        raise MeasurementError("need two codes for a step")
    return [100.0 * (upper - lower) / lower for lower, upper in zip(gains, gains[1:])]


def is_monotonic(gains):
    return all(step > 0 for step in steps_pct(gains))


def coupling_ktc_uv(cc, alpha, temp_c):
    """Differential kT/C of both gate nodes, referred to the S/H output."""
    if not (0 < alpha <= 1) or cc <= 0:
        raise MeasurementError(f"alpha {alpha} or Cc {cc} out of range")
    total = cc / alpha
    return 1e6 * math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / total) / alpha


def cap_from_netlist(text, name="XCCP"):
    """Coupling capacitance from the cap_cmim size, at the nominal area density."""
    match = re.search(rf"^{name}\s.*?\bw=([\d.]+)u\s+l=([\d.]+)u", text, re.M | re.I)
    if not match:
        raise MeasurementError(f"{name} not found in the netlist")
    return float(match.group(1)) * float(match.group(2)) * CMIM_DENSITY


def differential(figures, stem):
    """v(p) - v(n) of one measured pair, e.g. stem 'out_5_pos_{}' with p and n."""
    pos, neg = require(figures, [stem.format("p"), stem.format("n")])
    return pos - neg


def residue_seen(figures, code, sign):
    """Residue as the plates see it: plate before the strobe minus plate at the read."""
    before = differential(figures, f"bot{{}}_before_{code}_{sign}")
    after = differential(figures, f"bot{{}}_after_{code}_{sign}")
    return before - after


def code_gain(figures, code):
    outputs = [differential(figures, f"out{{}}_{code}_{sign}") for sign in ("pos", "neg")]
    residues = [residue_seen(figures, code, sign) for sign in ("pos", "neg")]
    return gain_from_points(*outputs, *residues)


def coupling_factor(figures, code=16):
    """Differential gate step over plate step, both residue signs."""
    gate = []
    for sign in ("pos", "neg"):
        before = differential(figures, f"g{{}}_before_{code}_{sign}")
        after = differential(figures, f"g{{}}_after_{code}_{sign}")
        gate.append(before - after)
    plate = [residue_seen(figures, code, sign) for sign in ("pos", "neg")]
    if plate[0] == plate[1]:
        raise MeasurementError("bottom plates did not move")
    return (gate[0] - gate[1]) / (plate[0] - plate[1]), gate[0] - gate[1], plate[0] - plate[1]


def figures_from_run(figures, vdd, vddd, cc, temp_c, codes=CODES):
    gains = [code_gain(figures, code) for code in codes]
    steps = steps_pct(gains)
    code = best_code(gains)
    alpha, gate_step, plate_step = coupling_factor(figures)
    idda, iddd = require(figures, ["idda", "iddd"])
    power_uw = -1e6 * (idda * vdd + iddd * vddd)
    if power_uw <= 0:
        raise MeasurementError(f"supply current has the wrong sign ({power_uw} uW)")

    result = {
        "gain": gains[code], "code": code,
        "gain_code0": gains[0], "gain_code16": gains[16], "gain_code31": gains[31],
        "step_min_pct": min(steps), "step_max_pct": max(steps),
        "monotonic": 1 if is_monotonic(gains) else 0,
        "alpha": alpha, "gate_step_mv": 1e3 * gate_step, "plate_step_mv": 1e3 * plate_step,
        "power_uw": power_uw, "ktc_uv": coupling_ktc_uv(cc, alpha, temp_c),
    }
    for code_index, gain in zip(codes, gains):
        result[f"gain_at_{code_index}"] = gain
    return result


# deck

def window(process):
    key = process if process in STROBE else "tt"
    return STROBE[key], STROBE[key] + TAP_DELAY[key]


def fixture(vdd, vddd, header, netlist, strobe, tap_close):
    def at(time_ns):
        return f"{time_ns - START - 0.05:.4f}n"

    return f"""
.include {header}
.include {netlist}

* supplies and references
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
IIBN 0 IBN 10u
VCMRS VCMRS 0 0.50625
RCMR VCMRS VCMR 600
VCMIS VCMIS 0 {CM_PLATE}
RCMI VCMIS VCMI 300

* S/H output through its closed-loop output resistance, with 14 comparator gates and wire
VSHP VSHPS 0 {VSH_CM}
VSHN VSHNS 0 {VSH_CM}
RSHP VSHPS VSHP 100
RSHN VSHNS VSHN 100
CSHP VSHP 0 160f
CSHN VSHN 0 160f

* trim pins
VT4 T4S 0 0
VT3 T3S 0 0
VT2 T2S 0 0
VT1 T1S 0 0
VT0 T0S 0 0
RT4 T4S T4 1k
RT3 T3S T3 1k
RT2 T2S T2 1k
RT1 T1S T1 1k
RT0 T0S T0 1k

* strobe, tap switch and sampling switch drives, 100 ps edges through driver resistance
VSMP SMPS 0 PULSE({vddd} 0 {at(strobe)} 100p 100p 50n 100n)
RSMP SMPS SMP 200
VTAP TAPONS 0 PULSE(0 {vddd} {at(tap_close)} 100p 100p 50n 100n)
VTAPB TAPOFFS 0 PULSE({vddd} 0 {at(tap_close)} 100p 100p 50n 100n)
RTAP TAPONS TAPON 200
RTAPB TAPOFFS TAPOFF 200
VSAM SAMONS 0 PULSE({vddd} 0 {at(SAMPLE_OPEN)} 100p 100p 50n 100n)
VSAMB SAMOFFS 0 PULSE(0 {vddd} {at(SAMPLE_OPEN)} 100p 100p 50n 100n)
RSAM SAMONS SAMON 200
RSAMB SAMOFFS SAMOFF 200

* ladder taps with the ladder's Thevenin resistance, tap switches as drawn in tapsel
VTPP TAPPS 0 {LADDER_CM + TAP_DIFF / 2}
VTPN TAPNS 0 {LADDER_CM - TAP_DIFF / 2}
RTPP TAPPS TAPP 750
RTPN TAPNS TAPN 750
XTNP BOTP TAPON TAPP 0 sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XTPP BOTP TAPOFF TAPP VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XTNN BOTN TAPON TAPN 0 sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XTPN BOTN TAPOFF TAPN VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
* estimate: 14 open tap switches and the bus wire
CBUSP BOTP 0 120f
CBUSN BOTN 0 120f

XDUT VSHP VSHN BOTP BOTN OUTP OUTN T4 T3 T2 T1 T0 SMP VCMR IBN VDDD VDDA 0 resamp

* S/H sampling pair as in sh_caps, and the idle pair's open switch, with 20 fF of wire a side
CWP OUTP 0 20f
CWN OUTN 0 20f
XSNP OUTP SAMON HOLDP 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XSPP OUTP SAMOFF HOLDP VDDD sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XSNN OUTN SAMON HOLDN 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XSPN OUTN SAMOFF HOLDN VDDD sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XCSP HOLDP VCMI cap_cmim w=18.3u l=18.3u
XCSN HOLDN VCMI cap_cmim w=18.3u l=18.3u
XINP OUTP 0 IDLEP 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XIPP OUTP VDDD IDLEP VDDD sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XINN OUTN 0 IDLEN 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XIPN OUTN VDDD IDLEN VDDD sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XCIP IDLEP VCMI cap_cmim w=18.3u l=18.3u
XCIN IDLEN VCMI cap_cmim w=18.3u l=18.3u
"""


def trim_deck(vdd, vddd, header, netlist, process, codes=CODES):
    strobe, tap_close = window(process)
    stop = READ - START + 0.1
    before = strobe - START - 0.2
    after = SAMPLE_OPEN - START - 0.1
    lines = ["resamp_trim: gain at every trim code",
             fixture(vdd, vddd, header, netlist, strobe, tap_close), ".control",
             "save v(holdp) v(holdn) v(xdut.gp) v(xdut.gn) v(botp) v(botn) i(vdda) i(vddd)"]

    for code in codes:
        for bit in range(5):
            level = vddd if (code >> bit) & 1 else 0
            lines.append(f"alter vt{bit} dc = {level}")
        for sign, residue in RESIDUES.items():
            vsh = TAP_DIFF + residue
            lines.append(f"alter vshp dc = {VSH_CM + vsh / 2:.6f}")
            lines.append(f"alter vshn dc = {VSH_CM - vsh / 2:.6f}")
            lines.append(f"tran 10p {stop:.3f}n 0 25p")
            names = []
            for side in "pn":
                names.append(f"out{side}_{code}_{sign}")
                lines.append(f"meas tran {names[-1]} find v(hold{side}) at={READ - START:.3f}n")
                for tag, time in (("before", before), ("after", after)):
                    names.append(f"bot{side}_{tag}_{code}_{sign}")
                    lines.append(f"meas tran {names[-1]} find v(bot{side}) at={time:.3f}n")
                    if code == 16:
                        names.append(f"g{side}_{tag}_{code}_{sign}")
                        lines.append(f"meas tran {names[-1]} find v(xdut.g{side}) at={time:.3f}n")
            if code == 16 and sign == "pos":
                names += ["idda", "iddd"]
                lines.append(f"meas tran idda avg i(vdda) from=0 to={stop:.3f}n")
                lines.append(f"meas tran iddd avg i(vddd) from=0 to={stop:.3f}n")
            lines += [f"print {name}" for name in names]
            lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    env = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    header, netlist, folder = env["header"], env["netlist"], env["folder"]
    cc = cap_from_netlist(netlist.read_text())

    run = spice.run(trim_deck(vdd, vddd, header, netlist, process), "trim", folder)
    figures = figures_from_run(run, vdd, vddd, cc, temp_c)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, KeyError, ValueError) as error:
        print(f"resamp_trim: {error}", file=sys.stderr)
        sys.exit(1)
