#!/usr/bin/env python3
"""Sequencer benches in Icarus: seq_bench (around the model) and seq_reset."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# RF sets for the sequencer bench, one for every trim code and one for aux off
# The aux-off set is 1 dB lower with a stronger third-order term, so that the
# bench sees aux_en in the output.
RF_AUX_ON = {"a1_re": 10 ** (12 / 20), "a1_im": 0.0, "a3_re": -0.5, "a3_im": 0.0,
             "a5_re": 0.0, "a5_im": 0.0, "idd_ma": 10.0}
RF_AUX_OFF = {"a1_re": 10 ** (11 / 20), "a1_im": 0.0, "a3_re": -2.0, "a3_im": 0.0,
              "a5_re": 0.0, "a5_im": 0.0, "idd_ma": 8.0}
RF_SHARED = {"sat_amp": 1.0, "sat_order": 2.0, "clamp_power_w": 1.0, "idd_off_ua": 0.1}


def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        raise SystemExit(f"run_seq: {' '.join(map(str, command))} failed ({result.returncode})")
    return result.stdout


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(values) != 1:
        raise SystemExit(f"run_seq: no single '{name} = N' line in the simulation output")
    return int(values[0])


def settle_fit(folder):
    settle = folder / "settle.txt"
    run([sys.executable, str(ROOT / "model" / "settle_fit.py"), "--out", str(settle),
         "--dir", str(folder)], folder, "settle_fit.log")
    return settle


def write_params(settle, params, header):
    lines = [header]
    lines += [line for line in settle.read_text().split("\n") if line and not line.startswith("#")]
    for code, rf in [(str(k), RF_AUX_ON) for k in range(8)] + [("off", RF_AUX_OFF)]:
        lines += [f"{name}_{code} {value:.6g}" for name, value in rf.items()]
    lines += [f"{name} {value:.6g}" for name, value in RF_SHARED.items()]
    params.write_text("\n".join(lines) + "\n")


def seq_bench(folder):
    settle = settle_fit(folder)
    params = folder / "model_params.txt"
    write_params(settle, params, "# sequencer bench parameters, written by tb/run_seq.py")

    sources = [ROOT / "tb" / "qualinea_seq_tb.sv", ROOT / "rtl" / "qualinea_seq.sv",
               ROOT / "model" / "qualinea_model.sv"]
    run(["iverilog", "-g2012", "-o", "seq_bench.vvp"] + [str(s) for s in sources], folder, "compile.log")
    output = run(["vvp", "-n", "seq_bench.vvp", f"+model_params={params}"], folder, "seq_bench.log")
    for line in output.split("\n"):
        if line.startswith("FAIL"):
            print(line)
    for line in settle.read_text().split("\n"):
        if line and not line.startswith("#"):
            name, value = line.split()
            print(f"{name} = {value}")
    print(f"failures = {figure(output, 'failures')}")


# The bench test in tests/ reads a committed parameter file instead of running
# ngspice, and this writes it from a fresh settle fit at tt.
def model_params(folder, out):
    settle = settle_fit(folder)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    if not commit:
        raise SystemExit("run_seq: cannot read the commit")
    write_params(settle, out, f"# sequencer bench parameters, written by "
                              f"python3 tb/run_seq.py model_params --out {os.path.relpath(out, ROOT)} "
                              f"at {commit}")


def seq_reset(folder):
    sources = [ROOT / "tb" / "qualinea_seq_reset_tb.sv", ROOT / "rtl" / "qualinea_seq.sv"]
    run(["iverilog", "-g2012", "-o", "seq_reset.vvp"] + [str(s) for s in sources], folder, "compile.log")
    output = run(["vvp", "-n", "seq_reset.vvp"], folder, "seq_reset.log")
    for line in output.split("\n"):
        if line.startswith("unknown output"):
            print(line)
    print(f"unknown_outputs = {figure(output, 'unknown_outputs')}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["seq_bench", "seq_reset", "model_params"])
    parser.add_argument("--out", help="parameter file to write (model_params only)")
    arguments = parser.parse_args()
    if (arguments.bench == "model_params") != bool(arguments.out):
        parser.error("--out goes with model_params, and only with it")
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = Path(tempfile.mkdtemp(prefix="qualinea_seq_"))
    if arguments.bench == "model_params":
        model_params(folder, Path(arguments.out).resolve())
    elif arguments.bench == "seq_bench":
        seq_bench(folder)
    else:
        seq_reset(folder)


if __name__ == "__main__":
    main()
