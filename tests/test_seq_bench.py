import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PARAMS = CASES / "seq_model_params.txt"
TIMEOUT_S = 120

MUTANTS = [
    CASES / "seq_cas_with_bias.patch",
    CASES / "seq_cas_before_bias.patch",
    CASES / "seq_charge_one_cycle.patch",
    CASES / "seq_no_charge.patch",
    ROOT / "tests" / "faults" / "seq_ready_ignores_settled.patch",
]


def run_bench(folder, patch=None, params=PARAMS):
    """Failures printed by the sequencer bench around the model, on a copy of the RTL."""
    (folder / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "qualinea_seq.sv", folder / "rtl")
    if patch:
        applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                                 cwd=folder, capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    sources = [ROOT / "tb" / "qualinea_seq_tb.sv", folder / "rtl" / "qualinea_seq.sv",
               ROOT / "model" / "qualinea_model.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp"] + [str(s) for s in sources],
                              cwd=folder, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    try:
        result = subprocess.run(["vvp", "-n", "bench.vvp", f"+model_params={params}"],
                                cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"the bench did not finish within {TIMEOUT_S} s")
    output = result.stdout + result.stderr
    counts = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    return result.returncode, (int(counts[0]) if len(counts) == 1 else None), output


def test_params_file_is_from_a_settle_fit():
    lines = PARAMS.read_text().split("\n")
    assert lines[0].startswith("# sequencer bench parameters, written by python3 tb/run_seq.py model_params")
    names = {line.split()[0] for line in lines[1:] if line.strip()}
    assert {"tau_main_ns", "tau_aux_ns", "settled_offset", "aux_kick", "a1_re_off", "a1_re_4"} <= names


def test_rtl_passes(tmp_path):
    code, failures, output = run_bench(tmp_path)
    assert code == 0 and failures == 0, output


@pytest.mark.parametrize("patch", MUTANTS, ids=[patch.stem for patch in MUTANTS])
def test_mutant_fails(tmp_path, patch):
    assert patch.read_text().startswith("# Deliberate test bug")
    code, failures, output = run_bench(tmp_path, patch)
    assert failures is not None, output
    assert failures > 0, output


def test_missing_parameter_stops_the_bench(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("".join(line + "\n" for line in PARAMS.read_text().split("\n")
                              if line and not line.startswith("aux_kick")))
    (tmp_path / "run").mkdir()
    code, failures, output = run_bench(tmp_path / "run", params=params)
    assert code != 0 and failures is None, output
    assert "aux_kick missing" in output
