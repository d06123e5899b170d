#!/usr/bin/env python3
"""Fit the wake-up time constants of the behavioural model to the bias network's block run."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "bias_settle.spice"
COLUMNS = ["bias_on", "charge", "cas_on", "vb_raw", "vb_main", "cas", "vb_aux", "settled",
           "vb_raw_slow", "vb_main_slow", "cas_slow", "vb_aux_slow", "settled_slow", "idd_slow"]
TT_HEADER = """* tt, written by model/settle_fit.py outside signoff
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2
"""


class FitError(Exception):
    pass


# waveform file

def read_waveforms(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no waveform file")
    lines = path.read_text().split("\n")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(COLUMNS) + 1:
            raise FitError(f"{path}:{number}: {len(fields)} columns, expected {len(COLUMNS) + 1}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: unreadable number")
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if len(rows) < 100:
        raise FitError(f"{path}: only {len(rows)} samples")
    time = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise FitError(f"{path}: time does not increase")
    waves = {"time": time}
    for index, name in enumerate(COLUMNS, start=1):
        waves[name] = [row[index] for row in rows]
    return waves


# edges and fits

def crossing(time, values, level, start=0.0, rising=True):
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            fraction = (level - before) / (after - before)
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise FitError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {start:g}")


def value_at(time, values, at):
    for index in range(1, len(time)):
        if time[index] >= at:
            fraction = (at - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    raise FitError(f"no sample at {at:g}")


def exponential_tau(time, values, start, low=0.2, high=0.8):
    """Time constant of a step response from start, from the first crossings of
    the fractions low and high of the step to its final value. The bias nodes
    overshoot when the cascode comes on, so a fit over the whole response
    would depend on the overshoot rather than on the rise."""
    initial = values[min(range(len(time)), key=lambda i: abs(time[i] - start))]
    final = values[-1]
    step = final - initial
    if abs(step) < 1e-6:
        raise FitError("step response has no step")
    rising = step > 0
    early = crossing(time, values, initial + low * step, start, rising)
    late = crossing(time, values, initial + high * step, early, rising)
    if late <= early:
        raise FitError("step response does not settle")
    return (late - early) / math.log((1 - low) / (1 - high))


def follower_tau(time, source, follower, start, stop):
    """Time constant of a first-order lag that takes source to follower over
    [start, stop], by golden-section search on the squared error."""
    window = [i for i, t in enumerate(time) if start <= t <= stop]
    if len(window) < 10:
        raise FitError("too few points in the follower window")

    def error(tau):
        state = follower[window[0]]
        total = 0.0
        for previous, index in zip(window, window[1:]):
            decay = math.exp(-(time[index] - time[previous]) / tau)
            state = source[index] + (state - source[index]) * decay
            total += (state - follower[index]) ** 2
        return total

    low, high = math.log(1e-12), math.log(1e-6)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if error(math.exp(left)) < error(math.exp(right)):
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)
    if tau < 1.1e-12 or tau > 0.9e-6:
        raise FitError("follower time constant at the end of its range")
    return tau


def fit(waves):
    time = waves["time"]
    vdd = max(waves["bias_on"])
    bias_at = crossing(time, waves["bias_on"], vdd / 2)
    charge_end = crossing(time, waves["charge"], vdd / 2, start=bias_at, rising=False)
    cas_at = crossing(time, waves["cas_on"], vdd / 2)

    # mirror and aux loop from the copy without fast charge
    tau_raw = exponential_tau(time, waves["vb_raw_slow"], bias_at)
    tau_aux = exponential_tau(time, waves["vb_aux_slow"], bias_at)
    tau_main = follower_tau(time, waves["vb_raw_slow"], waves["vb_main_slow"], bias_at, cas_at)

    # fast charge and cascode switch
    tau_charge = follower_tau(time, waves["vb_raw"], waves["vb_main"], bias_at + 5e-9, charge_end)
    tau_cas = exponential_tau(time, waves["cas"], cas_at)

    # comparator trip, the last rising edge of the copy without fast charge
    settled = waves["settled_slow"]
    last_rise = None
    for index in range(1, len(time)):
        if settled[index - 1] < vdd / 2 <= settled[index]:
            last_rise = index
    if last_rise is None or settled[-1] < vdd / 2:
        raise FitError("settled never stays high")
    raw_final = waves["vb_raw_slow"][-1]
    offset = (waves["vb_raw_slow"][last_rise] - waves["vb_main_slow"][last_rise]) / raw_final

    # vb_aux kick from the fast charge
    # We read vb_aux as charge starts to fall, because the switch feedthrough
    # pulls it down by about 1 % during the edge itself.
    aux_final = waves["vb_aux"][-1]
    if aux_final <= 0.0:
        raise FitError("vb_aux does not settle above zero")
    charge_leaving = crossing(time, waves["charge"], 0.99 * vdd, start=bias_at, rising=False)
    if not 0.0 <= charge_end - charge_leaving < 5e-9:
        raise FitError("charge does not fall in one clean edge")
    kick = value_at(time, waves["vb_aux"], charge_leaving) / aux_final - 1.0

    # vb_aux kick from the cascodes switching on, the rise to its peak within 50 ns
    before = value_at(time, waves["vb_aux"], cas_at)
    peak = max(value for t, value in zip(time, waves["vb_aux"]) if cas_at <= t <= cas_at + 50e-9)
    cas_kick = (peak - before) / aux_final

    return {
        "tau_raw_ns": tau_raw * 1e9,
        "tau_main_ns": tau_main * 1e9,
        "tau_charge_ns": tau_charge * 1e9,
        "tau_cas_ns": tau_cas * 1e9,
        "tau_aux_ns": tau_aux * 1e9,
        "settled_offset": abs(offset),
        "aux_kick": kick,
        "aux_cas_kick": cas_kick,
    }


# simulation

def build_deck(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    lines = []
    if header and netlist:
        lines.append("* bias_settle under signoff, combined by model/settle_fit.py")
        lines.append(f".include {header}")
        lines.append(f".include {netlist}")
        drop = re.compile(r"^\.include\s+\.\./netlist/", re.IGNORECASE)
    else:
        models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
        lines.append(TT_HEADER.format(models=models))
        drop = None
    for line in DECK.read_text().split("\n")[1:]:
        if drop and drop.match(line):
            continue
        line = re.sub(r"^\.include\s+(\.\./\S+|host\.spice)",
                      lambda match: ".include " + str((DECK.parent / match.group(1)).resolve()), line)
        lines.append(line)
    deck = Path(folder) / "bias_settle_run.spice"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def simulate(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not (folder / ".spiceinit").exists() and init.is_file():
        shutil.copy(init, folder / ".spiceinit")
    deck = build_deck(folder)
    waves = folder / "bias_settle.txt"
    if waves.exists():
        waves.unlink()
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "bias_settle.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "bias_settle_done = 1" not in result.stdout:
        raise FitError(f"ngspice failed on {deck}, see {folder / 'bias_settle.log'}")
    return waves


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--waves", help="fit this waveform file instead of simulating")
    parser.add_argument("--dir", help="simulation folder (default $SIGNOFF_DIR or beside --out)")
    args = parser.parse_args()
    try:
        if args.waves:
            waves = Path(args.waves)
        else:
            folder = args.dir or os.environ.get("SIGNOFF_DIR") or str(Path(args.out).resolve().parent)
            waves = simulate(Path(folder) / "bias_settle")
        values = fit(read_waveforms(waves))
    except FitError as error:
        print(f"settle_fit: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write("# wake-up time constants and vb_aux kick, written by model/settle_fit.py\n")
        for name, value in values.items():
            handle.write(f"{name} {value:.6g}\n")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
