import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from table_helpers import assert_fails, edit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "crossings_table.py"
CASE = ROOT / "tests" / "cases" / "crossings_small"
EXPECTED = ROOT / "tests" / "cases" / "crossings_small.rst"
CONFIG = CASE.relative_to(ROOT) / "config.toml"
SS_RUN = Path("ss_1v08_85c/spec/{bench}/ss_cold_temp_85.0_vdd_1.08")
TT_RUN = Path("tt_wcs/spec/{bench}/tt_wcs")


def run(folder, out, config=CONFIG):
    conditions = [f"ss_1v08_85c={folder / 'ss_1v08_85c'}", f"tt_wcs={folder / 'tt_wcs'}"]
    command = [sys.executable, str(SCRIPT), "--config", str(config), "--out", str(out), *conditions]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    return folder


def log(folder, bench, name="run.log", run=TT_RUN):
    return folder / str(run).format(bench=bench) / name


def test_known_logs_give_known_page(tmp_path):
    out = tmp_path / "page.rst"
    result = run(CASE.relative_to(ROOT), out)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == EXPECTED.read_text()


def test_limits_skip_mismatch_search_and_other_benches():
    page = EXPECTED.read_text()
    assert "twotone.oip3_dbm (dBm)\n     - at least 13\n" in page
    assert "wakeup.gain_db (dB)\n     - at least 10\n" in page
    assert "trim_offset" not in page
    assert "compression" not in page


def test_figure_outside_limit_is_bold_and_listed():
    page = EXPECTED.read_text()
    assert "**12.51**" in page
    assert "twotone.oip3_dbm at ss_1v08_85c (12.51)" in page
    assert page.count("**") == 2


def test_missing_run_fails(case, tmp_path):
    shutil.rmtree(log(case, "wakeup").parent)
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "no wakeup run")


def test_missing_post_log_fails(case, tmp_path):
    log(case, "sparam", "post.log", SS_RUN).unlink()
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "post.log: file not found")


def test_figure_missing_at_one_condition_fails(case, tmp_path):
    edit(log(case, "wakeup"), "drift_db = 0.015231\n", "")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "missing drift_db")


def test_garbled_value_fails(case, tmp_path):
    edit(log(case, "twotone", "post.log"), "gain_db = 10.9586", "gain_db = 10.95.86")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "unparsed value")


def test_unparsed_line_fails(case, tmp_path):
    edit(log(case, "shutdown"), "idd_ua = 0.00702301", "idd_ua = 0.00702301 uA")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "unparsed line")


def test_empty_value_fails(case, tmp_path):
    edit(log(case, "wakeup", run=SS_RUN), "gain_db = 10.41", "gain_db = ")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "unparsed line")


def test_value_not_finite_fails(case, tmp_path):
    edit(log(case, "sparam", "post.log"), "k_min = 6.409867", "k_min = inf")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "not finite")


def test_figure_printed_twice_fails(case, tmp_path):
    edit(log(case, "wakeup"), "ready_ns = 462.631\n", "ready_ns = 462.631\ngain_db = 10.9\n")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "printed twice")


def test_trim_search_at_a_crossing_fails(case, tmp_path):
    edit(log(case, "twotone", run=SS_RUN), "search code 2", "search code 1 im3 4e-05\nsearch code 2")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "2 trim codes simulated")


def test_two_runs_of_one_bench_fails(case, tmp_path):
    source = log(case, "shutdown").parent
    shutil.copytree(source, source.parent / "tt_wcs_sample_1")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "2 shutdown runs")


def test_benches_at_different_corners_fail(case, tmp_path):
    edit(log(case, "sparam", "run.sp"), "res wcs, cap wcs, hbt wcs", "res bcs, cap bcs, hbt bcs")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "different corners")


def test_missing_config_fails(case, tmp_path):
    result = run(case, tmp_path / "page.rst", config=case / "absent.toml")
    assert_fails(result, tmp_path / "page.rst", "absent.toml: file not found")


def test_garbled_config_fails(case, tmp_path):
    config = case / "config.toml"
    config.write_text(config.read_text() + "\n[[spec]\n")
    assert_fails(run(case, tmp_path / "page.rst", config=config), tmp_path / "page.rst", "config.toml")


def test_missing_signoff_table_fails(case, tmp_path):
    (case / "tt_wcs/spec/table.md").unlink()
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "table.md: file not found")


def test_unmeasured_row_fails(case, tmp_path):
    table = case / "tt_wcs/spec/table.md"
    edit(table, "| 10.959 | 10.959 | met on the schematic |", "|  |  | not measured: 1 of 1 runs gave no value |")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "'Power gain at 2.4 GHz' is not measured")


def test_garbled_signoff_table_fails(case, tmp_path):
    edit(case / "tt_wcs/spec/table.md", "| dBm | tt_wcs |", "| dBm tt_wcs |")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "unparsed line")


def test_rows_at_named_corners_are_listed():
    assert "compared here as well: shutdown.idd_ua (ff_hot)." in EXPECTED.read_text()
