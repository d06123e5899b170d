"""The downhill trim search of the two-tone deck, run on made-up convex curves."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).parent / "cases" / "search_walk.sp"
BENCH = Path(__file__).parent.parent / "bench" / "twotone.spice"
START = "* search from the held code"
END = "shell cp tones_code_$best_code tones_on.txt"


def block(text):
    return text[text.index(START):text.index(END)]


def run(tmp_path, held, minimum, search=1):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = CASE.read_text()
    for name, value in (("trim_held", held), ("minimum", minimum), ("trim_search", search)):
        text, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", text)
        assert count == 1, name
    deck = tmp_path / "case.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    visited = [int(code) for code in re.findall(r"(?m)^search code (\d+) ", done.stdout)]
    chosen = re.findall(r"(?m)^trim_code = (\S+)", done.stdout)
    assert len(chosen) == 1, done.stdout[-2000:]
    return int(chosen[0]), visited


def test_case_walks_as_the_bench():
    assert block(CASE.read_text()) == block(BENCH.read_text())


@pytest.mark.parametrize("held", [0, 3, 7])
@pytest.mark.parametrize("minimum", [0, 4, 7])
def test_walk_finds_the_least_code(tmp_path, held, minimum):
    chosen, visited = run(tmp_path, held, minimum)
    assert chosen == minimum
    assert visited[0] == held
    assert len(visited) == len(set(visited))
    assert len(visited) <= abs(held - minimum) + 3


def test_walk_at_the_minimum_costs_three_windows(tmp_path):
    chosen, visited = run(tmp_path, 4, 4)
    assert chosen == 4
    assert visited == [4, 5, 3]


def test_held_code_is_kept_without_search(tmp_path):
    chosen, visited = run(tmp_path, 2, 6, search=0)
    assert chosen == 2
    assert visited == [2]
