import shutil
from pathlib import Path

import numpy as np
import pytest

from tafcyc import levels, plots

CASES = Path(__file__).parent / "cases"


def out_folder(root, bench, corner, case, name=None):
    """A signoff output folder holding one bench log, as signoff sim leaves it."""
    folder = root / (name or f"{bench}_{corner}")
    log = folder / "spec" / bench / corner / "command.log"
    log.parent.mkdir(parents=True)
    shutil.copy(CASES / case, log)
    values = f"row,where,value,unit,netlist\nrow,{corner},1,,schematic\n"
    (folder / "spec" / "values.csv").write_text(values)
    return folder


def only_run(folder):
    runs = plots.find_runs([folder])
    assert len(runs) == 1
    return runs[0]


# Sixteen levels

def test_level_errors_keep_their_sign_and_level(tmp_path):
    run = only_run(out_folder(tmp_path, "adc_levels", "tt", "plots_levels.log"))
    points = plots.level_errors(run)
    expected = [1e3 * value for value in levels.levels()]
    assert [level for level, *_ in points] == pytest.approx(expected, abs=1e-3)
    assert {index: error for index, (_, error, _) in enumerate(points) if error} == {2: 2, 13: -1}
    assert {index: model for index, (*_, model) in enumerate(points) if model} == {2: 1}
    assert run.corner == "tt" and run.netlist == "schematic"


@pytest.mark.parametrize("where, label", [("slow", "slow, 10 MS/s"),
                                          ("tt_fclk_50000000.0", "tt, 12.5 MS/s")])
def test_rate_comes_from_the_clock(tmp_path, where, label):
    run = only_run(out_folder(tmp_path, "adc_levels", where, "plots_levels.log"))
    assert run.rate_label == label


def test_cut_levels_log_fails(tmp_path):
    run = only_run(out_folder(tmp_path, "adc_levels", "slow", "plots_levels_garbled.log"))
    with pytest.raises(plots.PlotError, match="no ideal_09"):
        plots.level_errors(run)


def test_ideal_code_that_does_not_fit_its_level_fails(tmp_path):
    folder = out_folder(tmp_path, "adc_levels", "tt", "plots_levels.log")
    log = folder / "spec" / "adc_levels" / "tt" / "command.log"
    log.write_text(log.read_text().replace("ideal_05 = ", "ideal_05 = 1"))
    with pytest.raises(plots.PlotError, match="ideal_05"):
        plots.level_errors(only_run(folder))


# Trim sweep

def test_trim_gains_and_chosen_code(tmp_path):
    run = only_run(out_folder(tmp_path, "resamp_trim", "fast", "plots_trim.log"))
    gains, chosen = plots.trim_gains(run)
    assert len(gains) == 32
    assert gains[0] == pytest.approx(7.6)
    assert gains[31] == pytest.approx(7.6 * 1.003 ** 31, rel=1e-5)
    assert chosen == 17


def test_garbled_trim_log_fails(tmp_path):
    run = only_run(out_folder(tmp_path, "resamp_trim", "tt", "plots_trim_garbled.log"))
    with pytest.raises(plots.PlotError, match="gain_at_20"):
        plots.trim_gains(run)


def test_chosen_gain_outside_the_sweep_fails(tmp_path):
    folder = out_folder(tmp_path, "resamp_trim", "tt", "plots_trim.log")
    log = folder / "spec" / "resamp_trim" / "tt" / "command.log"
    log.write_text(log.read_text().replace("code = 17", "code = 16"))
    with pytest.raises(plots.PlotError, match="not in the sweep"):
        plots.trim_gains(only_run(folder))


# Model spectrum

def test_full_scale_sine_reads_zero_dbfs():
    samples, cycles = 4096, 409
    sine = np.sin(2 * np.pi * cycles * np.arange(samples) / samples)
    assert plots.spectrum_dbfs(256 + 256 * sine)[cycles] == pytest.approx(0.0, abs=1e-6)
    assert plots.spectrum_dbfs(256 + 128 * sine)[cycles] == pytest.approx(-6.02, abs=0.01)


def model_folder(root, log="plots_model.log", codes="plots_model_codes.txt"):
    folder = out_folder(root, "model_sndr", "slow", log)
    if codes:
        shutil.copy(CASES / codes, folder / "spec" / "model_sndr" / "slow" / plots.MODEL_CODES)
    return folder


def test_saved_codes_of_an_ideal_quantiser(tmp_path):
    codes, cycles, sndr = plots.model_record(only_run(model_folder(tmp_path)))
    assert cycles == 409 and codes.size == 4096
    assert sndr == pytest.approx(6.02 * 9 + 1.76 - 1.0, abs=0.3)
    levels_db = plots.spectrum_dbfs(codes)
    assert int(np.argmax(levels_db[1:])) + 1 == cycles
    assert levels_db[cycles] == pytest.approx(-1.0, abs=0.05)


def test_codes_that_disagree_with_their_log_fail(tmp_path):
    folder = model_folder(tmp_path)
    log = folder / "spec" / "model_sndr" / "slow" / "command.log"
    log.write_text(log.read_text().replace("\nsndr_db = 54.965", "\nsndr_db = 51.965"))
    with pytest.raises(plots.PlotError, match="51.97 dB"):
        plots.model_record(only_run(folder))


def test_garbled_model_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no sndr_db"):
        plots.model_record(only_run(model_folder(tmp_path, "plots_model_garbled.log")))


def test_missing_codes_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.model_record(only_run(model_folder(tmp_path, codes=None)))


def test_codes_cut_short_fail(tmp_path):
    run = only_run(model_folder(tmp_path))
    lines = (run.folder / plots.MODEL_CODES).read_text().splitlines()
    (run.folder / plots.MODEL_CODES).write_text("\n".join(lines[:1001]) + "\n")
    with pytest.raises(plots.PlotError, match="1000 codes"):
        plots.model_record(run)


def test_garbled_codes_fail(tmp_path):
    run = only_run(model_folder(tmp_path))
    text = (run.folder / plots.MODEL_CODES).read_text()
    (run.folder / plots.MODEL_CODES).write_text(text.replace("\n390\n", "\n39o\n", 1))
    with pytest.raises(plots.PlotError):
        plots.model_record(run)


# Whole script

def test_every_plot_is_written(tmp_path):
    folders = [out_folder(tmp_path, "adc_levels", "tt", "plots_levels.log"),
               out_folder(tmp_path, "resamp_trim", "tt", "plots_trim.log"),
               model_folder(tmp_path)]
    target = tmp_path / "doc"
    assert plots.main([str(folder) for folder in folders] + ["--out", str(target)]) == 0
    for name in ("levels_error.png", "trim_gain.png", "model_spectrum.png"):
        data = (target / name).read_bytes()
        assert data.startswith(b"\x89PNG") and 10_000 < len(data) < 150_000


@pytest.mark.parametrize("case", [None, "plots_trim_garbled.log"])
def test_missing_or_garbled_run_writes_no_plot(tmp_path, case):
    good = out_folder(tmp_path, "adc_levels", "tt", "plots_levels.log")
    other = tmp_path / "none" if case is None else out_folder(tmp_path, "resamp_trim", "tt", case)
    target = tmp_path / "doc"
    assert plots.main([str(good), str(other), "--out", str(target)]) == 1
    assert not target.exists() or not any(target.iterdir())


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="no run"):
        plots.find_runs([tmp_path / "empty"])


def test_same_corner_twice_fails(tmp_path):
    first = out_folder(tmp_path, "resamp_trim", "tt", "plots_trim.log", "first")
    second = out_folder(tmp_path, "resamp_trim", "tt", "plots_trim.log", "second")
    with pytest.raises(plots.PlotError, match="two runs"):
        plots.find_runs([first, second])
