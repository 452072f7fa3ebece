import os
import subprocess
import sys
from pathlib import Path

import pytest

from tafcyc import resamp_trim as trim, spice

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def synthetic_run():
    # gain 7.6 * 1.003**code, alpha 0.84, 1.0 mW from VDDA at 1.2 V
    return spice.parse_figures((CASES / "resamp_trim_log.txt").read_text())


def test_gain_from_points():
    assert trim.gain_from_points(0.323, -0.317, 0.04, -0.04) == pytest.approx(8.0)
    assert trim.gain_from_points(-0.317, 0.323, 0.04, -0.04) == pytest.approx(-8.0)
    with pytest.raises(trim.MeasurementError):
        trim.gain_from_points(0.3, 0.2, 0.04, 0.04)


def test_residue_sign_follows_the_plates():
    figures = {"botp_before_3_pos": 0.6825, "botn_before_3_pos": 0.5175,
               "botp_after_3_pos": 0.6625, "botn_after_3_pos": 0.5375}
    assert trim.residue_seen(figures, 3, "pos") == pytest.approx(0.04)


def test_best_code_and_steps():
    gains = [7.9, 7.97, 8.02, 8.06]
    assert trim.best_code(gains) == 2
    assert trim.best_code([7.99, 8.01]) == 0
    steps = trim.steps_pct([8.0, 8.024, 8.048072])
    assert steps == pytest.approx([0.3, 0.3], abs=1e-9)
    assert trim.is_monotonic(gains)
    assert not trim.is_monotonic([8.0, 8.02, 8.01])


def test_figures_from_a_known_run():
    figures = trim.figures_from_run(synthetic_run(), 1.2, 1.2, 0.6e-12, 27)
    assert figures["gain_code0"] == pytest.approx(7.6)
    assert figures["gain_code16"] == pytest.approx(7.6 * 1.003 ** 16)
    assert figures["code"] == 17
    assert figures["gain"] == pytest.approx(7.6 * 1.003 ** 17)
    assert figures["step_min_pct"] == pytest.approx(0.3, abs=1e-6)
    assert figures["step_max_pct"] == pytest.approx(0.3, abs=1e-6)
    assert figures["monotonic"] == 1
    assert figures["alpha"] == pytest.approx(0.84)
    assert figures["plate_step_mv"] == pytest.approx(80.0)
    assert figures["power_uw"] == pytest.approx(1000.0, rel=1e-5)


def test_coupling_ktc():
    # 2kT over the 0.714 pF gate node, 108 uV, referred back through alpha
    assert trim.coupling_ktc_uv(0.6e-12, 0.84, 27) == pytest.approx(128.2, rel=0.005)
    with pytest.raises(trim.MeasurementError):
        trim.coupling_ktc_uv(0.6e-12, 1.5, 27)


def test_garbled_and_short_runs_raise():
    garbled = spice.parse_figures((CASES / "resamp_trim_log_garbled.txt").read_text())
    with pytest.raises(trim.MeasurementError):
        trim.figures_from_run(garbled, 1.2, 1.2, 0.6e-12, 27)
    run = synthetic_run()
    run["outn_7_neg"] = float("nan")
    with pytest.raises(trim.MeasurementError, match="not a number"):
        trim.figures_from_run(run, 1.2, 1.2, 0.6e-12, 27)


def test_wrong_current_sign_raises():
    run = synthetic_run()
    run["idda"] = -run["idda"]
    with pytest.raises(trim.MeasurementError):
        trim.figures_from_run(run, 1.2, 1.2, 0.6e-12, 27)


def test_window_by_process():
    assert trim.window("ss") == pytest.approx((15.5, 17.0))
    assert trim.window("ff") == pytest.approx((14.3, 15.3))
    assert trim.window("sf") == trim.window("tt")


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
