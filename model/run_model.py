#!/usr/bin/env python3
"""The model bench: fit the driver model, sweep it in Icarus and compare it with the transistors."""

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "measure"))

import fit  # noqa: E402
import tones  # noqa: E402

COMPARISON_DBM = -25.0
COMPARISON_CODE = fit.HELD_CODE
END_CODE = 0  # farthest fitted code from the held one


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


# single tone

def read_single(path):
    """Single-tone sweep rows by set: pin and pout in dBm, in sweep order."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: file not found")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            pin, pout = float(fields[1]), float(fields[2])
        except ValueError:
            raise BenchError(f"{path}:{number}: garbled line {line.strip()[:60]!r}") from None
        if not (math.isfinite(pin) and math.isfinite(pout)):
            raise BenchError(f"{path}:{number}: value is not finite")
        rows.setdefault(fields[0], []).append((pin, pout))
    if not rows:
        raise BenchError(f"{path}: no rows")
    return {name: np.array(values) for name, values in rows.items()}


def output_p1db_dbm(pin_dbm, pout_dbm):
    """Output 1 dB compression point, against the gain at the first drive, as bench/compression.spice reads it.

    The 1 dB point is interpolated linearly in dB between the two drives around it.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    if len(pin_dbm) < 2 or len(pin_dbm) != len(pout_dbm) or np.any(np.diff(pin_dbm) <= 0):
        raise BenchError("a compression sweep needs at least two drives in rising order")
    compression = (pout_dbm[0] - pin_dbm[0]) - (pout_dbm - pin_dbm)
    beyond = np.nonzero(compression >= 1.0)[0]
    if len(beyond) == 0:
        raise BenchError(f"no 1 dB compression up to {pin_dbm[-1]:g} dBm")
    last = beyond[0]
    fraction = (1.0 - compression[last - 1]) / (compression[last] - compression[last - 1])
    pin_1db = pin_dbm[last - 1] + fraction * (pin_dbm[last] - pin_dbm[last - 1])
    return pin_1db + (pout_dbm[0] - pin_dbm[0]) - 1.0


def output_rises(pout_dbm):
    """1 where the output never falls from one drive to the next, else 0."""
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    if len(pout_dbm) < 2:
        raise BenchError("a sweep needs at least two drives")
    return int(np.all(np.diff(pout_dbm) >= 0))


def model_compression(single, first_dbm):
    """Model P1dB at the held code from first_dbm up, and whether every set's output rises."""
    missing = [name for name in [str(code) for code in fit.CODES] + ["off"] if name not in single]
    if missing:
        raise BenchError(f"the single-tone sweep lacks the sets {missing}")
    held = single[str(COMPARISON_CODE)]
    held = held[held[:, 0] >= first_dbm - 1e-9]
    monotonic = min(output_rises(rows[:, 1]) for rows in single.values())
    return output_p1db_dbm(held[:, 0], held[:, 1]), monotonic


def transistor_p1db_dbm(folder):
    """Output P1dB of the fit's own stepped single tone at the held code."""
    time_points, (output,) = fit.read_columns(Path(folder) / "compression.txt", 1)
    inputs, outputs = fit.compression_levels(time_points, output)
    return output_p1db_dbm(20 * np.log10(inputs) + 30, 20 * np.log10(outputs) + 30)


# runs

def transistor_window(folder, code):
    """Two-tone window of the transistors at the comparison drive."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fit.spiceinit(folder)
    name = f"comparison_code{code}"
    lines = fit.window_deck(folder, name, COMPARISON_DBM, 1, code)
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
    return {"oip3_dbm": tones.oip3(powers), "gain_db": powers["fund"] - COMPARISON_DBM, "im3_dbm": powers["im3"]}


def run_fit(folder, params):
    result = subprocess.run([sys.executable, str(ROOT / "model/fit.py"), "--out", str(params),
                             "--dir", str(folder), "--jobs", "1"],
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
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}",
                             f"+sweep_out={folder / 'model_sweep.txt'}", f"+single_out={folder / 'model_single.txt'}"],
                            capture_output=True, text=True)
    (folder / "sweep_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError("the model sweep failed, see sweep_tb.log")
    return result.stdout


def bench(folder):
    folder = Path(folder)
    params = folder / "model_params.txt"

    # One ngspice run at a time, so that make model-corners holds three cores with its three corners.
    run_fit(folder / "fit", params)
    codes = (COMPARISON_CODE, END_CODE)
    transistor = {code: transistor_window(folder / "comparison", code) for code in codes}

    sweep_log = run_sweep(folder, params)
    model = {code: parse_model_output(sweep_log, str(code)) for code in codes}
    errors = {code: oip3_error_db(model[code], transistor[code]["oip3_dbm"]) for code in codes}

    model_p1db, monotonic = model_compression(read_single(folder / "model_single.txt"), fit.COMPRESSION_START_DBM)
    transistor_p1db = transistor_p1db_dbm(folder / "fit")

    figures = {
        "oip3_error_db": errors[COMPARISON_CODE],
        "oip3_error_end_db": errors[END_CODE],
        "model_oip3_dbm": model[COMPARISON_CODE],
        "transistor_oip3_dbm": transistor[COMPARISON_CODE]["oip3_dbm"],
        "transistor_gain_db": transistor[COMPARISON_CODE]["gain_db"],
        "transistor_im3_dbm": transistor[COMPARISON_CODE]["im3_dbm"],
        "model_oip3_end_dbm": model[END_CODE],
        "transistor_oip3_end_dbm": transistor[END_CODE]["oip3_dbm"],
    }
    figures.update({
        "model_p1db_dbm": model_p1db,
        "transistor_p1db_dbm": transistor_p1db,
        "p1db_error_db": abs(model_p1db - transistor_p1db),
        "output_monotonic": monotonic,
        "transient_windows": len(list((folder / "fit").glob("window_*.txt"))) + len(codes),
    })
    return figures, fit.read_params(params)


def main():
    started = time.monotonic()
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise BenchError("SIGNOFF_DIR is not set")
        figures, values = bench(os.environ["SIGNOFF_DIR"])
    except (BenchError, fit.FitError, tones.MeasureError) as error:
        print(f"run_model.py: error: {error}", file=sys.stderr)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_minutes"] = (children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime) / 60
    figures["wall_minutes"] = (time.monotonic() - started) / 60
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
