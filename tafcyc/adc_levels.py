"""Sixteen levels through the whole core: two halves of benches/adc_levels.sp side by side, then their codes."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from tafcyc import levels, spice
from tafcyc.model import blocks, converter
from tafcyc.resamp_trim import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "adc_levels.sp"
HALVES = (0, 8)
WARM_UPS = 1
PER_DECK = 8
DEFAULT_FCLK = 40e6
DEFAULT_TRIM = 16
# Inputs near both ends of full scale, where the first residue reaches 60 mV and the residue
# amplifier's output its largest swing; each sits at its code centre.
EDGES = [levels.code_centre(vin) for vin in (0.497, 0.4882, 0.48, 0.47, -0.47, -0.48, -0.4882, -0.497)]
LEVEL_FUNCTION = ".func level(k) {centre(-0.499 + k*0.998/15)}"
POWER = re.compile(r"^\s*power_mw\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)

BITS = [f"v(d{bit})" for bit in range(8, -1, -1)]
COLUMNS = ["v(vin)", "v(dv)"] + BITS
READ_AFTER = 2e-9
INPUT_TOLERANCE = 1e-4
# the deck's charge tolerance, dropped when a half has to be run again
CHARGE_TOLERANCE = " chgtol=1e-13"


class RecordError(ValueError):
    pass


def read_record(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    if len(rows) < 2:
        raise RecordError(f"{path} holds no data")
    names = rows[0]
    data = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise RecordError(f"{path}:{number}: {len(row)} values for {len(names)} columns")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number") from None
        for name, value in zip(names, values):
            data[name].append(value)
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    time = data[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise RecordError(f"{path}: time does not increase")
    data["time"] = time
    return data


def value_at(data, name, when):
    time, values = data["time"], data[name]
    if not time[0] <= when <= time[-1]:
        raise RecordError(f"{name} asked at {when:.4g} s, outside the record")
    for index in range(1, len(time)):
        if time[index] >= when:
            fraction = (when - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def rising_edges(data, name, threshold):
    time, values = data["time"], data[name]
    edges = []
    for index in range(1, len(time)):
        if values[index - 1] < threshold <= values[index]:
            fraction = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


def codes(data, vddd, count=levels.LEVELS):
    """Output code at each DV pulse, and the clock period that the pulses show."""
    threshold = vddd / 2
    edges = rising_edges(data, "v(dv)", threshold)
    if len(edges) < count + WARM_UPS:
        raise RecordError(f"{len(edges)} DV pulses, fewer than the {count + WARM_UPS} conversions")
    spacing = sorted(later - earlier for earlier, later in zip(edges, edges[1:]))
    period = spacing[len(spacing) // 2] / 4
    found = []
    for edge in edges:
        word = 0
        for name in BITS:
            word = 2 * word + (value_at(data, name, edge + READ_AFTER) > threshold)
        found.append((edge, word))
    return found, period


def judge(data, vddd, first=0, count=levels.LEVELS, values=None):
    """Code, ideal code and error of levels first .. first + count - 1, in conversion order."""
    values = levels.levels() if values is None else values
    found, period = codes(data, vddd, count)
    results = []
    for level, (edge, code) in zip(values[first:first + count], found[-count:]):
        # The S/H lets go of the input at the start of P1, three clocks before DV.
        applied = value_at(data, "v(vin)", edge - 3.5 * period)
        if abs(applied - level) > INPUT_TOLERANCE:
            raise RecordError(f"input {applied:.6f} V where the level is {level:.6f} V")
        ideal = levels.ideal_code(level)
        results.append((level, code, ideal, code - ideal))
    return results


def trim_pins(text, code):
    """The deck with its TRIM pins tied for another code."""
    if not 0 <= code <= 31:
        raise RecordError(f"trim code {code} is outside 0..31")
    for bit in range(5):
        level = "vddd" if code >> bit & 1 else "0"
        text, count = re.subn(rf"^rtrim{bit} trim{bit} \S+ 1k$", f"rtrim{bit} trim{bit} {level} 1k", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise RecordError(f"the deck has no single tie of TRIM pin {bit}")
    return text


def deck(header, netlist, first, fclk, values=None, trim=DEFAULT_TRIM):
    """The deck for eight conversions from level first, or of the eight values given."""
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    if trim != DEFAULT_TRIM:
        text = trim_pins(text, trim).replace("at TRIM = 16", f"at TRIM = {trim}")
    if values is not None:
        if LEVEL_FUNCTION not in text or len(values) != PER_DECK:
            raise RecordError("the deck's level function cannot be replaced")
        choice = "".join(f"k == {index} ? {value:.9g} : " for index, value in enumerate(values))
        text = text.replace(LEVEL_FUNCTION, f".func level(k) {{{choice}0}}")
    body = text.split("\n", 1)[1]
    title = (text.splitlines()[0] if values is None
             else f"Eight inputs near the ends of full scale converted by the whole core at TRIM = {trim}")
    return (f"{title}, from level {first}\n"
            f".include {header}\n.include {netlist}\n"
            f".param fclk = {fclk}\n.param first = {first}\n" + body)


def start(folder, text):
    (folder / "adc_levels.sp").write_text(text)
    log = open(folder / "adc_levels.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "adc_levels.sp"], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, log


def simulate(env, fclk, halves=HALVES, values=None, trim=DEFAULT_TRIM):
    """Both halves at once, one ngspice each; the log of each half and its folder.

    A half that stops on "timestep too small" is run again with ngspice's own charge tolerance,
    which costs twice the time but has never stopped; the first log is kept beside it.
    """
    runs = []
    for first in halves:
        folder = env["folder"] / f"levels_{first:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(folder)
        text = deck(env["header"], env["netlist"], first, fclk, values, trim)
        runs.append((first, folder, text, *start(folder, text)))
    done = []
    for first, folder, text, process, log in runs:
        code = process.wait()
        log.close()
        output = (folder / "adc_levels.log").read_text()
        if code != 0 and "timestep too small" in output.lower() and CHARGE_TOLERANCE in text:
            print(f"adc_levels: the half from level {first} stopped on a time step too small and is "
                  "run again with the default chgtol", file=sys.stderr)
            (folder / "adc_levels.log").rename(folder / "adc_levels_first_try.log")
            process, log = start(folder, text.replace(CHARGE_TOLERANCE, ""))
            code = process.wait()
            log.close()
            output = (folder / "adc_levels.log").read_text()
        if code != 0:
            raise spice.SimulationError(f"ngspice exited {code} on {folder / 'adc_levels.sp'}")
        spice.check_log(output)
        done.append((first, folder, output))
    return done


def evaluate(runs, vddd):
    """Codes of every half in level order, and the mean power of the halves."""
    results, power = [], []
    for first, folder, log in sorted(runs):
        found = POWER.findall(log)
        if len(found) != 1:
            raise RecordError(f"{folder}: no single power_mw in the log")
        power.append(float(found[0]))
        results += judge(read_record(Path(folder) / "adc_levels.txt"), vddd, first, PER_DECK)
    if len(results) != levels.LEVELS:
        raise RecordError(f"{len(results)} levels converted, not {levels.LEVELS}")
    return results, sum(power) / len(power)


def table(folder):
    """The sixteen levels of a finished run as a table, from the figures its log holds."""
    logs = sorted(Path(folder).rglob("command.log"))
    if len(logs) != 1:
        raise RecordError(f"{len(logs)} adc_levels logs under {folder}, not one")
    figures = spice.parse_figures(logs[0].read_text())
    lines = ["  Input (mV)   Code   Ideal   Error (LSB)"]
    for index in range(levels.LEVELS):
        names = [f"level_{index:02d}_mv", f"code_{index:02d}", f"ideal_{index:02d}"]
        missing = [name for name in names if name not in figures]
        if missing:
            raise RecordError(f"{logs[0]}: no {', '.join(missing)}")
        level, code, ideal = (figures[name] for name in names)
        lines.append(f"  {level:10.3f}   {int(code):4d}   {int(ideal):5d}   {int(code - ideal):+6d}")
    for name in ("max_code_error_lsb", "rms_code_error_lsb", "power_mw"):
        if name not in figures:
            raise RecordError(f"{logs[0]}: no {name}")
        lines.append(f"{name} = {figures[name]:g}")
    return "\n".join(lines)


def edges(env, supply, fclk, trim):
    """The inputs near both ends of full scale, in one deck."""
    (first, folder, log), = simulate(env, fclk, halves=(0,), values=EDGES, trim=trim)
    if len(POWER.findall(log)) != 1:
        raise RecordError(f"{folder}: no single power_mw in the log")
    return judge(read_record(Path(folder) / "adc_levels.txt"), supply, 0, PER_DECK, EDGES)


def trim_code():
    """TRIM from the run's parameters, 16 unless a run sets another code."""
    trim = float(os.environ.get("SIGNOFF_TRIM", DEFAULT_TRIM))
    if trim != int(trim):
        raise RecordError(f"trim code {trim} is not a whole number")
    return int(trim)


def main():
    if sys.argv[1:2] == ["--edges"]:
        try:
            env = spice.environment()
            supply = os.environ.get("SIGNOFF_VDDD")
            if supply is None:
                raise RecordError("SIGNOFF_VDDD is not set")
            trim = trim_code()
            results = edges(env, float(supply), float(os.environ.get("SIGNOFF_FCLK", DEFAULT_FCLK)), trim)
        except (RecordError, spice.SimulationError, ValueError) as error:
            print(f"adc_levels: {error}", file=sys.stderr)
            return 1
        print(f"trim_code = {trim}")
        for index, (level, code, ideal, error) in enumerate(results):
            print(f"edge_{index}_mv = {1e3 * level:.3f}")
            print(f"edge_{index}_code = {code}")
            print(f"edge_{index}_error_lsb = {error}")
        print(f"max_code_error_lsb = {max(abs(error) for *_, error in results)}")
        return 0
    if sys.argv[1:2] == ["table"]:
        try:
            print(table(sys.argv[2]))
        except (RecordError, IndexError) as error:
            print(f"adc_levels: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        env = spice.environment()
        supply = os.environ.get("SIGNOFF_VDDD")
        if supply is None:
            raise RecordError("SIGNOFF_VDDD is not set")
        fclk = float(os.environ.get("SIGNOFF_FCLK", DEFAULT_FCLK))
        trim = trim_code()
        results, power = evaluate(simulate(env, fclk, trim=trim), float(supply))
    except (RecordError, spice.SimulationError, ValueError) as error:
        print(f"adc_levels: {error}", file=sys.stderr)
        return 1
    for index, (level, code, ideal, error) in enumerate(results):
        print(f"level_{index:02d}_mv = {1e3 * level:.3f}")
        print(f"code_{index:02d} = {code}")
        print(f"ideal_{index:02d} = {ideal}")
    print(f"max_code_error_lsb = {max(abs(error) for *_, error in results)}")
    print(f"rms_code_error_lsb = {math.sqrt(sum(e * e for *_, e in results) / len(results)):.4f}")
    print(f"power_mw = {power:.4f}")

    # the model on the same levels, with its parameters from block runs at this corner
    try:
        predicted = model_codes(env, [level for level, *_ in results], trim)
    except (spice.SimulationError, blocks.ParameterError, MeasurementError, KeyError, ValueError) as error:
        print(f"adc_levels: model: {error}", file=sys.stderr)
        return 1
    differences = [model - code for model, (_, code, _, _) in zip(predicted, results)]
    for index, model in enumerate(predicted):
        print(f"model_code_{index:02d} = {model}")
    print(f"model_rms_code_error_lsb = {math.sqrt(sum(d * d for d in differences) / len(differences)):.4f}")
    print(f"model_worst_code_difference = {max(differences, key=abs)}")
    return 0


def model_codes(env, values, trim=DEFAULT_TRIM):
    """Model codes at the TRIM code that the transistors ran, from the S/H, resamp and comparator benches."""
    folder = env["folder"] / "model"
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    holds = blocks.sh_holds(env["header"], env["netlist"], folder)
    gains, residue_offsets, leftover, _ = blocks.residue(env["header"], env["netlist"], folder, process,
                                                         [trim])
    offsets = blocks.comparator_offsets(env["header"], env["netlist"], folder)
    references, levels = blocks.ladder_steps(blocks.ladder_taps(env["header"], env["netlist"], folder))
    stage = converter.Stage(sh_gain=holds[0], residue_hold=holds[1], residue_gain=gains[trim],
                            residue_offset=residue_offsets[trim], leftover=leftover, levels=levels,
                            thresholds=blocks.thresholds(offsets, references=references))
    return [int(code) for code in converter.convert(values, stage)]


if __name__ == "__main__":
    sys.exit(main())
