import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import phasor  # noqa: E402
import tones  # noqa: E402

SCRIPT = ROOT / "measure" / "phasor.py"
LOAD_OHM = 100.0
STEP_S = 2.5e-12
COUNT = round(tones.WINDOW_S / STEP_S)
START_S = 30e-9


def dbm(amplitude):
    return 10 * math.log10(amplitude**2 / (2 * LOAD_OHM) / 1e-3)


def window(im3_low, im3_high, tone=0.2, phase_low=0.7, phase_high=-1.1, start=START_S):
    """Two tones and two IM3 lines, each IM3 given as its phasor referred to the tones."""
    time = start + np.arange(COUNT) * STEP_S
    lines = [
        (tones.TONE_LOW_HZ, tone, phase_low),
        (tones.TONE_HIGH_HZ, tone, phase_high),
        (tones.IM3_LOW_HZ, abs(im3_low), cmath.phase(im3_low) + 2 * phase_low - phase_high),
        (tones.IM3_HIGH_HZ, abs(im3_high), cmath.phase(im3_high) + 2 * phase_high - phase_low),
    ]
    return sum(amplitude * np.cos(2 * np.pi * frequency * time + phase) for frequency, amplitude, phase in lines)


def polar(amplitude, degrees):
    return amplitude * cmath.exp(1j * math.radians(degrees))


def write_wrdata(path, samples, start=START_S):
    samples = list(samples) + [samples[0]]
    with open(path, "w") as stream:
        for index, value in enumerate(samples):
            stream.write(f" {start + index * STEP_S:.8e}  {value:.8e} \n")


def run(folder, mode="windows"):
    command = [sys.executable, str(SCRIPT), mode, "--dir", str(folder)]
    if mode == "windows":
        command += ["--pin-dbm", "-25", "--load-ohm", "100"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def write_case(folder, main, on_by_code):
    folder.mkdir(exist_ok=True)
    write_wrdata(folder / "phasor_off.txt", window(*main))
    for code, (low, high) in on_by_code.items():
        write_wrdata(folder / f"phasor_on_code{code}.txt", window(low, high))
    return folder


# referred phase

def test_known_phasors_both_products():
    found = phasor.window_phasors(window(polar(1e-3, 50), polar(2e-3, -120)))
    assert abs(found["low"]) == pytest.approx(1e-3, rel=1e-6)
    assert abs(found["high"]) == pytest.approx(2e-3, rel=1e-6)
    assert phasor.degrees(found["low"]) == pytest.approx(50, abs=1e-4)
    assert phasor.degrees(found["high"]) == pytest.approx(-120, abs=1e-4)


@pytest.mark.parametrize("shift", [1.234e-12, 0.1e-9, 3.3e-9])
def test_time_shift_leaves_referred_phase(shift):
    early = phasor.window_phasors(window(polar(1e-3, 50), polar(2e-3, -120)))
    late = phasor.window_phasors(window(polar(1e-3, 50), polar(2e-3, -120), start=START_S + shift))
    assert cmath.phase(late["tone_low"]) != pytest.approx(cmath.phase(early["tone_low"]), abs=1e-3)
    assert late["low"] == pytest.approx(early["low"], abs=1e-9)
    assert late["high"] == pytest.approx(early["high"], abs=1e-9)


@pytest.mark.parametrize("phase_low, phase_high", [(0.0, 0.0), (0.7, -1.1), (-2.0, 2.9)])
def test_tone_phases_leave_referred_phase(phase_low, phase_high):
    found = phasor.window_phasors(window(polar(1e-3, 50), polar(2e-3, -120), phase_low=phase_low, phase_high=phase_high))
    assert phasor.degrees(found["low"]) == pytest.approx(50, abs=1e-4)
    assert phasor.degrees(found["high"]) == pytest.approx(-120, abs=1e-4)


@pytest.mark.parametrize("gain3, degrees", [(-40.0, 180.0), (40.0, 0.0)])
def test_compressive_cubic_reads_opposite_phase(gain3, degrees):
    amplitude = 0.01
    time = START_S + np.arange(COUNT) * STEP_S
    x = amplitude * (np.cos(2 * np.pi * tones.TONE_LOW_HZ * time + 0.4) + np.cos(2 * np.pi * tones.TONE_HIGH_HZ * time - 1.3))
    found = phasor.window_phasors(4 * x + gain3 * x**3)
    for product in phasor.PRODUCTS:
        assert abs(found[product]) == pytest.approx(0.75 * abs(gain3) * amplitude**3, rel=1e-6)
        offset = (phasor.degrees(found[product]) - degrees + 180) % 360 - 180
        assert offset == pytest.approx(0, abs=1e-4)


def test_zero_tone_fails():
    with pytest.raises(tones.MeasureError, match="fundamental is not above"):
        phasor.window_phasors(window(polar(1e-3, 50), polar(1e-3, 50), tone=0.0))


# auxiliary contribution

def test_aux_contribution_is_the_complex_difference():
    main = (polar(2e-3, 170), polar(1e-3, -160))
    aux = (polar(1.5e-3, -30), polar(0.8e-3, 40))
    on = (main[0] + aux[0], main[1] + aux[1])
    figures = phasor.study_figures(window(*main), {4: window(*on)}, -25, LOAD_OHM)

    assert figures["im3_main_low_dbm"] == pytest.approx(dbm(2e-3), abs=1e-4)
    assert figures["im3_main_high_dbm"] == pytest.approx(dbm(1e-3), abs=1e-4)
    assert figures["im3_main_low_deg"] == pytest.approx(170, abs=1e-3)
    assert figures["im3_main_high_deg"] == pytest.approx(-160, abs=1e-3)
    assert figures["aux_low_dbm_code4"] == pytest.approx(dbm(1.5e-3), abs=1e-4)
    assert figures["aux_high_dbm_code4"] == pytest.approx(dbm(0.8e-3), abs=1e-4)
    assert figures["aux_low_deg_code4"] == pytest.approx(-30, abs=1e-3)
    assert figures["aux_high_deg_code4"] == pytest.approx(40, abs=1e-3)
    assert figures["im3_on_low_dbm_code4"] == pytest.approx(dbm(abs(on[0])), abs=1e-4)
    assert figures["im3_on_high_deg_code4"] == pytest.approx(math.degrees(cmath.phase(on[1])), abs=1e-3)
    assert figures["improvement_low_db_code4"] == pytest.approx(20 * math.log10(2e-3 / abs(on[0])), abs=1e-4)
    assert figures["aux_ratio_low_db_code4"] == pytest.approx(20 * math.log10(0.75), abs=1e-4)
    assert figures["rotation_low_deg_code4"] == pytest.approx(-20, abs=1e-3)
    assert figures["rotation_high_deg_code4"] == pytest.approx(20, abs=1e-3)
    assert figures["gain_db_code4"] == pytest.approx(dbm(0.2) + 25, abs=1e-4)


def test_exact_cancellation_has_no_rotation():
    main = (polar(2e-3, 170), polar(1e-3, -160))
    on = (polar(0.2e-3, 170), polar(0.1e-3, -160))
    figures = phasor.study_figures(window(*main), {0: window(*on)}, -25, LOAD_OHM)
    for product in phasor.PRODUCTS:
        assert figures[f"rotation_{product}_deg_code0"] == pytest.approx(0, abs=1e-3)
        assert figures[f"aux_ratio_{product}_db_code0"] == pytest.approx(20 * math.log10(0.9), abs=1e-4)
        assert figures[f"improvement_{product}_db_code0"] == pytest.approx(20, abs=1e-4)


# worst product and best code

@pytest.mark.parametrize("low, high", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_improvement_uses_the_larger_product_in_both_orders(low, high):
    main = (polar(low, 180), polar(high, 180))
    on = (polar(low / 10, 180), polar(high / 4, 180))
    figures = phasor.study_figures(window(*main), {4: window(*on)}, -25, LOAD_OHM)
    larger_on = max(low / 10, high / 4)
    assert figures["im3_main_dbm"] == pytest.approx(dbm(3e-3), abs=1e-4)
    assert figures["imd3_improvement_db_code4"] == pytest.approx(dbm(3e-3) - dbm(larger_on), abs=1e-4)


@pytest.mark.parametrize("sizes, best", [({0: 0.5, 4: 0.1, 7: 0.3}, 4), ({0: 0.3, 4: 0.5, 7: 0.1}, 7), ({0: 0.1, 4: 0.5, 7: 0.3}, 0)])
def test_best_code_in_every_order(sizes, best):
    main = (polar(2e-3, 180), polar(2e-3, 180))
    on_by_code = {code: window(polar(2e-3 * size, 180), polar(2e-3 * size, 180)) for code, size in sizes.items()}
    figures = phasor.study_figures(window(*main), on_by_code, -25, LOAD_OHM)
    assert figures["rf_best_code"] == best


def test_tie_goes_to_the_lowest_code():
    assert phasor.best_code({7: 6.0, 4: 6.0, 0: 2.0}) == 4


# command line

def test_command_line_reads_the_windows(tmp_path):
    main = (polar(2e-3, 170), polar(1e-3, -160))
    on = {0: (polar(1e-3, 170), polar(1e-3, -160)), 4: (polar(0.2e-3, 160), polar(0.1e-3, -150)), 7: (polar(1e-3, -10), polar(1e-3, 20))}
    result, figures = run(write_case(tmp_path / "case", main, on))
    assert result.returncode == 0, result.stderr
    assert figures["im3_main_low_deg"] == pytest.approx(170, abs=1e-3)
    assert figures["aux_low_deg_code7"] == pytest.approx(-10, abs=1e-3)
    assert figures["aux_low_dbm_code7"] == pytest.approx(dbm(3e-3), abs=1e-3)
    assert figures["rf_best_code"] == 4
    assert sum(name.endswith("_code0") for name in figures) == sum(name.endswith("_code4") for name in figures)


def case_for_failure(tmp_path):
    main = (polar(2e-3, 170), polar(1e-3, -160))
    on = {code: (polar(1e-3, 170), polar(1e-3, -160)) for code in phasor.CODES}
    return write_case(tmp_path / "case", main, on)


@pytest.mark.parametrize("name", ["phasor_off.txt", "phasor_on_code4.txt"])
def test_missing_window_fails(tmp_path, name):
    folder = case_for_failure(tmp_path)
    (folder / name).unlink()
    result, figures = run(folder)
    assert result.returncode != 0
    assert f"{name}: file not found" in result.stderr
    assert not figures


def test_garbled_window_fails(tmp_path):
    folder = case_for_failure(tmp_path)
    path = folder / "phasor_on_code7.txt"
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result, figures = run(folder)
    assert result.returncode != 0
    assert "garbled line" in result.stderr
    assert not figures


def test_truncated_window_fails(tmp_path):
    folder = case_for_failure(tmp_path)
    path = folder / "phasor_off.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    result, _ = run(folder)
    assert result.returncode != 0
    assert "window spans" in result.stderr


def test_bad_codes_fail(tmp_path):
    folder = case_for_failure(tmp_path)
    command = [sys.executable, str(SCRIPT), "windows", "--dir", str(folder), "--pin-dbm", "-25", "--load-ohm", "100", "--codes", "0,4,4"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "distinct codes" in result.stderr


# DC slice

def write_slice_log(folder, off, thirds):
    folder.mkdir(exist_ok=True)
    lines = ["Circuit: * run at tt, 1.2 v, 27 c", "gate_ratio_off = 0.889", f"dc_third_ua_off = {off}"]
    for code, value in enumerate(thirds):
        lines += [f"gate_ratio_code{code} = 0.87", f"dc_third_ua_code{code} = {value}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def test_slice_ratio_and_improvement():
    thirds = {"off": -0.4, **{code: -0.4 + 0.12 * code for code in range(8)}}
    figures = phasor.slice_figures(thirds)
    assert figures["dc_ratio_code0"] == pytest.approx(1.0)
    assert figures["dc_ratio_code5"] == pytest.approx(-0.5)
    assert figures["dc_improvement_db_code5"] == pytest.approx(20 * math.log10(2))
    assert figures["dc_ratio_code7"] == pytest.approx(-1.1)
    assert figures["dc_improvement_db_code7"] == pytest.approx(-20 * math.log10(1.1))
    assert figures["dc_null_code"] == pytest.approx(10 / 3)


@pytest.mark.parametrize("direction", [1, -1])
def test_slice_null_between_codes_in_both_directions(direction):
    # zero at code 3.25 on a straight line, rising or falling
    thirds = {"off": -0.4, **{code: direction * 0.08 * (code - 3.25) for code in range(8)}}
    figures = phasor.slice_figures(thirds)
    assert figures["dc_sign_changes"] == 1
    assert figures["dc_null_code"] == pytest.approx(3.25)
    assert figures["dc_best_code"] == 3


@pytest.mark.parametrize("thirds, best", [([0.3, 0.2, -0.05, 0.1, 0.2, 0.3, 0.4, 0.5], 2), ([0.5, 0.4, 0.3, 0.2, 0.1, -0.05, 0.2, 0.3], 5)])
def test_slice_best_code_in_both_orders(thirds, best):
    figures = phasor.slice_figures({"off": -0.4, **dict(enumerate(thirds))})
    assert figures["dc_best_code"] == best
    assert figures["dc_sign_changes"] == 2


def test_slice_without_sign_change_has_no_null():
    figures = phasor.slice_figures({"off": -0.2, **{code: 0.12 - 0.008 * code for code in range(8)}})
    assert figures["dc_sign_changes"] == 0
    assert "dc_null_code" not in figures
    assert figures["dc_best_code"] == 7


def test_slice_command_line(tmp_path):
    folder = write_slice_log(tmp_path / "slice", -0.4, [0.08 * (code - 3.25) for code in range(8)])
    result, figures = run(folder, mode="slice")
    assert result.returncode == 0, result.stderr
    assert figures["dc_null_code"] == pytest.approx(3.25, abs=1e-4)
    assert figures["dc_ratio_code0"] == pytest.approx(0.65, abs=1e-4)


def test_slice_missing_code_fails(tmp_path):
    folder = write_slice_log(tmp_path / "slice", -0.4, [0.1] * 8)
    path = folder / "run.log"
    path.write_text(path.read_text().replace("dc_third_ua_code5 = 0.1\n", ""))
    result, figures = run(folder, mode="slice")
    assert result.returncode != 0
    assert "missing dc_third_ua_code5" in result.stderr
    assert not figures


@pytest.mark.parametrize("old, new, words", [
    ("dc_third_ua_code2 = 0.1", "dc_third_ua_code2 = 0.1.3", "unparsed value"),
    ("dc_third_ua_code2 = 0.1", "dc_third_ua_code2 = ", "unparsed value"),
    ("dc_third_ua_code2 = 0.1", "dc_third_ua_code2 0.1", "unparsed line"),
    ("dc_third_ua_code2 = 0.1", "dc_third_ua_code2 = 0.1\ndc_third_ua_code2 = 0.1", "printed twice"),
    ("dc_third_ua_off = -0.4", "dc_third_ua_off = 0", "aux-off third difference is zero"),
])
def test_slice_garbled_log_fails(tmp_path, old, new, words):
    folder = write_slice_log(tmp_path / "slice", -0.4, [0.1] * 8)
    path = folder / "run.log"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    result, figures = run(folder, mode="slice")
    assert result.returncode != 0
    assert words in result.stderr
    assert not figures


def test_slice_missing_log_fails(tmp_path):
    result, _ = run(tmp_path, mode="slice")
    assert result.returncode != 0
    assert "run.log: file not found" in result.stderr
