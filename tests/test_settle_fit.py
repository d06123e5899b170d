import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import settle_fit  # noqa: E402


def exponential(tau, start=100e-9, stop=1200e-9, step=0.1e-9, level=0.8):
    time = [index * step for index in range(int(stop / step) + 1)]
    values = [0.0 if t < start else level * (1 - math.exp(-(t - start) / tau)) for t in time]
    return time, values


@pytest.mark.parametrize("tau", [12e-9, 57e-9, 150e-9])
def test_exponential_tau(tau):
    time, values = exponential(tau)
    assert settle_fit.exponential_tau(time, values, 100e-9) == pytest.approx(tau, rel=0.01)


def test_falling_step():
    time, values = exponential(40e-9)
    falling = [0.8 - value for value in values]
    assert settle_fit.exponential_tau(time, falling, 100e-9) == pytest.approx(40e-9, rel=0.01)


def test_follower_tau():
    time, source = exponential(20e-9)
    follower, state = [], 0.0
    for index, t in enumerate(time):
        if index:
            state = source[index] + (state - source[index]) * math.exp(-(t - time[index - 1]) / 90e-9)
        follower.append(state)
    assert settle_fit.follower_tau(time, source, follower, 100e-9, 600e-9) == pytest.approx(90e-9, rel=0.01)


def test_flat_waveform_fails():
    time, values = exponential(50e-9, level=0.0)
    with pytest.raises(settle_fit.FitError):
        settle_fit.exponential_tau(time, values, 100e-9)


def waveform_file(path, rows):
    header = "time " + " ".join(settle_fit.COLUMNS)
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def test_missing_file(tmp_path):
    with pytest.raises(settle_fit.FitError):
        settle_fit.read_waveforms(tmp_path / "absent.txt")


def test_garbled_number(tmp_path):
    width = len(settle_fit.COLUMNS)
    rows = [f"{index}e-9 " + " ".join(["0.5"] * width) for index in range(200)]
    rows[50] = "50e-9 " + " ".join(["0.5"] * (width - 1) + ["nan"])
    with pytest.raises(settle_fit.FitError):
        settle_fit.read_waveforms(waveform_file(tmp_path / "nan.txt", rows))
    rows[50] = "50e-9 " + " ".join(["0.5"] * (width - 1) + ["0.5x"])
    with pytest.raises(settle_fit.FitError):
        settle_fit.read_waveforms(waveform_file(tmp_path / "text.txt", rows))


def test_short_row(tmp_path):
    width = len(settle_fit.COLUMNS)
    rows = [f"{index}e-9 " + " ".join(["0.5"] * width) for index in range(200)]
    rows[120] = "120e-9 0.5 0.5"
    with pytest.raises(settle_fit.FitError):
        settle_fit.read_waveforms(waveform_file(tmp_path / "short.txt", rows))


def test_truncated_file(tmp_path):
    width = len(settle_fit.COLUMNS)
    rows = [f"{index}e-9 " + " ".join(["0.5"] * width) for index in range(20)]
    with pytest.raises(settle_fit.FitError):
        settle_fit.read_waveforms(waveform_file(tmp_path / "truncated.txt", rows))


def test_command_fails_on_missing_waves(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["settle_fit.py", "--out", str(tmp_path / "fit.txt"),
                                      "--waves", str(tmp_path / "absent.txt")])
    assert settle_fit.main() == 1
    assert not (tmp_path / "fit.txt").exists()
