import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import tones  # noqa: E402

SCRIPT = ROOT / "measure" / "tones.py"
CASES = ROOT / "tests" / "cases"
LOAD_OHM = 100.0
STEP_S = 5e-12
COUNT = round(tones.WINDOW_S / STEP_S)
TIME = np.arange(COUNT) * STEP_S


def amplitude_for(dbm):
    return math.sqrt(2 * LOAD_OHM * 1e-3 * 10 ** (dbm / 10))


def dbm(amplitude):
    return 10 * math.log10(amplitude**2 / (2 * LOAD_OHM) / 1e-3)


def cubic(amplitude, gain1, gain3):
    x = amplitude * (np.sin(2 * np.pi * tones.TONE_LOW_HZ * TIME) + np.sin(2 * np.pi * tones.TONE_HIGH_HZ * TIME))
    return gain1 * x + gain3 * x**3


def lines(fund, im3_lower, im3_upper):
    frequencies = [tones.TONE_LOW_HZ, tones.TONE_HIGH_HZ, tones.IM3_LOW_HZ, tones.IM3_HIGH_HZ]
    amplitudes = [fund, fund, im3_lower, im3_upper]
    return sum(a * np.cos(2 * np.pi * f * TIME + 0.3) for a, f in zip(amplitudes, frequencies))


def write_wrdata(path, samples, closed=True, header=False, start=50e-9):
    samples = list(samples)
    if closed:
        samples.append(samples[0])
    with open(path, "w") as stream:
        if header:
            stream.write(" time            v(outp,outn)   \n")
        for index, value in enumerate(samples):
            stream.write(f" {start + index * STEP_S:.8e}  {value:.8e} \n")


def write_case(folder, on_gain3=-40.0, off_gain3=-80.0, half_gain3=None):
    folder.mkdir(exist_ok=True)
    write_wrdata(folder / "tones_on.txt", cubic(amplitude_for(-25), 4, on_gain3))
    write_wrdata(folder / "tones_off.txt", cubic(amplitude_for(-25), 4, off_gain3))
    write_wrdata(folder / "tones_half.txt", cubic(amplitude_for(-25), 4, half_gain3 or on_gain3))
    write_wrdata(folder / "tones_low.txt", cubic(amplitude_for(-35), 4, on_gain3))
    return folder


def run(folder=None, env=None, mode="twotone"):
    command = [sys.executable, str(SCRIPT), mode, "--pin-dbm", "-25", "--load-ohm", "100"]
    if mode == "convergence":
        command += ["--pin-low-dbm", "-35"]
    if folder is not None:
        command += ["--dir", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def expected(gain1, gain3, pin_dbm):
    amplitude = amplitude_for(pin_dbm)
    fund = dbm(gain1 * amplitude + 9 / 4 * gain3 * amplitude**3)
    im3 = dbm(3 / 4 * abs(gain3) * amplitude**3)
    return {"gain": fund - pin_dbm, "fund": fund, "im3": im3, "oip3": fund + (fund - im3) / 2}


# closed-form cubic

def test_cubic_figures():
    on = cubic(amplitude_for(-25), 4, -40)
    off = cubic(amplitude_for(-25), 4, -80)
    result = tones.twotone_figures(on, off, -25, LOAD_OHM)

    want_on = expected(4, -40, -25)
    want_off = expected(4, -80, -25)
    assert result["gain_db"] == pytest.approx(want_on["gain"], abs=0.01)
    assert result["oip3_dbm"] == pytest.approx(want_on["oip3"], abs=0.01)
    assert result["imd3_improvement_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert result["oip3_off_dbm"] == pytest.approx(want_off["oip3"], abs=0.01)


def test_cubic_slope():
    on = cubic(amplitude_for(-25), 4, -40)
    low = cubic(amplitude_for(-35), 4, -40)
    result = tones.convergence_figures(on, on, low, -25, -35, LOAD_OHM)
    assert result["im3_slope_db"] == pytest.approx(30.0, abs=0.01)
    assert result["im3_slope_db"] == pytest.approx(expected(4, -40, -25)["im3"] - expected(4, -40, -35)["im3"], abs=0.01)
    assert result["im3_order"] == pytest.approx(3.0, abs=0.001)
    assert result["im3_convergence_db"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("step, half", [(1.0e-3, 1.2e-3), (1.2e-3, 1.0e-3)])
def test_half_step_difference_in_both_orders(step, half):
    result = tones.convergence_figures(
        lines(0.1, step, 0.2 * step), lines(0.1, half, 0.2 * half), lines(0.03, 1e-5, 1e-5), -25, -35, LOAD_OHM,
    )
    assert result["im3_convergence_db"] == pytest.approx(20 * math.log10(1.2), abs=1e-6)
    assert result["im3_on_dbm"] == pytest.approx(dbm(step), abs=1e-6)
    assert result["im3_half_dbm"] == pytest.approx(dbm(half), abs=1e-6)


def test_half_step_reads_the_larger_product():
    # the upper product is the larger one in the half-step window only
    result = tones.convergence_figures(
        lines(0.1, 1.0e-3, 0.5e-3), lines(0.1, 0.5e-3, 2.0e-3), lines(0.03, 1e-5, 1e-5), -25, -35, LOAD_OHM,
    )
    assert result["im3_convergence_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_oip3_matches_ideal_intercept_at_small_signal():
    gain1, gain3 = 4.0, -40.0
    on = cubic(amplitude_for(-60), gain1, gain3)
    result = tones.twotone_figures(on, on, -60, LOAD_OHM)
    intercept = gain1 * math.sqrt(4 / 3 * abs(gain1 / gain3))
    assert result["oip3_dbm"] == pytest.approx(dbm(intercept), abs=0.01)
    assert result["gain_db"] == pytest.approx(20 * math.log10(gain1), abs=0.01)


def test_expansive_cubic_raises_fundamental():
    result = tones.twotone_figures(cubic(amplitude_for(-25), 4, 40), cubic(amplitude_for(-25), 4, 40), -25, LOAD_OHM)
    assert result["gain_db"] == pytest.approx(expected(4, 40, -25)["gain"], abs=0.01)
    assert result["gain_db"] > 20 * math.log10(4) + 0.1


# worse IM3 product

@pytest.mark.parametrize("lower, upper", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_worse_im3_is_used(lower, upper):
    powers = tones.tone_powers(lines(0.1, lower, upper), LOAD_OHM)
    assert powers["im3"] == pytest.approx(dbm(3e-3), abs=1e-6)
    assert powers["im3_lower"] == pytest.approx(dbm(lower), abs=1e-6)
    assert powers["im3_upper"] == pytest.approx(dbm(upper), abs=1e-6)
    assert tones.oip3(powers) == pytest.approx(dbm(0.1) + (dbm(0.1) - dbm(3e-3)) / 2, abs=1e-6)


@pytest.mark.parametrize("lower, upper", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_im3_imbalance_in_both_orders(lower, upper, tmp_path):
    on = lines(0.1, lower, upper)
    off = lines(0.1, 10 * lower, 10 * upper)
    figures = tones.twotone_figures(on, off, -25, LOAD_OHM)
    assert figures["im3_imbalance_db"] == pytest.approx(20 * math.log10(3), abs=1e-6)
    assert figures["imd3_improvement_db"] == pytest.approx(20, abs=1e-6)


def test_line_amplitudes_are_exact():
    amplitudes = tones.line_amplitudes(lines(0.2, 0.01, 0.02) + 0.5, [2.35e9, 2.45e9, 2.25e9, 2.55e9])
    assert amplitudes == pytest.approx([0.2, 0.2, 0.01, 0.02], abs=1e-12)


def test_frequency_off_the_grid_fails():
    with pytest.raises(tones.MeasureError, match="whole number"):
        tones.line_amplitudes(lines(0.1, 0.01, 0.01), [2.4e9 + 10e6])


def test_frequency_above_nyquist_fails():
    with pytest.raises(tones.MeasureError, match="Nyquist"):
        tones.line_amplitudes(np.zeros(80), [2.35e9])


# command line

def test_command_line_improvement_sign(tmp_path):
    result, figures = run(write_case(tmp_path / "helps"))
    assert result.returncode == 0, result.stderr
    assert figures["imd3_improvement_db"] == pytest.approx(20 * math.log10(2), abs=0.01)

    result, figures = run(write_case(tmp_path / "hurts", on_gain3=-80, off_gain3=-40))
    assert result.returncode == 0, result.stderr
    assert figures["imd3_improvement_db"] == pytest.approx(-20 * math.log10(2), abs=0.01)


def test_command_line_uses_signoff_dir(tmp_path):
    write_case(tmp_path)
    result, figures = run(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert figures["gain_db"] == pytest.approx(expected(4, -40, -25)["gain"], abs=0.01)


def test_half_open_window_and_header_are_read(tmp_path):
    samples = cubic(amplitude_for(-25), 4, -40)
    write_wrdata(tmp_path / "open.txt", samples, closed=False)
    write_wrdata(tmp_path / "named.txt", samples, header=True)
    assert np.allclose(tones.read_window(tmp_path / "open.txt"), samples, atol=1e-8)
    assert np.allclose(tones.read_window(tmp_path / "named.txt"), samples, atol=1e-8)


def test_first_value_column_is_used(tmp_path):
    samples = cubic(amplitude_for(-25), 4, -40)
    with open(tmp_path / "pairs.txt", "w") as stream:
        for index, value in enumerate(samples):
            time = 50e-9 + index * STEP_S
            stream.write(f" {time:.8e}  {value:.8e}  {time:.8e}  {-3 * value:.8e} \n")
    assert np.allclose(tones.read_window(tmp_path / "pairs.txt"), samples, atol=1e-8)


def test_ngspice_written_case():
    result, figures = run(CASES / "cubic")
    assert result.returncode == 0, result.stderr
    want_on = expected(4, -40, -25)
    assert figures["gain_db"] == pytest.approx(want_on["gain"], abs=0.01)
    assert figures["oip3_dbm"] == pytest.approx(want_on["oip3"], abs=0.01)
    assert figures["imd3_improvement_db"] == pytest.approx(20 * math.log10(2), abs=0.01)

    result, figures = run(CASES / "cubic", mode="convergence")
    assert result.returncode == 0, result.stderr
    assert figures["im3_slope_db"] == pytest.approx(30.0, abs=0.01)
    assert figures["im3_convergence_db"] < 0.01


# failures

def truncate(path):
    path.write_text("")


def garble(path):
    lines = path.read_text().splitlines()
    lines[100] = " 5.0500000e-08  0.0123x45 "
    path.write_text("\n".join(lines) + "\n")


def put_nan(path):
    lines = path.read_text().splitlines()
    lines[200] = lines[200].split()[0] + "  nan"
    path.write_text("\n".join(lines) + "\n")


def shorten(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-40]) + "\n")


def lengthen(path):
    lines = path.read_text().splitlines()
    last = float(lines[-1].split()[0])
    extra = [f" {last + index * STEP_S:.8e}  0.0 " for index in range(1, 40)]
    path.write_text("\n".join(lines + extra) + "\n")


def unevenly_step(path):
    lines = path.read_text().splitlines()
    time, value = lines[300].split()
    lines[300] = f" {float(time) + 0.4 * STEP_S:.8e}  {value}"
    path.write_text("\n".join(lines) + "\n")


def drop_column(path):
    lines = path.read_text().splitlines()
    lines[10] = lines[10].split()[0]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize(
    "damage",
    [Path.unlink, truncate, garble, put_nan, shorten, lengthen, unevenly_step, drop_column],
)
@pytest.mark.parametrize(
    "mode, name",
    [("twotone", "tones_on.txt"), ("twotone", "tones_off.txt"), ("convergence", "tones_half.txt"), ("convergence", "tones_low.txt")],
)
def test_damaged_file_fails_without_figures(tmp_path, damage, mode, name):
    write_case(tmp_path)
    damage(tmp_path / name)
    result, figures = run(tmp_path, mode=mode)
    assert result.returncode != 0
    assert figures == {}
    assert name in result.stderr


def test_no_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result, figures = run(env=env)
    assert result.returncode != 0
    assert figures == {}
    assert "SIGNOFF_DIR" in result.stderr


def test_convergence_needs_the_low_drive():
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "convergence", "--pin-dbm", "-25", "--load-ohm", "100", "--dir", str(CASES / "cubic")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "pin-low-dbm" in result.stderr


def test_unknown_mode_fails():
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "threetone", "--pin-dbm", "-25", "--load-ohm", "100", "--dir", str(CASES / "cubic")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode != 0
