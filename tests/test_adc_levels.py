import os
import sys
from pathlib import Path

import pytest

from tafcyc import adc_levels, levels

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from adc_levels_record import write_record  # noqa: E402


def write_overrange(path, codes):
    return write_record(path, conversions=3, count=2, values=[-0.55, 0.55], codes=codes)


def judge(path, vddd=1.2):
    return adc_levels.judge(adc_levels.read_record(path), vddd)


def test_ideal_record_has_no_code_error(tmp_path):
    results = judge(write_record(tmp_path / "ideal.txt"))
    assert len(results) == levels.LEVELS
    assert [code for _, code, _, _ in results] == [levels.ideal_code(v) for v in levels.levels()]
    assert all(error == 0 for *_, error in results)


@pytest.mark.parametrize("offsets", [{3: 2, 11: -5}, {3: -5, 11: 2}])
def test_errors_keep_their_sign_and_the_worst_is_found_in_either_order(tmp_path, offsets):
    results = judge(write_record(tmp_path / "planted.txt", offsets))
    errors = {index: error for index, (*_, error) in enumerate(results) if error}
    assert errors == offsets
    assert max(abs(e) for e in errors.values()) == 5


def test_lower_supply_threshold(tmp_path):
    results = judge(write_record(tmp_path / "low.txt", {0: 1}, vddd=1.08), vddd=1.08)
    assert results[0][3] == 1


def test_other_clock_rate(tmp_path):
    results = judge(write_record(tmp_path / "fast.txt", {15: -1}, period=20e-9))
    assert results[15][3] == -1


def test_input_that_differs_from_the_levels_fails(tmp_path):
    with pytest.raises(adc_levels.RecordError, match="input"):
        judge(write_record(tmp_path / "shifted.txt", input_shift=1e-3))


def test_missing_conversions_fail(tmp_path):
    with pytest.raises(adc_levels.RecordError, match="DV pulses"):
        judge(write_record(tmp_path / "short.txt", conversions=12))


def test_missing_record_fails(tmp_path):
    with pytest.raises(adc_levels.RecordError, match="missing"):
        judge(tmp_path / "none.txt")


def test_truncated_record_fails(tmp_path):
    path = write_record(tmp_path / "cut.txt")
    text = path.read_text()
    path.write_text(text[: len(text) // 2 - 7])
    with pytest.raises(adc_levels.RecordError):
        judge(path)


def test_garbled_value_fails(tmp_path):
    path = write_record(tmp_path / "garbled.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(adc_levels.RecordError, match="not a number"):
        judge(path)


def test_missing_column_fails(tmp_path):
    path = write_record(tmp_path / "column.txt")
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(d4)", "v(q4)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(adc_levels.RecordError, match="no column"):
        judge(path)


def halves(tmp_path, offsets=None, power=("1.5", "1.7")):
    runs = []
    for first, watts in zip((0, 8), power):
        folder = tmp_path / f"levels_{first:02d}"
        folder.mkdir()
        write_record(folder / "adc_levels.txt", offsets, conversions=9, first=first, count=8)
        runs.append((first, folder, f"analog_mw = 1.0\npower_mw = {watts}\n"))
    return runs


def test_halves_join_in_level_order(tmp_path):
    runs = halves(tmp_path, {2: -1, 13: 3})
    results, power = adc_levels.evaluate(list(reversed(runs)), 1.2)
    assert [error for *_, error in results] == [0, 0, -1] + [0] * 10 + [3, 0, 0]
    assert [level for level, *_ in results] == levels.levels()
    assert power == pytest.approx(1.6)


def test_a_half_without_its_power_fails(tmp_path):
    runs = halves(tmp_path)
    runs[1] = (runs[1][0], runs[1][1], "analog_mw = 1.0\n")
    with pytest.raises(adc_levels.RecordError, match="power_mw"):
        adc_levels.evaluate(runs, 1.2)


def test_a_missing_half_fails(tmp_path):
    with pytest.raises(adc_levels.RecordError, match="levels converted"):
        adc_levels.evaluate(halves(tmp_path)[:1], 1.2)


def test_main_fails_without_the_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert adc_levels.main() == 1


def test_deck_sets_the_half_and_the_rate():
    text = adc_levels.deck("/h.spice", "/n.spice", 8, 50e6)
    assert ".param first = 8" in text and ".param fclk = 50000000.0" in text
    assert "$ROOT" not in text
    assert text.splitlines()[1] == ".include /h.spice"


def test_overrange_codes_are_clamped(tmp_path):
    from tafcyc import adc_overrange
    path = tmp_path / "over.txt"
    write_overrange(path, [0, 511])
    results = adc_overrange.judge(adc_levels.read_record(path), 1.2)
    assert [(code, ideal) for _, code, ideal, _ in results] == [(0, 0), (511, 511)]


def test_a_wrapped_overrange_code_is_an_error(tmp_path):
    from tafcyc import adc_overrange
    path = tmp_path / "wrapped.txt"
    write_overrange(path, [511, 511])
    results = adc_overrange.judge(adc_levels.read_record(path), 1.2)
    assert results[0][3] == 511


def test_main_prints_codes_and_power(tmp_path, monkeypatch, capsys):
    runs = halves(tmp_path, {4: 2})
    monkeypatch.setattr(adc_levels, "simulate", lambda env, fclk, trim=16: runs)
    monkeypatch.setattr(adc_levels.spice, "environment", lambda: {"folder": tmp_path})
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    # the model one code high at level 3 and one low at level 9
    def model(env, values, trim):
        codes = [levels.ideal_code(value) for value in values]
        codes[3] += 1
        codes[9] -= 1
        return codes
    monkeypatch.setattr(adc_levels, "model_codes", model)
    assert adc_levels.main() == 0
    out = capsys.readouterr().out
    assert "max_code_error_lsb = 2" in out and "power_mw = 1.6000" in out
    # level 4 converted 2 high, so the model is 2 below it there
    assert "model_rms_code_error_lsb = 0.6124" in out
    assert "model_worst_code_difference = -2" in out


def test_a_failed_model_run_fails_the_bench(tmp_path, monkeypatch):
    runs = halves(tmp_path, {})
    monkeypatch.setattr(adc_levels, "simulate", lambda env, fclk, trim=16: runs)
    monkeypatch.setattr(adc_levels.spice, "environment", lambda: {"folder": tmp_path})
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")

    def broken(env, values, trim):
        raise adc_levels.spice.SimulationError("ngspice exited 1")
    monkeypatch.setattr(adc_levels, "model_codes", broken)
    assert adc_levels.main() == 1


def write_log(folder, skip=None):
    lines = []
    for index, level in enumerate(levels.levels()):
        ideal = levels.ideal_code(level)
        code = ideal + (1 if index == 5 else 0)
        for name, value in ((f"level_{index:02d}_mv", 1e3 * level), (f"code_{index:02d}", code),
                            (f"ideal_{index:02d}", ideal)):
            if name != skip:
                lines.append(f"{name} = {value}")
    lines += ["max_code_error_lsb = 1", "rms_code_error_lsb = 0.25", "power_mw = 3.5"]
    run = folder / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def test_table_lists_every_level(tmp_path):
    rows = adc_levels.table(write_log(tmp_path)).splitlines()
    assert len(rows) == 1 + levels.LEVELS + 3
    assert rows[1].split() == ["-499.512", "0", "0", "+0"]
    assert rows[6].split()[-1] == "+1"
    assert rows[-1] == "power_mw = 3.5"


def test_table_refuses_a_log_without_a_level(tmp_path):
    with pytest.raises(adc_levels.RecordError, match="code_09"):
        adc_levels.table(write_log(tmp_path, skip="code_09"))
    with pytest.raises(adc_levels.RecordError, match="not one"):
        adc_levels.table(tmp_path / "nothing")


FAKE_NGSPICE = """#!/bin/sh
# stands in for ngspice: stops on a time step too small while the deck sets chgtol
if grep -q "chgtol=1e-13" "$2"; then
    echo "doAnalyses: TRAN:  Timestep too small; time = 1.9e-07"
    exit 1
fi
echo "power_mw = 4.9"
"""


def fake_simulator(tmp_path, monkeypatch, script):
    binary = tmp_path / "bin"
    binary.mkdir()
    (binary / "ngspice").write_text(script)
    (binary / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {"header": header, "netlist": netlist, "folder": tmp_path / "run"}


def test_a_half_stopped_on_a_small_time_step_runs_again(tmp_path, monkeypatch):
    env = fake_simulator(tmp_path, monkeypatch, FAKE_NGSPICE)
    runs = adc_levels.simulate(env, 40e6)
    assert [first for first, *_ in runs] == list(adc_levels.HALVES)
    for first, folder, output in runs:
        assert "power_mw = 4.9" in output
        assert "chgtol=" not in (folder / "adc_levels.sp").read_text()
        assert "Timestep too small" in (folder / "adc_levels_first_try.log").read_text()


def test_any_other_stop_fails(tmp_path, monkeypatch):
    env = fake_simulator(tmp_path, monkeypatch, "#!/bin/sh\necho 'Error: no such model'\nexit 1\n")
    with pytest.raises(adc_levels.spice.SimulationError):
        adc_levels.simulate(env, 40e6)


def test_edge_inputs_are_judged_against_their_own_values(tmp_path):
    path = write_record(tmp_path / "edges.txt", {1: -3, 6: 2}, conversions=9, count=8,
                        values=adc_levels.EDGES)
    results = adc_levels.judge(adc_levels.read_record(path), 1.2, 0, 8, adc_levels.EDGES)
    assert [error for *_, error in results] == [0, -3, 0, 0, 0, 0, 2, 0]
    assert results[0][2] == 510 and results[7][2] == 1


def test_edge_deck_holds_the_eight_values_and_refuses_another_count():
    text = adc_levels.deck("header.spice", "cells.spice", 0, 40e6, adc_levels.EDGES)
    assert adc_levels.LEVEL_FUNCTION not in text
    assert "k == 0 ? 0.496582031 : " in text and "k == 7 ? -0.497558594 : 0}" in text
    with pytest.raises(adc_levels.RecordError):
        adc_levels.deck("header.spice", "cells.spice", 0, 40e6, adc_levels.EDGES[:7])


@pytest.mark.parametrize("code, ties", [(30, ["0", "vddd", "vddd", "vddd", "vddd"]),
                                        (1, ["vddd", "0", "0", "0", "0"])])
def test_trim_pins_follow_the_code_bit_by_bit(code, ties):
    text = adc_levels.deck("header.spice", "cells.spice", 0, 40e6, adc_levels.EDGES, trim=code)
    assert [f"rtrim{bit} trim{bit} {tie} 1k" in text for bit, tie in enumerate(ties)] == [True] * 5
    assert f"at TRIM = {code}" in text.splitlines()[0]


def test_trim_code_out_of_range_fails():
    with pytest.raises(adc_levels.RecordError, match="outside"):
        adc_levels.deck("header.spice", "cells.spice", 0, 40e6, trim=32)
