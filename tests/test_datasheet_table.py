import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
import datasheet_table  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet_small"
ROOT = Path(__file__).resolve().parent.parent


def build(tmp_path, values="values.csv"):
    out = tmp_path / "table.rst"
    status = datasheet_table.main(["--config", str(CASE / "config.toml"), "--values", str(CASE / values),
                                   "--run", "a test", "--out", str(out)])
    return status, out


def test_known_table(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    status, out = build(tmp_path)
    assert status == 0
    lines = out.read_text().splitlines()
    gain = next(line for line in lines if line.startswith("Power gain"))
    assert gain.split()[5:9] == ["dB", "12.5", "11", "11.5"]
    assert "not measured" in next(line for line in lines if line.startswith("Model OIP3"))
    assert "(temp 85, vdd 1.08)" in out.read_text()


def test_worst_sample_both_orders():
    spec_max = {"name": "x", "max": 5}
    spec_min = {"name": "x", "min": 5}
    pair = [("ff_hot sample 1", 0.4), ("ff_hot sample 2", 0.9)]
    for entries in (pair, pair[::-1]):
        assert datasheet_table.worst(spec_max, entries)[1] == 0.9
        assert datasheet_table.worst(spec_min, entries)[1] == 0.4


def test_worst_of_two_bounds_both_orders():
    spec = {"name": "x", "min": 0.98, "max": 1.02}
    for pair in ([("tt", 1.0), ("tt", 0.99)], [("tt", 1.0), ("tt", 1.015)]):
        expected = pair[1][1]
        for entries in (pair, pair[::-1]):
            assert datasheet_table.worst(spec, entries)[1] == expected


def test_repeated_figure_shows_its_worst():
    spec = {"name": "x", "min": 0.98, "max": 1.02}
    cells = datasheet_table.cells(spec, [("tt", 1.0), ("tt", 0.9997), ("ss_cold", 1.0)])
    assert cells == ["0.9997 (worst of 2)", "1", ""]


def test_garbled_and_missing_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert build(tmp_path, "garbled.csv")[0] == 1
    assert build(tmp_path, "absent.csv")[0] == 1


def test_source_follows_the_row():
    rows = [{"name": "bias_filter", "about": "filter", "figure": "seq_bench.tau_main_ns"},
            {"name": "sequencer_bench", "about": "bench", "figure": "seq_bench.failures"},
            {"name": "gain", "about": "gain", "figure": "twotone.gain_db"}]
    lines = datasheet_table.table(rows, {})
    sources = [line[-1] for line in lines[1:]]
    assert sources == ["bias blocks schematic, ngspice transient", "RTL and model, Icarus",
                       "extracted core, other blocks schematic"]
