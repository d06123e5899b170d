import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import stability  # noqa: E402

SCRIPT = ROOT / "measure" / "stability.py"
NGSPICE_CASE = ROOT / "tests" / "cases" / "rc_twoport.s2p"
FREQUENCY = np.linspace(0.1e9, 10e9, 100)


def attenuator(transmission, count=len(FREQUENCY)):
    s = np.zeros((count, 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = transmission
    return s


def write_s2p(path, s, frequency=FREQUENCY, reference=50):
    # same layout as ngspice wrs2p: S11 S21 S12 S22, real and imaginary parts
    with open(path, "w") as stream:
        stream.write("!2-port S-parameter file\n")
        stream.write(f"# Hz S RI R {reference}\n")
        for f, matrix in zip(frequency, s):
            values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
            stream.write(f" {f:.6e}" + "".join(f"  {v.real:.9e}  {v.imag:.9e}" for v in values) + "\n")


def run(folder=None, env=None):
    command = [sys.executable, str(SCRIPT)]
    if folder is not None:
        command += ["--dir", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def test_matched_attenuator():
    k, delta = stability.rollett(attenuator(0.5))
    assert np.allclose(k, 2.125, rtol=0, atol=1e-12)
    assert np.allclose(delta, 0.25, rtol=0, atol=1e-12)


def test_matched_attenuator_from_files(tmp_path):
    write_s2p(tmp_path / "diff.s2p", attenuator(0.5), reference=100)
    write_s2p(tmp_path / "cm.s2p", attenuator(0.1))
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["k_min"] == pytest.approx(2.125, abs=1e-6)
    assert figures["delta_max"] == pytest.approx(0.25, abs=1e-6)
    assert figures["cm_k_min"] == pytest.approx((1 + 1e-4) / 2e-2, abs=1e-6)
    assert figures["cm_delta_max"] == pytest.approx(0.01, abs=1e-6)


def test_unstable_at_one_frequency():
    s = attenuator(0.5)
    at = 29
    s[at] = [[0.9, 0.2], [2.0, 0.9]]
    result = stability.worst(FREQUENCY, s)
    assert result["k_min"] == pytest.approx((1 - 0.81 - 0.81 + 0.41**2) / 0.8, abs=1e-9)
    assert result["k_min"] < 1
    assert result["k_min_ghz"] == pytest.approx(FREQUENCY[at] / 1e9)
    assert result["delta_max"] == pytest.approx(0.41, abs=1e-9)


@pytest.mark.parametrize("at", [0, 3, 96, 99])
def test_worst_point_is_found(at):
    s = attenuator(0.5)
    s[at] = attenuator(0.8, 1)[0]
    result = stability.worst(FREQUENCY, s)
    assert result["k_min"] == pytest.approx((1 + 0.8**4) / (2 * 0.8**2), abs=1e-12)
    assert result["k_min_ghz"] == pytest.approx(FREQUENCY[at] / 1e9)
    assert result["delta_max"] == pytest.approx(0.64, abs=1e-12)
    assert result["delta_max_ghz"] == pytest.approx(FREQUENCY[at] / 1e9)


def test_points_outside_the_band_are_ignored():
    frequency = np.concatenate([[0.05e9], FREQUENCY, [12e9]])
    s = attenuator(0.5, len(frequency))
    s[0] = s[-1] = [[0.9, 0.2], [2.0, 0.9]]
    result = stability.worst(frequency, s)
    assert result["k_min"] == pytest.approx(2.125)
    assert result["delta_max"] == pytest.approx(0.25)


def test_ngspice_written_file():
    frequency, s = stability.read_two_port(NGSPICE_CASE)

    # wrs2p column order, read without skrf
    table = np.loadtxt(NGSPICE_CASE, comments=("!", "#"))
    assert np.allclose(frequency, table[:, 0])
    assert np.allclose(s[:, 0, 0], table[:, 1] + 1j * table[:, 2])
    assert np.allclose(s[:, 1, 0], table[:, 3] + 1j * table[:, 4])
    assert np.allclose(s[:, 0, 1], table[:, 5] + 1j * table[:, 6])
    assert np.allclose(s[:, 1, 1], table[:, 7] + 1j * table[:, 8])

    # 50 ohm in series, then 200 ohm in shunt with 50 ohm at port 2
    assert s[0, 0, 0] == pytest.approx(2 / 7, abs=0.01)

    result = stability.worst(frequency, s)
    assert all(np.isfinite(value) for value in result.values())

    # K = 1 + 2 Rseries / Rshunt at every frequency, to the seven digits of the file
    assert result["k_min"] == pytest.approx(1.5, abs=1e-5)


def test_ngspice_written_file_from_command_line(tmp_path):
    shutil.copy(NGSPICE_CASE, tmp_path / "diff.s2p")
    shutil.copy(NGSPICE_CASE, tmp_path / "cm.s2p")
    result, figures = run(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert set(figures) == {
        "k_min", "k_min_ghz", "delta_max", "delta_max_ghz",
        "cm_k_min", "cm_k_min_ghz", "cm_delta_max", "cm_delta_max_ghz",
    }
    assert all(np.isfinite(value) for value in figures.values())
    assert figures["k_min"] == figures["cm_k_min"]


# failures

def garble(path):
    lines = path.read_text().splitlines()
    lines[10] = " 1.0e9  0.1  0.2  zero  0.0  0.5  0.0  0.1"
    path.write_text("\n".join(lines) + "\n")


def stop_short(path):
    keep = FREQUENCY <= 9e9
    write_s2p(path, attenuator(0.5, keep.sum()), FREQUENCY[keep])


def start_late(path):
    keep = FREQUENCY >= 1e9
    write_s2p(path, attenuator(0.5, keep.sum()), FREQUENCY[keep])


def put_nan(path):
    s = attenuator(0.5)
    s[40, 0, 0] = np.nan
    write_s2p(path, s)


def drop_option_line(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    path.write_text("\n".join(lines) + "\n")


def truncate(path):
    path.write_text("")


@pytest.mark.parametrize(
    "damage",
    [Path.unlink, truncate, garble, stop_short, start_late, put_nan, drop_option_line],
)
@pytest.mark.parametrize("name", ["diff.s2p", "cm.s2p"])
def test_damaged_file_fails_without_figures(tmp_path, damage, name):
    write_s2p(tmp_path / "diff.s2p", attenuator(0.5))
    write_s2p(tmp_path / "cm.s2p", attenuator(0.5))
    damage(tmp_path / name)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert name in result.stderr


def test_no_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result, figures = run(env=env)
    assert result.returncode != 0
    assert figures == {}
    assert "SIGNOFF_DIR" in result.stderr
