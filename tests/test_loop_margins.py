"""The loop margins that the replica loop deck reads inside ngspice."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).parent / "cases" / "loop_margins.sp"
BENCH = Path(__file__).parent.parent / "bench" / "replica_loop.spice"


def block(text):
    return text[text.index("* loop margins") : text.index(".endc")]


def run(tmp_path, **params):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = CASE.read_text()
    for name, value in params.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    deck = tmp_path / "case.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    errors = re.findall(r"(?m)^error: .*$", done.stdout)
    return done.returncode, values, errors


def loop(frequency, gain, poles):
    value = complex(gain)
    for pole in poles:
        value /= 1 + 1j * frequency / pole
    return value


def crossing(function, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return low


def expected(gain, poles):
    unity = crossing(lambda f: abs(loop(f, gain, poles)) - 1, 1e-3, 1e12)
    phase = math.degrees(sum(-math.atan(unity / pole) for pole in poles))
    turn = crossing(lambda f: math.pi - sum(math.atan(f / pole) for pole in poles), 1e-3, 1e12)
    return unity, 180 + phase, -20 * math.log10(abs(loop(turn, gain, poles)))


def test_case_reads_as_the_bench():
    assert block(BENCH.read_text()) == block(CASE.read_text())


def test_three_poles(tmp_path):
    code, values, errors = run(tmp_path)
    assert code == 0 and not errors, errors
    unity, margin, gain_margin = expected(1000, [1e3, 10e6, 100e6])
    assert values["loop_dc_db"] == pytest.approx(60, abs=0.05)
    assert values["loop_unity_mhz"] == pytest.approx(unity / 1e6, rel=0.02)
    assert values["phase_margin_deg"] == pytest.approx(margin, abs=1)
    assert values["gain_margin_db"] == pytest.approx(gain_margin, abs=0.3)


def test_closer_poles_lower_margin(tmp_path):
    code, values, errors = run(tmp_path, pole2="1meg", pole3="3meg")
    assert code == 0 and not errors, errors
    unity, margin, gain_margin = expected(1000, [1e3, 1e6, 3e6])
    assert margin < 45
    assert values["phase_margin_deg"] == pytest.approx(margin, abs=1)
    assert values["gain_margin_db"] == pytest.approx(gain_margin, abs=0.3)


def test_one_pole_has_no_gain_margin(tmp_path):
    code, values, errors = run(tmp_path, pole2="1e15", pole3="1e15")
    assert code == 0 and not errors, errors
    assert "gain_margin_db" not in values
    assert values["phase_margin_deg"] == pytest.approx(90, abs=0.5)
    assert values["least_phase_margin_deg"] <= values["phase_margin_deg"]
    assert values["loop_unity_mhz"] == pytest.approx(1.0, rel=0.02)


def test_positive_feedback_fails(tmp_path):
    code, values, errors = run(tmp_path, sign=-1)
    assert code != 0 and errors
    assert "phase_margin_deg" not in values


def test_no_unity_crossing_fails(tmp_path):
    code, values, errors = run(tmp_path, gain=0.5)
    assert code != 0 and errors
    assert "phase_margin_deg" not in values
