#!/usr/bin/env python3
"""Sequencer benches in Icarus: seq_bench (around the model) and seq_reset."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# nominal RF set for the sequencer bench, 12 dB gain and weak odd-order terms
RF_NOMINAL = {"a1_re": 10 ** (12 / 20), "a1_im": 0.0, "a3_re": -0.5, "a3_im": 0.0,
              "a5_re": 0.0, "a5_im": 0.0, "idd_ma": 10.0}
RF_SHARED = {"sat_amp": 1.0, "sat_order": 2.0, "idd_off_ua": 0.1}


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


def seq_bench(folder):
    settle = folder / "settle.txt"
    run([sys.executable, str(ROOT / "model" / "settle_fit.py"), "--out", str(settle),
         "--dir", str(folder)], folder, "settle_fit.log")

    params = folder / "model_params.txt"
    lines = ["# sequencer bench parameters, written by tb/run_seq.py"]
    lines += [line for line in settle.read_text().split("\n") if line and not line.startswith("#")]
    for code in [str(k) for k in range(8)] + ["off"]:
        lines += [f"{name}_{code} {value:.6g}" for name, value in RF_NOMINAL.items()]
    lines += [f"{name} {value:.6g}" for name, value in RF_SHARED.items()]
    params.write_text("\n".join(lines) + "\n")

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


def seq_reset(folder):
    sources = [ROOT / "tb" / "qualinea_seq_reset_tb.sv", ROOT / "rtl" / "qualinea_seq.sv"]
    run(["iverilog", "-g2012", "-o", "seq_reset.vvp"] + [str(s) for s in sources], folder, "compile.log")
    output = run(["vvp", "-n", "seq_reset.vvp"], folder, "seq_reset.log")
    for line in output.split("\n"):
        if line.startswith("unknown output"):
            print(line)
    print(f"unknown_outputs = {figure(output, 'unknown_outputs')}")


def main():
    benches = {"seq_bench": seq_bench, "seq_reset": seq_reset}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        raise SystemExit("usage: run_seq.py seq_bench|seq_reset")
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = Path(tempfile.mkdtemp(prefix="qualinea_seq_"))
    benches[sys.argv[1]](folder)


if __name__ == "__main__":
    main()
