#!/usr/bin/env python3
"""The model bench: fit the driver model, sweep it in Icarus and compare its OIP3 with the transistors."""

import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "measure"))

import fit  # noqa: E402
import tones  # noqa: E402

COMPARISON_DBM = -25.0
COMPARISON_CODE = fit.HELD_CODE


class BenchError(Exception):
    pass


def oip3_error_db(model_dbm, transistor_dbm):
    if not (math.isfinite(model_dbm) and math.isfinite(transistor_dbm)):
        raise BenchError("an OIP3 is not finite")
    return abs(model_dbm - transistor_dbm)


def parse_model_output(text, set_name=str(COMPARISON_CODE)):
    """OIP3 at the comparison drive from the sweep testbench's log."""
    if "sweep_done = 1" not in text:
        raise BenchError("the model sweep did not finish")
    found = re.findall(rf"^model_oip3_dbm_{set_name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"model_oip3_dbm_{set_name} appears {len(found)} times in the sweep log")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"garbled model OIP3 {found[0]!r}") from None
    if not math.isfinite(value):
        raise BenchError("model OIP3 is not finite")
    return value


def transistor_window(folder):
    """Two-tone window of the transistors at the comparison drive and the held code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fit.spiceinit(folder)
    name = "comparison"
    lines = fit.window_deck(folder, name, COMPARISON_DBM, 1, COMPARISON_CODE)
    fit.run_deck(folder, name, lines, "window_done")

    # tones.py reads one time/value pair, so keep the output columns alone
    window = folder / f"{name}.txt"
    pairs = folder / f"{name}_output.txt"
    rows = []
    for line in window.read_text().splitlines():
        fields = line.split()
        if len(fields) != 4:
            raise BenchError(f"{window}: garbled line {line[:60]!r}")
        rows.append(f"{fields[0]} {fields[1]}")
    pairs.write_text("\n".join(rows) + "\n")
    powers = tones.tone_powers(tones.read_window(pairs), fit.LOAD_OHM)
    return {"transistor_oip3_dbm": tones.oip3(powers),
            "transistor_gain_db": powers["fund"] - COMPARISON_DBM,
            "transistor_im3_dbm": powers["im3"]}


def run_fit(folder, params):
    result = subprocess.run([sys.executable, str(ROOT / "model/fit.py"), "--out", str(params),
                             "--dir", str(folder), "--jobs", "2"],
                            capture_output=True, text=True, cwd=ROOT)
    (Path(folder).parent / "fit.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model/fit.py failed: {result.stderr.strip()[-300:]}")


def run_sweep(folder, params):
    folder = Path(folder)
    binary = folder / "sweep_tb.vvp"
    compile_step = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model/qualinea_model.sv"), str(ROOT / "model/sweep_tb.sv")],
        capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"))
    if compile_step.returncode != 0:
        raise BenchError(f"iverilog failed: {compile_step.stderr.strip()[-300:]}")
    sweep = folder / "model_sweep.txt"
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}", f"+sweep_out={sweep}"],
                            capture_output=True, text=True)
    (folder / "sweep_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError("the model sweep failed, see sweep_tb.log")
    return result.stdout


def main():
    started = time.monotonic()
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
        folder = Path(folder)
        params = folder / "model_params.txt"

        # The fit takes two ngspice runs at once and the comparison the third.
        with ThreadPoolExecutor(max_workers=2) as pool:
            comparison = pool.submit(transistor_window, folder / "comparison")
            fitted = pool.submit(run_fit, folder / "fit", params)
            fitted.result()
            transistor = comparison.result()

        values = fit.read_params(params)
        model_oip3 = parse_model_output(run_sweep(folder, params))
        windows = len(list((folder / "fit").glob("window_*.txt"))) + 1
    except (BenchError, fit.FitError, tones.MeasureError) as error:
        print(f"run_model.py: error: {error}", file=sys.stderr)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu_minutes = (children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime) / 60

    print(f"oip3_error_db = {oip3_error_db(model_oip3, transistor['transistor_oip3_dbm']):.4f}")
    print(f"model_oip3_dbm = {model_oip3:.4f}")
    for name, value in transistor.items():
        print(f"{name} = {value:.4f}")
    print(f"transient_windows = {windows}")
    print(f"cpu_minutes = {cpu_minutes:.2f}")
    print(f"wall_minutes = {(time.monotonic() - started) / 60:.2f}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
