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


# made-up amplifier with a strong limiter, which is idle up to the clamp
def envelope_lines(amplitude):
    return fit.model_lines((A1, A3, A5), 0.02, 1.5, amplitude, fit.clamp_power())


def test_coefficients_from_two_drives():
    drives = [fit.available_amplitude(-35), fit.available_amplitude(-20)]
    lines = [envelope_lines(drive) for drive in drives]
    a1, a3, a5 = fit.envelope_coefficients(drives, [line[0] for line in lines], [line[1] for line in lines])
    for found, known in ((a1, A1), (a3, A3), (a5, A5)):
        assert abs(found - known) < 1e-6 * abs(known)


def test_limiter_acts_above_clamp_only():
    for pin in (-35, -25, -20):
        amplitude = fit.available_amplitude(pin)
        assert envelope_lines(amplitude) == pytest.approx(fit.two_tone_lines(A1, A3, A5, amplitude), rel=1e-9)
    amplitude = fit.available_amplitude(-10)
    tone, _ = envelope_lines(amplitude)
    assert abs(tone) < 0.9 * abs(fit.two_tone_lines(A1, A3, A5, amplitude)[0])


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


def test_window_figures():
    # the same two tones as above: -40 v^3 gives IM3 lines of 30 v^3 each
    time = 30e-9 + np.arange(8000) * 2.5e-12
    volts = math.sqrt(8 * 100 * 1e-3 * 1e-3) / 2 * 2
    wave = volts * (np.sin(2 * np.pi * fit.TONE_LOW_HZ * time) + np.sin(2 * np.pi * fit.TONE_HIGH_HZ * time))
    tone, intermod, oip3 = fit.window_figures(time, 4 * wave - 40 * wave**3)
    expected_tone = 10 * math.log10((4 * volts - 90 * volts**3) ** 2 / 200 / 1e-3)
    expected_im3 = 10 * math.log10((30 * volts**3) ** 2 / 200 / 1e-3)
    assert tone == pytest.approx(expected_tone, abs=1e-6)
    assert intermod == pytest.approx(expected_im3, abs=1e-6)
    assert oip3 == pytest.approx(expected_tone + (expected_tone - expected_im3) / 2, abs=1e-6)


# other codes

SET_0 = (complex(4.0, -1.0), complex(-20.0, 80.0), complex(1e5, 3e6))
SET_4 = (complex(4.4, -0.6), complex(-8.0, 60.0), complex(-8e4, 2e6))
SET_7 = (complex(4.7, -0.3), complex(10.0, 30.0), complex(-2e5, 5e5))


def test_interpolation_linear_in_code():
    sets = fit.interpolate_codes({7: SET_7, 0: SET_0, 4: SET_4}, {code: float(code) for code in range(8)})
    for found, low, high in zip(sets[2], SET_0, SET_4):
        assert found == pytest.approx((low + high) / 2, rel=1e-12)
    for found, low, high in zip(sets[5], SET_4, SET_7):
        assert found == pytest.approx(low + (high - low) / 3, rel=1e-12)
    for code, known in ((0, SET_0), (4, SET_4), (7, SET_7)):
        assert sets[code] == pytest.approx(known, rel=1e-12)


def test_interpolation_against_vb_aux():
    # unequal steps: code 1 sits a quarter of the way from code 0 to code 4
    place = {0: 0.40, 1: 0.41, 2: 0.44, 3: 0.47, 4: 0.48, 5: 0.52, 6: 0.53, 7: 0.54}
    sets = fit.interpolate_codes({0: SET_0, 4: SET_4, 7: SET_7}, place)
    for found, low, high in zip(sets[1], SET_0, SET_4):
        assert found == pytest.approx(low + 0.125 * (high - low), rel=1e-12)
    for found, low, high in zip(sets[6], SET_4, SET_7):
        assert found == pytest.approx(low + (5 / 6) * (high - low), rel=1e-12)


def test_interpolation_needs_ordered_codes():
    with pytest.raises(fit.FitError):
        fit.interpolate_codes({4: SET_4}, {code: float(code) for code in range(8)})
    with pytest.raises(fit.FitError):
        fit.interpolate_codes({0: SET_0, 4: SET_4}, {0: 0.5, 4: 0.5})


# compression

def stepped_tone(output_watts):
    """Stepped 2.4 GHz tone on the compression deck's time grid into the 100 ohm load."""
    time = np.arange(0, fit.COMPRESSION_SETTLE_S + fit.COMPRESSION_LEVELS * fit.COMPRESSION_LEVEL_S, 5e-12)
    level = np.clip(((time - fit.COMPRESSION_SETTLE_S) // fit.COMPRESSION_LEVEL_S).astype(int), 0,
                    fit.COMPRESSION_LEVELS - 1)
    volts = np.sqrt(2 * fit.LOAD_OHM * np.asarray(output_watts))[level]
    return time, volts * np.sin(2 * np.pi * fit.COMPRESSION_HZ * time + 0.3)


def test_compression_levels_known_load():
    output_watts = 1e-4 * 1.3 ** np.arange(fit.COMPRESSION_LEVELS)
    inputs, outputs = fit.compression_levels(*stepped_tone(output_watts))
    pin = fit.COMPRESSION_START_DBM + fit.COMPRESSION_STEP_DB * np.arange(fit.COMPRESSION_LEVELS)
    assert inputs == pytest.approx(np.sqrt(1e-3 * 10 ** (pin / 10)), rel=1e-9)
    assert outputs**2 == pytest.approx(output_watts, rel=1e-3)


@pytest.mark.parametrize("sat_amp, sat_order", [(0.06, 1.4), (0.04, 4.3)])
def test_compression_fit_recovers_rapp(sat_amp, sat_order):
    pin = fit.COMPRESSION_START_DBM + fit.COMPRESSION_STEP_DB * np.arange(fit.COMPRESSION_LEVELS)
    inputs = np.sqrt(1e-3 * 10 ** (pin / 10))
    outputs = fit.single_tone_output((4.0, -20.0, 0.0), sat_amp, sat_order, inputs, fit.clamp_power())
    found_amp, found_order = fit.fit_compression(inputs, outputs, (4.0, -20.0, 0.0), fit.clamp_power())
    assert found_order == pytest.approx(sat_order, abs=0.02)
    assert found_amp == pytest.approx(sat_amp, rel=0.005)


def test_clamp_keeps_single_tone_rising():
    # a3 and a5 of this set take the free gain near zero at +10 dBm and up again
    coefficients = (4.0, -600.0, 2.5e4)
    inputs = np.sqrt(1e-3 * 10 ** (np.arange(-40, 13.01, 0.5) / 10))
    free = np.abs(fit.polynomial_gain(coefficients, inputs**2) * inputs)
    held = fit.single_tone_output(coefficients, 0.06, 2.0, inputs, fit.clamp_power())
    assert np.any(np.diff(free) < 0)
    assert np.all(np.diff(held) > 0)
    assert fit.clamp_power() == pytest.approx(4e-5)


def test_compression_input_checked():
    with pytest.raises(fit.FitError):
        fit.fit_compression([0.01, 0.02, 0.03], [0.04, 0.08, 0.1], (4.0, 0.0, 0.0), 1e-5)
    with pytest.raises(fit.FitError):
        fit.fit_compression([0.01, 0.02, 0.03, 0.04], [0.04, 0.08, 0.0, 0.1], (4.0, 0.0, 0.0), 1e-5)
    with pytest.raises(fit.FitError):
        fit.fit_compression([0.001, 0.002, 0.003, 0.004], [0.004, 0.008, 0.012, 0.016], (4.0, 0.0, 0.0), 1e-4)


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


def compile_sweep(tmp_path, model):
    binary = tmp_path / "sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(model), str(ROOT / "model/sweep_tb.sv")],
                   check=True, env=dict(os.environ, TMPDIR="/tmp"))
    return binary


def run_sweep(tmp_path, binary, *plusargs):
    sweep, single = tmp_path / "sweep.txt", tmp_path / "single.txt"
    result = subprocess.run(["vvp", "-n", str(binary), f"+sweep_out={sweep}", f"+single_out={single}", *plusargs],
                            capture_output=True, text=True, check=True)
    assert "sweep_done = 1" in result.stdout
    return result.stdout, sweep, single


def test_sweep_dft_of_known_envelope(tmp_path):
    _, sweep, single = run_sweep(tmp_path, compile_sweep(tmp_path, CASES / "model_cubic.sv"))

    rows = [line.split() for line in sweep.read_text().splitlines() if not line.startswith("#")]
    assert len(rows) == 9 * 31
    for set_name, pin, fund_dbm, im3_dbm, _ in rows:
        amplitude = math.sqrt(1e-3 * 10 ** (float(pin) / 10))
        fundamental = abs(2 * amplitude - 40 * 3 * amplitude**3)
        intermod = 40 * amplitude**3
        assert float(fund_dbm) == pytest.approx(10 * math.log10(fundamental**2 / 1e-3), abs=1e-4)
        assert float(im3_dbm) == pytest.approx(10 * math.log10(intermod**2 / 1e-3), abs=1e-4)

    sets = run_model.read_single(single)
    assert sorted(sets) == sorted([str(code) for code in range(8)] + ["off"])
    for rows in sets.values():
        assert len(rows) == 101
        amplitude = np.sqrt(1e-3 * 10 ** (rows[:, 0] / 10))
        expected = 10 * np.log10((2 * amplitude - 40 * amplitude**3) ** 2 / 1e-3)
        assert rows[:, 1] == pytest.approx(expected, abs=1e-4)


# model bench figures

def test_p1db_of_rapp_curve():
    # 12 dB of gain into a Rapp limiter of order 2 saturating at 0.06 sqrt(W)
    pin = np.arange(-20, 10.01, 0.25)
    output = fit.rapp(4.0 * np.sqrt(1e-3 * 10 ** (pin / 10)), 0.06, 2.0)
    expected = 20 * np.log10(0.06 * (10 ** 0.2 - 1) ** 0.25 * 10 ** (-1 / 20)) + 30
    found = run_model.output_p1db_dbm(pin, 20 * np.log10(output) + 30)
    assert found == pytest.approx(expected, abs=0.01)
    with pytest.raises(run_model.BenchError):
        run_model.output_p1db_dbm(pin[:20], 20 * np.log10(output[:20]) + 30)


def test_output_rises():
    assert run_model.output_rises([1.0, 2.0, 2.0, 3.0]) == 1
    assert run_model.output_rises([1.0, 3.0, 2.0, 4.0]) == 0
    assert run_model.output_rises([4.0, 3.0]) == 0
    with pytest.raises(run_model.BenchError):
        run_model.output_rises([1.0])


def test_single_sweep_garbled(tmp_path):
    with pytest.raises(run_model.BenchError):
        run_model.read_single(CASES / "model_single_garbled.txt")
    with pytest.raises(run_model.BenchError):
        run_model.read_single(tmp_path / "absent.txt")


def test_model_compression_on_synthetic_set(tmp_path):
    params = CASES / "model_params_synthetic.txt"
    binary = compile_sweep(tmp_path, ROOT / "model/qualinea_model.sv")
    _, _, single = run_sweep(tmp_path, binary, f"+model_params={params}")
    model_p1db, monotonic = run_model.model_compression(run_model.read_single(single), -20.0)
    assert monotonic == 1

    values = fit.read_params(params)
    coefficients = (values["a1_re_4"], values["a3_re_4"], values["a5_re_4"])
    pin = np.arange(-20, 10.01, 0.5)
    output = fit.single_tone_output(coefficients, values["sat_amp"], values["sat_order"],
                                    np.sqrt(1e-3 * 10 ** (pin / 10)), values["clamp_power_w"])
    assert model_p1db == pytest.approx(run_model.output_p1db_dbm(pin, 20 * np.log10(output) + 30), abs=0.01)

    # the same set without its clamp turns down near +10 dBm
    free = tmp_path / "free.txt"
    free.write_text("".join((line if not line.startswith("clamp_power_w") else "clamp_power_w 1e30") + "\n"
                            for line in params.read_text().splitlines()))
    _, _, single = run_sweep(tmp_path, binary, f"+model_params={free}")
    assert run_model.model_compression(run_model.read_single(single), -20.0)[1] == 0
