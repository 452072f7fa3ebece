"""Datasheet plots from finished signoff runs: level errors, trim gains, the model's spectrum."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from tafcyc import levels, spice

SCRIPT = "tafcyc/plots.py"
DEFAULT_CLOCK = 40e6
BENCHES = ("adc_levels", "resamp_trim", "model_sndr")
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
TRIM_CODES = range(32)
GAIN_WINDOW = (7.968, 8.032)
CODE_LIMIT = 2
FULL_SCALE_CODES = 256
SNDR_AGREEMENT_DB = 0.1
MODEL_CODES = "sine_codes.txt"
MODEL_FIGURES = ("input_mhz", "amplitude_dbfs", "sndr_db")


class PlotError(ValueError):
    pass


class Run:
    """One bench at one corner: its figures, where they came from and on which netlist."""

    def __init__(self, bench, corner, variant, log, figures, netlist):
        self.bench, self.corner, self.variant = bench, corner, variant
        self.log, self.figures, self.netlist = log, figures, netlist

    @property
    def label(self):
        return self.corner if not self.variant else f"{self.corner}, {self.variant}"

    @property
    def rate_label(self):
        """Corner and conversion rate, from a clock that --at may have set."""
        clock = DEFAULT_CLOCK
        if self.variant:
            name, _, value = self.variant.partition(" ")
            if name != "fclk":
                return self.label
            try:
                clock = float(value)
            except ValueError:
                raise PlotError(f"{self.log}: clock {value} is no number") from None
        return f"{self.corner}, {clock / 4e6:g} MS/s"

    @property
    def folder(self):
        return self.log.parent


# Reading runs

def netlist_of(out_folder):
    """Netlist kind (schematic or layout) that signoff recorded for the rows of a run."""
    path = Path(out_folder) / "spec" / "values.csv"
    if not path.is_file():
        return "netlist not recorded"
    with path.open(newline="") as handle:
        kinds = {row.get("netlist", "") for row in csv.DictReader(handle)}
    kinds.discard("")
    return ", ".join(sorted(kinds)) if kinds else "netlist not recorded"


def find_runs(out_folders):
    """Every command.log of a known bench under the given signoff output folders."""
    runs = []
    for out_folder in map(Path, out_folders):
        if not out_folder.is_dir():
            raise PlotError(f"{out_folder} is no folder")
        found = 0
        for log in sorted(out_folder.glob("spec/*/*/command.log")):
            bench, where = log.parent.parent.name, log.parent.name
            if bench not in BENCHES:
                continue
            corner, _, variant = where.partition("_")
            variant = variant.replace("_", " ")
            if corner not in CORNERS:
                raise PlotError(f"{log}: unknown corner {corner}")
            figures = spice.parse_figures(log.read_text())
            runs.append(Run(bench, corner, variant, log, figures, netlist_of(out_folder)))
            found += 1
        if not found:
            raise PlotError(f"{out_folder}: no run of {', '.join(BENCHES)}")
    seen = set()
    for run in runs:
        key = (run.bench, run.label)
        if key in seen:
            raise PlotError(f"two runs of {run.bench} at {run.label}")
        seen.add(key)
    return runs


def require(run, names):
    missing = [name for name in names if name not in run.figures]
    if missing:
        shown = ", ".join(missing[:4]) + (" ..." if len(missing) > 4 else "")
        raise PlotError(f"{run.log}: no {shown}")
    values = [run.figures[name] for name in names]
    bad = [name for name, value in zip(names, values) if not math.isfinite(value)]
    if bad:
        raise PlotError(f"{run.log}: not a number: {', '.join(bad)}")
    return values


def whole(run, name, value):
    if value != round(value):
        raise PlotError(f"{run.log}: {name} = {value} is no code")
    return int(round(value))


# Figures of each bench

def level_errors(run):
    """Input (mV), code error and, where the log has the model's codes, model error (LSB)."""
    points = []
    for index in range(levels.LEVELS):
        names = [f"level_{index:02d}_mv", f"code_{index:02d}", f"ideal_{index:02d}"]
        level, code, ideal = require(run, names)
        code, ideal = whole(run, names[1], code), whole(run, names[2], ideal)
        if ideal != levels.ideal_code(1e-3 * level):
            raise PlotError(f"{run.log}: ideal_{index:02d} = {ideal} does not belong to {level} mV")
        model = run.figures.get(f"model_code_{index:02d}")
        if model is not None:
            model = whole(run, f"model_code_{index:02d}", model) - ideal
        points.append((level, code - ideal, model))
    if any(later <= earlier for (earlier, *_), (later, *_) in zip(points, points[1:])):
        raise PlotError(f"{run.log}: the levels do not rise")
    models = [model for *_, model in points if model is not None]
    if models and len(models) != levels.LEVELS:
        raise PlotError(f"{run.log}: model codes for {len(models)} of {levels.LEVELS} levels")
    return points


def trim_gains(run):
    """Gain at every trim code, and the code that the bench chose with its gain."""
    gains = require(run, [f"gain_at_{code}" for code in TRIM_CODES])
    chosen, gain = require(run, ["code", "gain"])
    chosen = whole(run, "code", chosen)
    if chosen not in TRIM_CODES or not math.isclose(gains[chosen], gain, rel_tol=1e-5):
        raise PlotError(f"{run.log}: gain {gain} at code {chosen} is not in the sweep")
    return gains, chosen


def model_record(run):
    """The model's sine codes that model_sndr saved beside its log, with the cycle count and SNDR.

    The SNDR of the saved codes must match the printed one, so that codes from another run or a
    cut file are never drawn under this run's name.
    """
    from tafcyc import model_sndr
    from tafcyc.model import spectrum

    values = dict(zip(MODEL_FIGURES, require(run, MODEL_FIGURES)))
    cycles = round(values["input_mhz"] * 1e6 * model_sndr.SAMPLES / model_sndr.RATE)
    saved = run.folder / MODEL_CODES
    if not saved.is_file():
        raise PlotError(f"{saved} is missing")
    try:
        codes = np.loadtxt(saved, ndmin=1)
    except ValueError as error:
        raise PlotError(f"{saved}: {error}") from None
    try:
        sndr = spectrum.sndr_db(codes, cycles, model_sndr.SAMPLES)
    except spectrum.RecordError as error:
        raise PlotError(f"{saved}: {error}") from None
    if abs(sndr - values["sndr_db"]) > SNDR_AGREEMENT_DB:
        raise PlotError(f"{saved}: the codes give {sndr:.2f} dB where the log has "
                        f"{values['sndr_db']:.2f} dB")
    return codes.astype(int), cycles, sndr


def spectrum_dbfs(codes):
    """One-sided power spectrum of a coherent record in dB against a full-scale sine."""
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1 or record.size < 8:
        raise PlotError(f"{record.size} codes are no record")
    amplitude = np.abs(np.fft.rfft(record - record.mean())) * 2 / record.size
    amplitude[0] = amplitude[0] / 2
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amplitude / FULL_SCALE_CODES)


# Plotting

def caption(axes, runs, prefix=""):
    folders = sorted({str(run.log.parents[3]) for run in runs})
    netlists = sorted({run.netlist for run in runs})
    text = f"{SCRIPT} from {', '.join(folders)} ({prefix}{'; '.join(netlists)})"
    axes.figure.text(0.01, 0.01, text, fontsize=6, color="0.35")


def new_figure():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.9, bottom=0.2)
    axes.grid(True, color="0.88")
    return figure, axes


def order(runs):
    return sorted(runs, key=lambda run: (CORNERS.index(run.corner), run.variant))


def plot_levels(runs):
    from matplotlib.ticker import MaxNLocator

    figure, axes = new_figure()
    for run in order(runs):
        points = level_errors(run)
        colour = COLOURS[run.corner]
        axes.plot([p[0] for p in points], [p[1] for p in points], "o-", color=colour,
                  markersize=4, linewidth=1, label=f"{run.rate_label}, transistors")
        if points[0][2] is not None:
            axes.plot([p[0] for p in points], [p[2] for p in points], "x", color=colour,
                      markersize=5, label=f"{run.rate_label}, model")
    for limit in (-CODE_LIMIT, CODE_LIMIT):
        axes.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("input (mV differential)")
    axes.set_ylabel("code - ideal code (LSB)")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_title("Sixteen levels, code error", fontsize=10)
    axes.legend(fontsize=7)
    caption(axes, runs)
    return figure


def plot_trim(runs):
    figure, axes = new_figure()
    axes.axhspan(*GAIN_WINDOW, color="tab:red", alpha=0.15, linewidth=0,
                 label="residue_gain, 7.968 to 8.032")
    for run in order(runs):
        gains, chosen = trim_gains(run)
        colour = COLOURS[run.corner]
        axes.plot(list(TRIM_CODES), gains, ".-", color=colour, linewidth=1, label=run.label)
        axes.plot([chosen], [gains[chosen]], "o", color=colour, markersize=8, fillstyle="none")
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("residue gain")
    axes.set_xlim(-0.5, 31.5)
    axes.set_title("Residue gain against trim code (circle: chosen code)", fontsize=10)
    axes.legend(fontsize=7)
    caption(axes, runs)
    return figure


def plot_spectrum(runs):
    if len(runs) != 1:
        raise PlotError(f"{len(runs)} model_sndr runs, the spectrum takes one")
    run, = runs
    from tafcyc import model_sndr

    codes, cycles, sndr = model_record(run)
    levels_db = spectrum_dbfs(codes)
    frequency = np.arange(levels_db.size) * model_sndr.RATE / codes.size / 1e6
    figure, axes = new_figure()
    axes.plot(frequency[1:], levels_db[1:], color=COLOURS[run.corner], linewidth=0.7)
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, frequency[-1])
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"Model output spectrum at {run.label}, {codes.size} samples, "
                   f"SNDR {sndr:.1f} dB", fontsize=10)
    amplitude = require(run, ["amplitude_dbfs"])[0]
    axes.text(0.99, 0.95, f"{amplitude:g} dBFS, {frequency[cycles]:.4f} MHz",
              transform=axes.transAxes, ha="right", va="top", fontsize=7)
    caption(axes, runs, "model, parameters from the ")
    return figure


PLOTS = {"adc_levels": ("levels_error.png", plot_levels),
         "resamp_trim": ("trim_gain.png", plot_trim),
         "model_sndr": ("model_spectrum.png", plot_spectrum)}


def make(out_folders, target):
    """Every plot that the runs allow, drawn in full before any file is written."""
    runs = find_runs(out_folders)
    figures = []
    for bench, (name, plot) in PLOTS.items():
        chosen = [run for run in runs if run.bench == bench]
        if chosen:
            figures.append((Path(target) / name, plot(chosen)))
    Path(target).mkdir(parents=True, exist_ok=True)
    from matplotlib import pyplot

    for path, figure in figures:
        figure.savefig(path, dpi=100)
        pyplot.close(figure)
    return [path for path, _ in figures]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tafcyc.plots",
                                     description="Datasheet plots from signoff output folders.")
    parser.add_argument("runs", nargs="+", help="folders given to signoff sim --out")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    try:
        written = make(arguments.runs, arguments.out)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
