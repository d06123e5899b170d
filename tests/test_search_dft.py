"""The IM3 reading that the two-tone deck's trim search does inside ngspice."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).parent / "cases" / "search_dft.sp"
BENCH = Path(__file__).parent.parent / "bench" / "twotone.spice"
READING = [
    "let last = length(vo) - 2",
    "let window = vo[0,$&last]",
    "let moment = time[0,$&last]",
    "let im3_low = 2*sqrt(mean(window*cos(2*pi*2.25e9*moment))^2 + mean(window*sin(2*pi*2.25e9*moment))^2)",
    "let im3_high = 2*sqrt(mean(window*cos(2*pi*2.55e9*moment))^2 + mean(window*sin(2*pi*2.55e9*moment))^2)",
    "let im3 = max(im3_low, im3_high)",
]


def run(tmp_path, low, high):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = CASE.read_text()
    text = re.sub(r"\.param low_amplitude=\S+", f".param low_amplitude={low}", text)
    text = re.sub(r"\.param high_amplitude=\S+", f".param high_amplitude={high}", text)
    deck = tmp_path / "case.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    values = dict(re.findall(r"(?m)^(im3\w*) = (\S+)", done.stdout))
    assert set(values) == {"im3_low", "im3_high", "im3"}, done.stdout[-2000:]
    return {name: float(value) for name, value in values.items()}


def test_case_reads_as_the_bench():
    bench = [line.strip() for line in BENCH.read_text().splitlines()]
    case = [line.strip() for line in CASE.read_text().splitlines()]
    for line in READING:
        assert line in bench and line in case


def test_lower_product_larger(tmp_path):
    values = run(tmp_path, "20u", "10u")
    assert values["im3_low"] == pytest.approx(20e-6, rel=0.01)
    assert values["im3_high"] == pytest.approx(10e-6, rel=0.01)
    assert values["im3"] == pytest.approx(20e-6, rel=0.01)


def test_upper_product_larger(tmp_path):
    values = run(tmp_path, "5u", "40u")
    assert values["im3_low"] == pytest.approx(5e-6, rel=0.02)
    assert values["im3"] == pytest.approx(40e-6, rel=0.01)
