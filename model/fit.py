#!/usr/bin/env python3
"""Fit the driver model's parameters from block simulations at one corner."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TONE_LOW_HZ = 2.35e9
TONE_HIGH_HZ = 2.45e9
IM3_LOW_HZ = 2 * TONE_LOW_HZ - TONE_HIGH_HZ
IM3_HIGH_HZ = 2 * TONE_HIGH_HZ - TONE_LOW_HZ
WINDOW_S = 20e-9
LOAD_OHM = 100.0
HELD_CODE = 4
FIT_DRIVES_DBM = (-35.0, -20.0)
CODES = range(8)
SET_NAMES = [str(code) for code in CODES] + ["off"]

COMPRESSION_START_DBM = -20.0
COMPRESSION_STEP_DB = 2.0
COMPRESSION_LEVELS = 14
COMPRESSION_SETTLE_S = 20e-9
COMPRESSION_LEVEL_S = 5e-9
COMPRESSION_READ_S = 2.5e-9
COMPRESSION_HZ = 2.4e9

DC_SPAN_V = 0.15


class FitError(Exception):
    pass


# phasors

def line_phasors(time, samples, frequencies_hz):
    """Complex amplitudes v = Re{P exp(j 2 pi f t)} on absolute time, over whole cycles."""
    time = np.asarray(time, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if len(time) < 3 or len(time) != len(samples):
        raise FitError("window is too short or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(samples))):
        raise FitError("window holds a value that is not finite")
    span = len(time) * (time[1] - time[0])
    phasors = []
    for frequency in frequencies_hz:
        cycles = frequency * span
        if abs(cycles - round(cycles)) > 1e-3:
            raise FitError(f"{frequency / 1e9:.6g} GHz is not a whole number of cycles in {span * 1e9:.6g} ns")
        phasors.append(2 * np.mean(samples * np.exp(-2j * np.pi * frequency * time)))
    return np.array(phasors)


def read_columns(path, columns):
    """Rows of an ngspice wrdata file, one time column before each value."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: file not found")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: garbled line {line.strip()[:60]!r}") from None
        if len(values) != 2 * columns:
            raise FitError(f"{path}:{number}: {len(values)} columns, expected {2 * columns}")
        rows.append(values)
    if len(rows) < 3:
        raise FitError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: value is not finite")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def read_window(path):
    """Output and gate voltages of one two-tone window, closing point dropped."""
    time, (output, gate) = read_columns(path, 2)
    steps = np.diff(time)
    if np.any(steps <= 0) or np.max(np.abs(steps - steps.mean())) > 0.01 * steps.mean():
        raise FitError(f"{path}: time step is not uniform")
    span = time[-1] - time[0]
    if abs(span - WINDOW_S) > 0.01 * steps.mean():
        raise FitError(f"{path}: window spans {span * 1e9:.6g} ns, expected {WINDOW_S * 1e9:.6g} ns")
    return time[:-1], output[:-1], gate[:-1]


def wave_phasors(time, output):
    """Tone and IM3 phasors per tone of the output wave in sqrt(W), against the sine sources.

    The memoryless model has one IM3 line, while the transistors' two sidebands differ by
    several dB, so the larger one is kept because the OIP3 figure reads the larger one.
    The delay seen between the two tones is removed first, so that the phases refer to
    the carrier.
    """
    frequencies = np.array([TONE_LOW_HZ, TONE_HIGH_HZ, IM3_LOW_HZ, IM3_HIGH_HZ])
    lines = line_phasors(time, output, frequencies)
    lines = lines / math.sqrt(2 * LOAD_OHM) / -1j
    slope = np.angle(lines[1] / lines[0]) / (TONE_HIGH_HZ - TONE_LOW_HZ)
    lines = lines * np.exp(-1j * slope * (frequencies - (TONE_LOW_HZ + TONE_HIGH_HZ) / 2))
    intermod = lines[2] if abs(lines[2]) > abs(lines[3]) else lines[3]
    return (lines[0] + lines[1]) / 2, intermod


def available_amplitude(pin_dbm):
    return math.sqrt(1e-3 * 10 ** (pin_dbm / 10))


# polynomial from two drives

def envelope_coefficients(drives, fundamentals, intermods):
    """a1, a3, a5 from the tone and IM3 phasors of two drives.

    For x = A (exp(-jwt) + exp(jwt)) the model gives the tone A a1 + 3 A^3 a3 + 10 A^5 a5
    and the IM3 line A^3 a3 + 5 A^5 a5.
    """
    (low, high), (fund_low, fund_high), (im3_low, im3_high) = drives, fundamentals, intermods
    if not 0 < low < high:
        raise FitError("the two drives must be positive and differ")
    ratio_low = im3_low / low**3
    ratio_high = im3_high / high**3
    a5 = (ratio_high - ratio_low) / (5 * (high**2 - low**2))
    a3 = ratio_low - 5 * low**2 * a5
    a1 = (fund_low - 3 * low**3 * a3 - 10 * low**5 * a5) / low
    return complex(a1), complex(a3), complex(a5)


def two_tone_lines(a1, a3, a5, amplitude):
    return (amplitude * a1 + 3 * amplitude**3 * a3 + 10 * amplitude**5 * a5,
            amplitude**3 * a3 + 5 * amplitude**5 * a5)


def limited_lines(coefficients, sat_amp, sat_order, amplitude, samples=256):
    """Tone and IM3 lines of the full model, limiter included, by a DFT over one envelope period."""
    a1, a3, a5 = coefficients
    phase = 2 * np.pi * np.arange(samples) / samples
    envelope = 2 * amplitude * np.cos(phase)
    output = (a1 + a3 * envelope**2 + a5 * envelope**4) * envelope
    output = rapp(np.abs(output), sat_amp, sat_order) * np.exp(1j * np.angle(output))
    return np.mean(output * np.exp(-1j * phase)), np.mean(output * np.exp(-3j * phase))


def limited_coefficients(drives, fundamentals, intermods, sat_amp, sat_order, rounds=20):
    """a1, a3, a5 such that the polynomial and limiter together meet the two drives' lines.

    The limiter's own share of each line is taken from the last estimate and removed from
    the targets before the closed-form fit, which converges in a few rounds at small drive.
    """
    coefficients = envelope_coefficients(drives, fundamentals, intermods)
    for _ in range(rounds):
        targets_fund, targets_im3 = [], []
        for drive, fundamental, intermod in zip(drives, fundamentals, intermods):
            fund_full, im3_full = limited_lines(coefficients, sat_amp, sat_order, drive)
            fund_bare, im3_bare = two_tone_lines(*coefficients, drive)
            targets_fund.append(fundamental - (fund_full - fund_bare))
            targets_im3.append(intermod - (im3_full - im3_bare))
        coefficients = envelope_coefficients(drives, targets_fund, targets_im3)
    return coefficients


# transconductor derivatives

def odd_terms(voltage, current, span=DC_SPAN_V):
    """g1, g3, g5 (coefficients of v, v^3, v^5) of a differential current against differential voltage."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = np.abs(voltage) <= span + 1e-12
    if inside.sum() < 12:
        raise FitError("too few DC points inside the fitting span")
    scaled = voltage[inside] / span
    basis = np.column_stack([scaled**power for power in (1, 3, 5, 7, 9)] + [np.ones_like(scaled)])
    solution, *_ = np.linalg.lstsq(basis, current[inside], rcond=None)
    return solution[0] / span, solution[1] / span**3, solution[2] / span**5


def code_coefficients(held, terms, gate_gain):
    """Per-code a1, a3, a5 from the held code's fit and each code's DC terms.

    For a gate voltage phasor V = H x the in-band terms of g3 v^3 and g5 v^5 are
    3/4 g3 |V|^2 V and 5/8 g5 |V|^4 V, so k3 and k5 carry those factors.
    """
    a1, a3, a5 = held
    g1, g3, g5 = terms[HELD_CODE]
    transfer = a1 / g1
    k3 = 0.75 * transfer * gate_gain**2
    k5 = 0.625 * transfer * gate_gain**4
    sets = {}
    for code, (c1, c3, c5) in terms.items():
        sets[code] = (a1 * c1 / g1, a3 + k3 * (c3 - g3), a5 + k5 * (c5 - g5))
    return sets


# compression

def rapp(amplitude, sat_amp, sat_order):
    return amplitude / (1 + (amplitude / sat_amp) ** (2 * sat_order)) ** (1 / (2 * sat_order))


def fit_compression(inputs, outputs, coefficients):
    """sat_amp and sat_order so that the limited polynomial meets the single-tone outputs in dB."""
    a1, a3, a5 = coefficients
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    polynomial = np.abs(a1 * inputs + a3 * inputs**3 + a5 * inputs**5)
    measured_db = 20 * np.log10(outputs)
    best = None
    for sat_order in np.arange(0.5, 8.01, 0.1):
        for sat_amp in np.exp(np.linspace(math.log(0.3 * outputs.max()), math.log(30 * outputs.max()), 200)):
            error = np.sum((20 * np.log10(rapp(polynomial, sat_amp, sat_order)) - measured_db) ** 2)
            if best is None or error < best[0]:
                best = (error, sat_amp, sat_order)
    return best[1], best[2]


# decks

def spiceinit(folder):
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not init.is_file():
        raise FitError(f"{init}: not found")
    shutil.copy(init, Path(folder) / ".spiceinit")


def top_netlist(folder):
    """The analog top without its block includes, which $SIGNOFF_NETLIST supplies."""
    text = (ROOT / "netlist/qualinea.spice").read_text()
    kept = [line for line in text.splitlines() if not re.match(r"^\s*\.include", line, re.IGNORECASE)]
    path = Path(folder) / "qualinea_top.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def deck_head(title, folder, top=True):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise FitError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    if top:
        lines += [f".include {top_netlist(folder)}", f".include {ROOT / 'bench/host.spice'}"]
    return lines


TONES = """\
vtone1_p source_p mid_p sin(0 {tone_amplitude} 2.35g)
vtone2_p mid_p 0 sin(0 {tone_amplitude} 2.45g)
vtone1_n source_n mid_n sin(0 {-tone_amplitude} 2.35g)
vtone2_n mid_n 0 sin(0 {-tone_amplitude} 2.45g)
rsource_p source_p rfin_p 50
rsource_n source_n rfin_n 50
xdut vdd 0 rfin_p rfin_n rfout_p rfout_n iref aux_en trim0 trim1 trim2 bias_on charge cas_on settled qualinea
xload rfout_p rfout_n 0 host_load
"""


def window_deck(folder, name, pin_dbm, aux, code=HELD_CODE):
    """Two-tone window as bench/twotone.spice runs it, with the gate voltage saved too."""
    lines = deck_head(f"qualinea model two-tone window {name}", folder)
    lines += [
        f".param trim={code}", f".param aux_level={aux}", f".param pin={pin_dbm}",
        ".param tone_amplitude={sqrt(8*100*1e-3*10**(pin/10))/2}",
        "xsupply vdd 0 host_supply",
        "xhost iref aux_en trim0 trim1 trim2 bias_on charge cas_on 0 host_running code={trim} aux={aux_level}",
        TONES,
        ".option reltol=1e-6 vntol=1e-9 abstol=1e-15 method=trap",
        ".control", "set num_threads=1",
        "save rfout_p rfout_n xdut.gate_p xdut.gate_n",
        "tran 2.5p 50n 30n 2.5p",
        "let vo = v(rfout_p) - v(rfout_n)",
        "let vg = v(xdut.gate_p) - v(xdut.gate_n)",
        "linearize vo vg",
        f"wrdata {name}.txt vo vg",
        "echo window_done = 1",
        ".endc", ".end",
    ]
    return lines


# Each state runs a short transient from its operating point, because a failed
# operating point turns silently into a transient one and currents read wrong.
NODES = ("vb_main", "vb_aux", "cas", "drain_p", "drain_n", "rep", "rep_fb")
STATES = [(code, 1, 1) for code in CODES] + [(HELD_CODE, 0, 1), (HELD_CODE, 0, 0)]


def operating_deck(folder):
    lines = deck_head("qualinea model operating points per code", folder)
    lines += [
        ".param code=4", ".param aux=1", ".param running=1",
        "xsupply vdd 0 host_supply",
        "ven en 0 {vdd*running}",
        "xreference iref en 0 host_reference",
        "xtrim trim0 trim1 trim2 0 host_trim code={code}",
        "vaux_en aux_en 0 {vdd*aux*running}",
        "vbias_on bias_on 0 {vdd*running}",
        "vcharge charge 0 0",
        "vcas_on cas_on 0 {vdd*running}",
        "rfin_p rfin_p 0 50", "rfin_n rfin_n 0 50",
        "xdut vdd 0 rfin_p rfin_n rfout_p rfout_n iref aux_en trim0 trim1 trim2 bias_on charge cas_on settled qualinea",
        "xload rfout_p rfout_n 0 host_load",
        ".option reltol=1e-5 method=gear",
        ".control", "set num_threads=1",
        "save v.xsupply.vsupply#branch " + " ".join(f"xdut.{node}" for node in NODES),
    ]
    for code, aux, running in STATES:
        lines += [
            f"alterparam code = {code}", f"alterparam aux = {aux}", f"alterparam running = {running}",
            "reset", "tran 50p 200n",
            "meas tran idd avg v.xsupply.vsupply#branch from=150n to=200n",
            "let last = length(time) - 1",
        ]
        lines += [f"let final_{node} = v(xdut.{node})[last]" for node in NODES]
        lines += [f"echo state {code} {aux} {running} $&idd " + " ".join(f"$&final_{node}" for node in NODES)]
    lines += ["echo operating_done = 1", ".endc", ".end"]
    return lines



def parse_states(text):
    states = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "state":
            continue
        if len(fields) != 5 + len(NODES):
            raise FitError(f"garbled operating point line {line!r}")
        try:
            code, aux, running = (int(field) for field in fields[1:4])
            values = [float(field) for field in fields[4:]]
        except ValueError:
            raise FitError(f"garbled operating point line {line!r}") from None
        states[(code, aux, running)] = {"idd_a": -values[0], **dict(zip(NODES, values[1:]))}
    missing = [state for state in STATES if state not in states]
    if missing:
        raise FitError(f"operating points missing for {missing}")
    return states


def derivative_deck(folder, states):
    """DC sweep of the transconductor alone against differential gate voltage, at each code's bias."""
    lines = deck_head("qualinea model transconductor derivatives", folder, top=False)
    held = states[(HELD_CODE, 1, 1)]
    lines += [
        ".param vb_main=0 vb_aux=0",
        "vdiff diff 0 0",
        "bgate_p gate_p 0 v = vb_main + v(diff)/2",
        "bgate_n gate_n 0 v = vb_main - v(diff)/2",
        "baux_p aux_p 0 v = vb_aux + v(diff)/2",
        "baux_n aux_n 0 v = vb_aux - v(diff)/2",
        f"vdrain_p drain_p 0 {held['drain_p']:.6g}",
        f"vdrain_n drain_n 0 {held['drain_n']:.6g}",
        f"vcas cas 0 {held['cas']:.6g}",
        f"vrep rep 0 {held['rep']:.6g}",
        f"vrep_fb rep_fb 0 {held['rep_fb']:.6g}",
        "xcore drain_p drain_n gate_p gate_n aux_p aux_n auxmid_p auxmid_n cas cas rep rep_fb 0 qualinea_core",
        ".control", "set num_threads=1",
    ]
    for code in CODES:
        state = states[(code, 1, 1)]
        lines += [
            f"alterparam vb_main = {state['vb_main']:.9g}",
            f"alterparam vb_aux = {state['vb_aux']:.9g}",
            "reset", "dc vdiff -0.3 0.3 0.005",
            "let idiff = i(vdrain_n) - i(vdrain_p)",
            f"wrdata dc_code_{code}.txt idiff",
        ]
    lines += ["echo derivative_done = 1", ".endc", ".end"]
    return lines


def compression_deck(folder):
    """Single tone at 2.4 GHz stepped in available power at the held code."""
    lines = deck_head("qualinea model single-tone compression", folder)
    points = [(0.0, COMPRESSION_START_DBM)]
    for level in range(COMPRESSION_LEVELS):
        start = COMPRESSION_SETTLE_S + level * COMPRESSION_LEVEL_S
        points.append((start, COMPRESSION_START_DBM + level * COMPRESSION_STEP_DB))
        points.append((start + COMPRESSION_LEVEL_S - 1e-12, COMPRESSION_START_DBM + level * COMPRESSION_STEP_DB))
    pwl = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    stop = COMPRESSION_SETTLE_S + COMPRESSION_LEVELS * COMPRESSION_LEVEL_S
    lines += [
        "xsupply vdd 0 host_supply",
        f"xhost iref aux_en trim0 trim1 trim2 bias_on charge cas_on 0 host_running code={HELD_CODE} aux=1",
        f"vpin pin 0 pwl({pwl})",
        f"btone_p source_p 0 v = sqrt(8*100*1e-3*pow(10, v(pin)/10))/2 * sin(2*pi*{COMPRESSION_HZ:g}*time)",
        f"btone_n source_n 0 v = -sqrt(8*100*1e-3*pow(10, v(pin)/10))/2 * sin(2*pi*{COMPRESSION_HZ:g}*time)",
        "rsource_p source_p rfin_p 50", "rsource_n source_n rfin_n 50",
        "xdut vdd 0 rfin_p rfin_n rfout_p rfout_n iref aux_en trim0 trim1 trim2 bias_on charge cas_on settled qualinea",
        "xload rfout_p rfout_n 0 host_load",
        ".option reltol=1e-5 method=trap",
        ".control", "set num_threads=1",
        "save rfout_p rfout_n",
        f"tran 5p {stop:.6g} 0 5p",
        "let vo = v(rfout_p) - v(rfout_n)",
        "linearize vo",
        "wrdata compression.txt vo",
        "echo compression_done = 1",
        ".endc", ".end",
    ]
    return lines


def compression_levels(time, output):
    """Available input and output wave amplitudes, sqrt(W), of each level's last whole cycles."""
    inputs, outputs = [], []
    for level in range(COMPRESSION_LEVELS):
        stop = COMPRESSION_SETTLE_S + (level + 1) * COMPRESSION_LEVEL_S
        inside = (time >= stop - COMPRESSION_READ_S - 1e-13) & (time < stop - 1e-13)
        phasor = line_phasors(time[inside], output[inside], [COMPRESSION_HZ])[0]
        inputs.append(available_amplitude(COMPRESSION_START_DBM + level * COMPRESSION_STEP_DB))
        outputs.append(abs(phasor) / math.sqrt(2 * LOAD_OHM))
    return np.array(inputs), np.array(outputs)


def run_deck(folder, name, lines, done):
    folder = Path(folder)
    deck = folder / f"{name}.spice"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or f"{done} = 1" not in result.stdout:
        raise FitError(f"ngspice failed on {deck}, see {name}.log")
    if re.search(r"^\s*error", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE):
        raise FitError(f"ngspice reported an error on {deck}, see {name}.log")
    return result.stdout


def window_name(pin_dbm, aux):
    return f"window_{'on' if aux else 'off'}_{-pin_dbm:g}"


# parameter file

def read_params(path):
    values = {}
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: file not found")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise FitError(f"{path}:{number}: unreadable line {line!r}") from None
        if not math.isfinite(values[fields[0]]):
            raise FitError(f"{path}:{number}: value is not finite")
    return values


def write_params(path, values):
    with open(path, "w") as handle:
        handle.write("# driver model parameters, generated by model/fit.py\n")
        for name, value in values.items():
            handle.write(f"{name} {value:.9g}\n")


def coefficient_values(name, coefficients, idd_ma):
    a1, a3, a5 = coefficients
    return {
        f"a1_re_{name}": a1.real, f"a1_im_{name}": a1.imag,
        f"a3_re_{name}": a3.real, f"a3_im_{name}": a3.imag,
        f"a5_re_{name}": a5.real, f"a5_im_{name}": a5.imag,
        f"idd_ma_{name}": idd_ma,
    }


# fit

def simulate(folder, jobs):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    work = {}
    for aux in (1, 0):
        for pin in FIT_DRIVES_DBM:
            name = window_name(pin, aux)
            work[name] = (window_deck(folder, name, pin, aux), "window_done")
    work["compression"] = (compression_deck(folder), "compression_done")

    def operating_then_derivatives():
        text = run_deck(folder, "operating", operating_deck(folder), "operating_done")
        states = parse_states(text)
        run_deck(folder, "derivatives", derivative_deck(folder, states), "derivative_done")
        return states

    def settle():
        result = subprocess.run([sys.executable, str(ROOT / "model/settle_fit.py"), "--out",
                                 str(folder / "settle_params.txt"), "--dir", str(folder)],
                                capture_output=True, text=True, cwd=ROOT)
        (folder / "settle_fit.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise FitError(f"model/settle_fit.py failed, see {folder / 'settle_fit.log'}")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_deck, folder, name, lines, done) for name, (lines, done) in work.items()]
        states_future = pool.submit(operating_then_derivatives)
        settle_future = pool.submit(settle)
        for future in futures + [settle_future]:
            future.result()
        return states_future.result()


def fit(folder, states):
    folder = Path(folder)
    values = {}
    sets = {}
    lines_all = {}
    gate_gain = None
    for aux in (1, 0):
        drives, fundamentals, intermods = [], [], []
        for pin in FIT_DRIVES_DBM:
            time, output, gate = read_window(folder / f"{window_name(pin, aux)}.txt")
            fundamental, intermod = wave_phasors(time, output)
            drives.append(available_amplitude(pin))
            fundamentals.append(fundamental)
            intermods.append(intermod)
            if aux and gate_gain is None:
                tones = line_phasors(time, gate, [TONE_LOW_HZ, TONE_HIGH_HZ])
                gate_gain = float(np.mean(np.abs(tones))) / available_amplitude(pin)
        sets[aux] = envelope_coefficients(drives, fundamentals, intermods)
        drives_all = drives
        lines_all[aux] = (fundamentals, intermods)

    # The limiter adds to IM3 at the fit drives, so limiter and polynomial are fitted in turn.
    time, (output,) = read_columns(folder / "compression.txt", 1)
    inputs, outputs = compression_levels(time, output)
    for _ in range(3):
        sat_amp, sat_order = fit_compression(inputs, outputs, sets[1])
        for aux in (1, 0):
            sets[aux] = limited_coefficients(drives_all, *lines_all[aux], sat_amp, sat_order)
    values["sat_amp"], values["sat_order"] = sat_amp, sat_order

    terms = {}
    for code in CODES:
        voltage, (current,) = read_columns(folder / f"dc_code_{code}.txt", 1)
        terms[code] = odd_terms(voltage, current)
    per_code = code_coefficients(sets[1], terms, gate_gain)

    for code in CODES:
        values.update(coefficient_values(str(code), per_code[code], states[(code, 1, 1)]["idd_a"] * 1e3))
    values.update(coefficient_values("off", sets[0], states[(HELD_CODE, 0, 1)]["idd_a"] * 1e3))

    values["idd_off_ua"] = states[(HELD_CODE, 0, 0)]["idd_a"] * 1e6

    settle = read_params(folder / "settle_params.txt")
    for name in ("tau_raw_ns", "tau_main_ns", "tau_charge_ns", "tau_cas_ns", "tau_aux_ns", "settled_offset"):
        if name not in settle:
            raise FitError(f"model/settle_fit.py wrote no {name}")
    values.update(settle)

    values["gate_gain_v"] = gate_gain
    for code in CODES:
        values[f"gm1_{code}"], values[f"gm3_{code}"], values[f"gm5_{code}"] = terms[code]
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the driver model from block simulations.")
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--dir", help="simulation folder (default $SIGNOFF_DIR/fit)")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    arguments = parser.parse_args(argv)

    try:
        base = arguments.dir or (os.environ.get("SIGNOFF_DIR") and str(Path(os.environ["SIGNOFF_DIR"]) / "fit"))
        if not base:
            raise FitError("no folder: give --dir or set SIGNOFF_DIR")
        states = simulate(base, max(1, min(arguments.jobs, 3)))
        values = fit(base, states)
    except FitError as error:
        print(f"fit.py: error: {error}", file=sys.stderr)
        return 1

    write_params(arguments.out, values)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
