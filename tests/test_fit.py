import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import run_model  # noqa: E402

A1 = complex(-2.3, -3.4)
A3 = complex(-8.0, 60.0)
A5 = complex(-8e4, 2e6)


# made-up amplifier, no limiter
def envelope_lines(amplitude):
    return fit.limited_lines((A1, A3, A5), 1e9, 2.0, amplitude)


def test_coefficients_from_two_drives():
    drives = [fit.available_amplitude(-35), fit.available_amplitude(-20)]
    lines = [envelope_lines(drive) for drive in drives]
    a1, a3, a5 = fit.envelope_coefficients(drives, [line[0] for line in lines], [line[1] for line in lines])
    for found, known in ((a1, A1), (a3, A3), (a5, A5)):
        assert abs(found - known) < 0.01 * abs(known)


def test_coefficients_through_limiter():
    drives = [fit.available_amplitude(-35), fit.available_amplitude(-20)]
    lines = [fit.limited_lines((A1, A3, A5), 0.05, 3.0, drive) for drive in drives]
    a1, a3, a5 = fit.limited_coefficients(drives, [line[0] for line in lines], [line[1] for line in lines], 0.05, 3.0)
    for found, known in ((a1, A1), (a3, A3), (a5, A5)):
        assert abs(found - known) < 0.01 * abs(known)


def test_rf_window_phasors():
    # two sine tones of 1 mW through y = 4 v - 40 v^3 on the bench's time grid
    time = 30e-9 + np.arange(8000) * 2.5e-12
    amplitude = math.sqrt(8 * 100 * 1e-3 * 1e-3) / 2 * 2
    wave = amplitude * (np.sin(2 * np.pi * fit.TONE_LOW_HZ * time) + np.sin(2 * np.pi * fit.TONE_HIGH_HZ * time))
    output = 4 * wave - 40 * wave**3
    fundamental, intermod = fit.wave_phasors(time, output)
    volts = amplitude
    expected_fund = (4 * volts - 40 * 2.25 * volts**3) / math.sqrt(200)
    expected_im3 = -40 * 0.75 * volts**3 / math.sqrt(200)
    assert fundamental == pytest.approx(expected_fund, rel=1e-6)
    assert intermod == pytest.approx(expected_im3, rel=1e-6)


def test_odd_terms():
    voltage = np.linspace(-0.3, 0.3, 121)
    current = 0.06 * voltage - 0.5 * voltage**3 + 2.0 * voltage**5
    g1, g3, g5 = fit.odd_terms(voltage, current)
    assert g1 == pytest.approx(0.06, rel=1e-6)
    assert g3 == pytest.approx(-0.5, rel=1e-6)
    assert g5 == pytest.approx(2.0, rel=1e-4)


def test_code_coefficients_follow_gm3():
    terms = {code: (0.06, 0.01 * code, 0.0) for code in range(8)}
    sets = fit.code_coefficients((A1, A3, A5), terms, 10.0)
    k3 = 0.75 * A1 / 0.06 * 10.0**2
    assert sets[4] == (A1, A3, A5)
    assert sets[6][1] == pytest.approx(A3 + k3 * 0.02)
    assert sets[2][1] == pytest.approx(A3 - k3 * 0.02)


@pytest.mark.parametrize("model, transistor", [(29.6, 27.6), (25.6, 27.6)])
def test_oip3_error(model, transistor):
    assert run_model.oip3_error_db(model, transistor) == pytest.approx(2.0)


def test_model_output_parse():
    text = "model_oip3_dbm_3 = 27.1\nmodel_oip3_dbm_4 = 27.45\nsweep_done = 1\n"
    assert run_model.parse_model_output(text) == 27.45
    with pytest.raises(run_model.BenchError):
        run_model.parse_model_output("model_oip3_dbm_4 = 27.45\n")
    with pytest.raises(run_model.BenchError):
        run_model.parse_model_output("model_oip3_dbm_4 = nan\nsweep_done = 1\n")


def test_garbled_and_missing_inputs(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_params(CASES / "model_params_garbled.txt")
    with pytest.raises(fit.FitError):
        fit.read_params(tmp_path / "absent.txt")
    with pytest.raises(fit.FitError):
        fit.read_window(CASES / "model_window_garbled.txt")
    with pytest.raises(fit.FitError):
        fit.read_window(tmp_path / "absent.txt")


def test_sweep_dft_of_known_envelope(tmp_path):
    binary = tmp_path / "sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(CASES / "model_cubic.sv"),
                    str(ROOT / "model/sweep_tb.sv")], check=True, env=dict(os.environ, TMPDIR="/tmp"))
    sweep = tmp_path / "sweep.txt"
    result = subprocess.run(["vvp", "-n", str(binary), f"+sweep_out={sweep}"],
                            capture_output=True, text=True, check=True)
    assert "sweep_done = 1" in result.stdout

    rows = [line.split() for line in sweep.read_text().splitlines() if not line.startswith("#")]
    assert len(rows) == 9 * 31
    for set_name, pin, fund_dbm, im3_dbm, _ in rows:
        amplitude = math.sqrt(1e-3 * 10 ** (float(pin) / 10))
        fundamental = abs(2 * amplitude - 40 * 3 * amplitude**3)
        intermod = 40 * amplitude**3
        assert float(fund_dbm) == pytest.approx(10 * math.log10(fundamental**2 / 1e-3), abs=1e-4)
        assert float(im3_dbm) == pytest.approx(10 * math.log10(intermod**2 / 1e-3), abs=1e-4)
