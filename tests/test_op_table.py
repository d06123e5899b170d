import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from table_helpers import assert_fails, edit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "op_table.py"
CASE = ROOT / "tests" / "cases" / "op_small"
EXPECTED = ROOT / "tests" / "cases" / "op_small.rst"
TT_LOG = Path("tt/spec/op/tt/run.log")
SS_LOG = Path("ss_cold/spec/op/ss_cold/run.log")


def run(folder, out, *extra):
    conditions = [f"tt={folder / 'tt'}", f"ss_cold={folder / 'ss_cold'}", *extra]
    command = [sys.executable, str(SCRIPT), "--out", str(out), *conditions]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    return folder


def test_known_logs_give_known_page(tmp_path):
    out = tmp_path / "page.rst"
    result = run(CASE.relative_to(ROOT), out)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == EXPECTED.read_text()


def test_low_margins_are_bold_and_listed():
    page = EXPECTED.read_text()
    assert "**-134.2**" in page
    assert "**49.9**" in page
    assert "**61.5**" not in page
    assert "bias_cfeed (49.9 mV at ss_cold)" in page


def test_pass_resistances_by_code_and_condition():
    page = EXPECTED.read_text()
    table = page.split("Tap selector")[1]
    assert "   * - 4 (tap4)\n     - 0.0460\n     - 1.71\n" in table
    assert "   * - 0 (tap0)\n     - 0.0426\n     - 1.04\n" in table
    assert "   * - 7 (tap7)\n     - 0.0490\n     - 2.58" in table


def test_missing_pass_fails(case, tmp_path):
    edit(case / SS_LOG, "pass4_kohm = 1.70878\n", "")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "no pass4_kohm")


def test_misnamed_pass_fails(case, tmp_path):
    edit(case / TT_LOG, "pass4_kohm = ", "pas4_kohm = ")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "no pass4_kohm")


def test_garbled_pass_value_fails(case, tmp_path):
    edit(case / SS_LOG, "pass4_kohm = 1.70878", "pass4_kohm = 1.70.878")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "unparsed value")


def test_pass_without_value_fails(case, tmp_path):
    edit(case / TT_LOG, "pass7_kohm = 0.0489745", "pass7_kohm =")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "unparsed line")


def test_pass_not_positive_fails(case, tmp_path):
    edit(case / SS_LOG, "pass0_kohm = 1.04373", "pass0_kohm = -1.04373")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "pass0_kohm is not positive")


def test_code_sweep_cut_short_fails(case, tmp_path):
    log = case / TT_LOG
    log.write_text(log.read_text().split("pass5_kohm")[0])
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "no pass5_kohm, pass6_kohm, pass7_kohm")


def test_missing_log_fails(case, tmp_path):
    (case / SS_LOG).unlink()
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "no op run")


def test_missing_folder_fails(case, tmp_path):
    result = run(case, tmp_path / "page.rst", f"ff_hot={case / 'ff_hot'}")
    assert_fails(result, tmp_path / "page.rst", "no op run")


def test_device_missing_at_one_condition_fails(case, tmp_path):
    edit(case / SS_LOG, "bias_cfeed_margin_mv = 49.9\n", "")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "ss_cold: missing bias_cfeed_margin_mv")


def test_extra_device_at_one_condition_fails(case, tmp_path):
    edit(case / SS_LOG, "bias_cfeed_margin_mv = 49.9\n", "bias_cfeed_margin_mv = 49.9\nbias_mfeed_margin_mv = 75.4\n")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "tt: missing bias_mfeed_margin_mv")


def test_garbled_value_fails(case, tmp_path):
    edit(case / TT_LOG, "= 171.887", "= 171.8.87")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "unparsed value")


def test_unparsed_line_fails(case, tmp_path):
    edit(case / TT_LOG, "vb_main_v = 0.789885", "vb_main_v 0.789885")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "unparsed line")


def test_empty_value_fails(case, tmp_path):
    edit(case / TT_LOG, "tap2_v = 0.368771", "tap2_v = ")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "unparsed line")


def test_value_not_finite_fails(case, tmp_path):
    edit(case / TT_LOG, "= -134.2", "= nan")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "not finite")


def test_run_cut_short_fails(case, tmp_path):
    log = case / TT_LOG
    log.write_text(log.read_text().split("rep_ua")[0])
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "did not finish")


def test_deck_error_fails(case, tmp_path):
    edit(case / TT_LOG, "No. of Data Rows", "error: operating point did not converge\nNo. of Data Rows")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "the run reports")


def test_transient_op_fails(case, tmp_path):
    edit(case / TT_LOG, "No. of Data Rows", "Note: Transient op started\nNo. of Data Rows")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "the run reports")


def test_figure_printed_twice_fails(case, tmp_path):
    edit(case / TT_LOG, "tap2_v = 0.368771\n", "tap2_v = 0.368771\ntap2_v = 0.368771\n")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "printed twice")


def test_two_runs_in_one_folder_fails(case, tmp_path):
    shutil.copytree(case / "tt/spec/op/tt", case / "tt/spec/op/tt_temp_85.0")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "2 op runs")


def test_deck_without_corner_title_fails(case, tmp_path):
    (case / "tt/spec/op/tt/run.sp").write_text(".temp 27\n")
    assert_fails(run(case, tmp_path / "page.rst"), tmp_path / "page.rst", "does not name the corner")
