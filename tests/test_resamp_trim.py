import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from tafcyc import resamp_trim as trim, spice

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def read_runs(name):
    """Blocks of 'name = number' lines, one per '* run NAME' header."""
    runs, current = {}, None
    for line in (CASES / name).read_text().splitlines():
        if line.startswith("* run "):
            current = line.split()[2]
            runs[current] = []
        elif current:
            runs[current].append(line)
    return {name: spice.parse_figures("\n".join(lines)) for name, lines in runs.items()}


def run_params():
    return dict(trim.run_list())


def known_figures(runs=None):
    runs = read_runs("resamp_trim_runs.txt") if runs is None else runs
    return trim.figures_from_runs(runs, run_params(), 1.2, 1.2, 0.6e-12, 27)


def test_gain_from_a_run():
    figures = {"plate_release": 0.041, "plate_end": 0.001, "held_end": 0.32}
    assert trim.run_gain(figures) == pytest.approx(8.0)
    swapped = {"plate_release": 0.001, "plate_end": 0.041, "held_end": 0.32}
    assert trim.run_gain(swapped) == pytest.approx(-8.0)
    with pytest.raises(trim.MeasurementError):
        trim.run_gain({"plate_release": 0.04, "plate_end": 0.04, "held_end": 0.32})


def test_slope_gain_cancels_the_output_offset():
    positive = {"plate_release": 0.041, "plate_end": 0.001, "held_end": 8.0 * 0.04 + 0.009}
    negative = {"plate_release": -0.039, "plate_end": 0.001, "held_end": -8.0 * 0.04 + 0.009}
    gain, offset = trim.code_gain(positive, negative)
    assert gain == pytest.approx(8.0)
    assert offset == pytest.approx(0.009)
    # one run alone reads the offset as 2.8 % of gain
    assert trim.run_gain(positive) == pytest.approx(8.225)
    with pytest.raises(trim.MeasurementError):
        trim.code_gain(negative, positive)


def test_coupling_factor():
    figures = {"gate_release": 0.0, "gate_end": -0.032, "plate_release": 0.04, "plate_end": 0.0}
    assert trim.coupling_factor(figures) == pytest.approx(0.8)
    figures["gate_end"] = 0.032
    assert trim.coupling_factor(figures) == pytest.approx(-0.8)


def test_best_code_and_steps():
    gains = [7.9, 7.97, 8.02, 8.06]
    assert trim.best_code(gains) == 2
    assert trim.best_code([7.99, 8.01]) == 0
    steps = trim.steps_pct([8.0, 8.024, 8.048072])
    assert steps == pytest.approx([0.3, 0.3], abs=1e-9)
    assert trim.is_monotonic(gains)
    assert not trim.is_monotonic([8.0, 8.02, 8.01])


def test_settling_figures():
    final = 0.3
    early = final * (1 - math.exp(-2.5))
    late = final * (1 - math.exp(-4.5))
    assert trim.time_constant_ns(early, late, final) == pytest.approx(1.0)
    assert trim.settled_fraction(0.2997, 0.3) == pytest.approx(0.999)
    with pytest.raises(trim.MeasurementError):
        trim.time_constant_ns(late, early, final)
    with pytest.raises(trim.MeasurementError):
        trim.time_constant_ns(early, late, -final)
    with pytest.raises(trim.MeasurementError):
        trim.settled_fraction(0.3, 0.0)


def test_leftover_and_previous_step():
    assert trim.leftover_ppm(2e-6, 0.5) == pytest.approx(4.0)
    assert trim.leftover_ppm(-2e-6, -0.5) == pytest.approx(4.0)
    with pytest.raises(trim.MeasurementError):
        trim.leftover_ppm(2e-6, 0.0)
    assert trim.previous_vsh(0.04) == pytest.approx(-0.46)
    assert trim.previous_vsh(-0.2) == pytest.approx(0.3)


def test_figures_from_known_runs():
    figures = known_figures()
    assert figures["gain_code0"] == pytest.approx(7.6)
    assert figures["gain_code16"] == pytest.approx(7.6 * 1.003 ** 16)
    assert figures["untrimmed_error_pct"] == pytest.approx(100 * (7.6 * 1.003 ** 16 / 8 - 1))
    assert figures["code"] == 17
    assert figures["gain"] == pytest.approx(7.6 * 1.003 ** 17)
    assert figures["step_min_pct"] == pytest.approx(0.3, abs=1e-6)
    assert figures["step_max_pct"] == pytest.approx(0.3, abs=1e-6)
    assert figures["monotonic"] == 1
    assert figures["alpha"] == pytest.approx(0.8)
    assert figures["power_uw"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["settled_min"] == pytest.approx(0.9995)
    assert figures["settled_level_m7"] == pytest.approx(0.9995)
    assert figures["tau_ns"] == pytest.approx(1.2)
    assert figures["headroom_mv"] == pytest.approx(-170.0)
    assert figures["headroom_input_mv"] == pytest.approx(-20.0)
    assert figures["plate_lag_uv"] == pytest.approx(4.0)
    # 2 uV over the 0.5 V steps, 3 uV over the plate run's 0.6 V step
    assert figures["gate_left_ppm"] == pytest.approx(5.0)
    assert figures["plate_gate_left_ppm"] == pytest.approx(5.0)
    assert figures["hold_peak_mv"] == pytest.approx(200.0)
    assert figures["offset_code16_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("level", [-7, 7])
def test_worst_level_wins_in_either_place(level):
    runs = read_runs("resamp_trim_runs.txt")
    runs[f"settle{level:+d}"]["out_edge"] = 0.99 * runs[f"settle{level:+d}"]["out_final"]
    final = runs[f"settle{level:+d}"]["out_final"]
    runs[f"settle{level:+d}"]["out_t1"] = final * (1 - math.exp(-2.5 / 2.0))
    runs[f"settle{level:+d}"]["out_t2"] = final * (1 - math.exp(-4.5 / 2.0))
    runs[f"settle{level:+d}"]["gate_release"] = 5e-5
    figures = known_figures(runs)
    assert figures["settled_min"] == pytest.approx(0.99)
    assert figures["tau_ns"] == pytest.approx(2.0)
    assert figures["gate_left_ppm"] == pytest.approx(100.0)


@pytest.mark.parametrize("device", ["tail", "cascode"])
def test_least_headroom_wins(device):
    runs = read_runs("resamp_trim_runs.txt")
    runs["headroom"][f"{device}_vds"] = runs["headroom"][f"{device}_vdss"] - 0.3
    assert known_figures(runs)["headroom_mv"] == pytest.approx(-300.0)


def test_garbled_and_short_runs_raise():
    with pytest.raises(trim.MeasurementError):
        known_figures(read_runs("resamp_trim_runs_garbled.txt"))
    runs = read_runs("resamp_trim_runs.txt")
    runs["code07"]["held_end"] = float("nan")
    with pytest.raises(trim.MeasurementError, match="not a number"):
        known_figures(runs)
    runs = read_runs("resamp_trim_runs.txt")
    del runs["plate"]
    with pytest.raises(trim.MeasurementError, match="no run plate"):
        known_figures(runs)


def test_wrong_current_sign_raises():
    runs = read_runs("resamp_trim_runs.txt")
    runs["code16"]["idda"] = -runs["code16"]["idda"]
    with pytest.raises(trim.MeasurementError):
        known_figures(runs)


def test_window_by_process():
    assert trim.window("ss") == pytest.approx((15.5, 17.4))
    assert trim.window("ff") == pytest.approx((14.3, 15.3))
    assert trim.window("sf") == trim.window("tt")


def test_deck_takes_the_run_parameters_last():
    text = trim.deck("title\nR1 a 0 1k\n.param code = 16\n.end\n", "h.spice", "n.spice", {"code": 3})
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include h.spice", ".include n.spice"]
    assert lines.index(".param code = 3") > lines.index(".param code = 16")
    assert lines[-1] == ".end"
    with pytest.raises(trim.MeasurementError):
        trim.deck("title\nR1 a 0 1k\n", "h.spice", "n.spice", {})


def test_bench_deck_is_plain():
    text = trim.DECK.read_text()
    assert text.splitlines()[0].startswith("resamp_trim:")
    assert "\n.end" in text and ".include" not in text


def test_coupling_ktc():
    # 2kT over the 0.75 pF gate node, 105 uV, referred back through alpha
    assert trim.coupling_ktc_uv(0.6e-12, 0.8, 27) == pytest.approx(131.3, rel=0.005)
    with pytest.raises(trim.MeasurementError):
        trim.coupling_ktc_uv(0.6e-12, 1.5, 27)


def test_coupling_cap_from_netlist():
    text = "XCCN GN BOTN cap_cmim w=1u l=1u\nXCCP GP BOTP cap_cmim w=20u l=20u\n"
    assert trim.cap_from_netlist(text) == pytest.approx(0.6e-12)
    with pytest.raises(trim.MeasurementError):
        trim.cap_from_netlist("XCCN GN BOTN cap_cmim w=1u l=1u\n")


def test_command_fails_without_signoff_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", "tafcyc.resamp_trim"], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


EXTRACTED = """* extracted
.subckt other A B
X1 dp gp sp sp sg13_lv_pmos w=1u l=1u
.ends other
.subckt resamp VSHP BOTP OUTP VSS
X0 sp gp dp sp sg13_lv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X7 dp gp sp sp sg13_lv_pmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0
X12 sp pq VDDA VDDA sg13_lv_pmos w=5u l=0.3u pre_layout=0
X13 OUTP vcas dp dp sg13_lv_pmos w=2.5u l=0.13u pre_layout=0
X65 gp BOTP cap_cmim l=20u w=10u
.ends resamp
"""


def test_extracted_coupling_cap_by_its_plates():
    assert trim.cap_from_netlist(EXTRACTED) == pytest.approx(0.3e-12)
    with pytest.raises(trim.MeasurementError):
        trim.cap_from_netlist(EXTRACTED.replace("X65 gp BOTP", "X65 gn BOTN"))


def test_probes_follow_the_extracted_fingers():
    assert trim.probed_device(EXTRACTED, "XMIP", ("DP", "GP", "SP")) == "x7"
    assert trim.probed_device("XMIP DP GP SP SP sg13_lv_pmos w=80u\n", "XMIP", ("DP", "GP", "SP")) == "xmip"
    deck = trim.probe_deck(trim.DECK.read_text(), EXTRACTED)
    assert "@n.xdut.x12.nsg13_lv_pmos[vds]" in deck
    assert "@n.xdut.x7.nsg13_lv_pmos[vdss]" in deck
    assert "@n.xdut.x13.nsg13_lv_pmos[vds]" in deck
    assert "xdut.xmip." not in deck
    with pytest.raises(trim.MeasurementError, match="XMCP"):
        trim.probe_deck(trim.DECK.read_text(), EXTRACTED.replace("X13 OUTP", "X13 OUTN"))
    with pytest.raises(trim.MeasurementError, match="does not probe"):
        trim.probe_deck("title\n.end\n", EXTRACTED)


def test_search_finds_the_best_code_from_a_few():
    every = {code: 7.62 * math.exp(0.0045 * code - 0.00004 * code ** 2) for code in range(32)}
    asked = []

    def gains_for(codes):
        asked.extend(codes)
        return {code: every[code] for code in codes}

    code, gains = trim.search_best(gains_for)
    assert code == min(every, key=lambda c: abs(every[c] - 8.0))
    assert len(asked) == len(set(asked)) <= 8
    assert all(gains[c] == every[c] for c in gains)


def test_search_stops_at_either_end():
    assert trim.search_best(lambda codes: {c: 7.0 + 0.01 * c for c in codes})[0] == 31
    assert trim.search_best(lambda codes: {c: 9.0 + 0.01 * c for c in codes})[0] == 0
