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
FIT_CODES = (0, 4, 7)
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


def line_dbm(phasor):
    power = abs(phasor) ** 2
    if not power > 0:
        raise FitError("a spectral line is zero")
    return 10 * math.log10(power / 1e-3)


def window_figures(time, output):
    """Tone (mean of the two in dB), larger IM3 and OIP3 of one window, in dBm, as tones.py reads them."""
    frequencies = [TONE_LOW_HZ, TONE_HIGH_HZ, IM3_LOW_HZ, IM3_HIGH_HZ]
    lines = line_phasors(time, output, frequencies) / math.sqrt(2 * LOAD_OHM)
    tone = (line_dbm(lines[0]) + line_dbm(lines[1])) / 2
    intermod = max(line_dbm(lines[2]), line_dbm(lines[3]))
    return tone, intermod, tone + (tone - intermod) / 2


def clamp_power(drives_dbm=FIT_DRIVES_DBM):
    """Peak envelope power |x|^2 of the strongest fitted two-tone drive, in W."""
    return (2 * available_amplitude(max(drives_dbm))) ** 2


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


def polynomial_gain(coefficients, power, clamp=math.inf):
    """a1 + a3 |x|^2 + a5 |x|^4 with |x|^2 held at clamp above it, as the model computes it."""
    a1, a3, a5 = coefficients
    power = np.minimum(power, clamp)
    return a1 + a3 * power + a5 * power**2


def model_output(coefficients, sat_amp, sat_order, envelope, clamp):
    """Output envelope of the model for input envelope samples, bias settled, as the RF path computes it.

    The limiter acts only where |x|^2 exceeds the clamp, and is scaled to unity there. A Rapp
    limiter of low order acting at every drive adds a |y|^(2 sat_order) term that the polynomial
    can cancel at the two fit drives but not between them.
    """
    envelope = np.asarray(envelope, dtype=complex)
    power = np.abs(envelope) ** 2
    output = polynomial_gain(coefficients, power, clamp) * envelope
    amplitude = np.abs(output)
    above = power > clamp
    limited = np.ones_like(amplitude)
    reference = amplitude[above] * np.sqrt(clamp / power[above])
    limited[above] = rapp(amplitude[above], sat_amp, sat_order) / rapp(reference, sat_amp, sat_order) \
        * reference / amplitude[above]
    return output * limited


def model_lines(coefficients, sat_amp, sat_order, amplitude, clamp, samples=256):
    """Tone and IM3 lines of the model for two tones of amplitude each, by a DFT over one envelope period."""
    phase = 2 * np.pi * np.arange(samples) / samples
    output = model_output(coefficients, sat_amp, sat_order, 2 * amplitude * np.cos(phase), clamp)
    return np.mean(output * np.exp(-1j * phase)), np.mean(output * np.exp(-3j * phase))


# other codes

def interpolate_codes(fitted, abscissa):
    """Coefficient sets of every code, linear in each complex coefficient between the fitted codes.

    fitted maps a code to its (a1, a3, a5) and abscissa maps every code to the value that the
    interpolation runs against (the code itself, or its vb_aux). Codes outside the fitted ones
    extend the nearest segment.
    """
    known = sorted(fitted, key=lambda code: abscissa[code])
    if len(known) < 2:
        raise FitError("interpolation needs at least two fitted codes")
    places = [abscissa[code] for code in known]
    if any(later <= earlier for earlier, later in zip(places, places[1:])):
        raise FitError("the fitted codes' abscissae must differ and follow the code")
    sets = {}
    for code, place in abscissa.items():
        segment = min(max(np.searchsorted(places, place) - 1, 0), len(known) - 2)
        left, right = known[segment], known[segment + 1]
        weight = (place - abscissa[left]) / (abscissa[right] - abscissa[left])
        sets[code] = tuple(complex(low + weight * (high - low)) for low, high in zip(fitted[left], fitted[right]))
    return sets


def code_abscissa(states):
    """Each code's vb_aux in its running operating point, which the interpolation runs against.

    The auxiliary pair's odd-order terms follow its gate bias, and the steps of vb_aux between
    codes need not be equal at every corner. At tt they are, and the code would do as well.
    """
    return {code: states[(code, 1, 1)]["vb_aux"] for code in CODES}


# compression

def rapp(amplitude, sat_amp, sat_order):
    return amplitude / (1 + (amplitude / sat_amp) ** (2 * sat_order)) ** (1 / (2 * sat_order))


def single_tone_output(coefficients, sat_amp, sat_order, inputs, clamp):
    """Output wave amplitude of the model for a single tone of available amplitude inputs, sqrt(W)."""
    return np.abs(model_output(coefficients, sat_amp, sat_order, inputs, clamp))


def fit_compression(inputs, outputs, coefficients, clamp):
    """sat_amp and sat_order so that the model meets the single-tone outputs in dB."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(inputs) < 4 or len(inputs) != len(outputs) or not np.all(outputs > 0):
        raise FitError("the compression run needs at least four positive levels")
    if np.sum(inputs**2 > clamp) < 3:
        raise FitError("fewer than three compression levels lie above the clamp")
    polynomial = np.abs(polynomial_gain(coefficients, inputs**2, clamp) * inputs)
    reference = polynomial * np.sqrt(np.minimum(clamp / inputs**2, 1.0))
    measured_db = 20 * np.log10(outputs)

    def search(orders, amplitudes):
        order = orders[:, None, None]
        amplitude = amplitudes[None, :, None]
        limited = rapp(polynomial, amplitude, order) / rapp(reference, amplitude, order) * reference
        error = np.sum((20 * np.log10(limited) - measured_db) ** 2, axis=2)
        row, column = np.unravel_index(np.argmin(error), error.shape)
        return orders[row], amplitudes[column]

    # coarse grid, then three finer ones around the best point
    sat_order, sat_amp = search(np.arange(0.5, 8.001, 0.05),
                                np.exp(np.linspace(math.log(0.3 * outputs.max()), math.log(30 * outputs.max()), 300)))
    order_span, amp_span = 0.1, 0.03
    for _ in range(3):
        sat_order, sat_amp = search(np.linspace(max(0.3, sat_order - order_span), sat_order + order_span, 41),
                                    sat_amp * np.exp(np.linspace(-amp_span, amp_span, 41)))
        order_span, amp_span = order_span / 5, amp_span / 5
    return float(sat_amp), float(sat_order)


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


def window_name(pin_dbm, aux, code=HELD_CODE):
    return f"window_code{code}_{-pin_dbm:g}" if aux else f"window_off_{-pin_dbm:g}"


def fit_windows():
    """(name, pin, aux, code) of every two-tone window of the fit."""
    windows = [(window_name(pin, 1, code), pin, 1, code) for code in FIT_CODES for pin in FIT_DRIVES_DBM]
    return windows + [(window_name(pin, 0), pin, 0, HELD_CODE) for pin in FIT_DRIVES_DBM]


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
    work = {name: (window_deck(folder, name, pin, aux, code), "window_done") for name, pin, aux, code in fit_windows()}
    work["compression"] = (compression_deck(folder), "compression_done")

    def settle():
        result = subprocess.run([sys.executable, str(ROOT / "model/settle_fit.py"), "--out",
                                 str(folder / "settle_params.txt"), "--dir", str(folder)],
                                capture_output=True, text=True, cwd=ROOT)
        (folder / "settle_fit.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise FitError(f"model/settle_fit.py failed, see {folder / 'settle_fit.log'}")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        states_future = pool.submit(run_deck, folder, "operating", operating_deck(folder), "operating_done")
        settle_future = pool.submit(settle)
        futures = [pool.submit(run_deck, folder, name, lines, done) for name, (lines, done) in work.items()]
        for future in futures + [settle_future]:
            future.result()
        return parse_states(states_future.result())


def fit(folder, states):
    """Parameter values, and the fit windows' own figures as rows (set, pin, tone, IM3, OIP3)."""
    folder = Path(folder)
    drives = [available_amplitude(pin) for pin in FIT_DRIVES_DBM]
    lines = {}
    figures = []
    for name, pin, aux, code in fit_windows():
        time, output, _ = read_window(folder / f"{name}.txt")
        key = code if aux else "off"
        fundamental, intermod = wave_phasors(time, output)
        fundamentals, intermods = lines.setdefault(key, ([], []))
        fundamentals.append(fundamental)
        intermods.append(intermod)
        figures.append((str(key), pin, *window_figures(time, output)))

    # Above the strongest fit window the polynomial is an extrapolation whose a5 term turns the
    # gain back up, so its power term is held there and the limiter alone carries compression.
    clamp = clamp_power()
    sets = {key: envelope_coefficients(drives, *lines[key]) for key in lines}
    time, (output,) = read_columns(folder / "compression.txt", 1)
    inputs, outputs = compression_levels(time, output)
    sat_amp, sat_order = fit_compression(inputs, outputs, sets[HELD_CODE], clamp)

    per_code = interpolate_codes({code: sets[code] for code in FIT_CODES}, code_abscissa(states))

    values = {"sat_amp": sat_amp, "sat_order": sat_order, "clamp_power_w": clamp}
    for code in CODES:
        values.update(coefficient_values(str(code), per_code[code], states[(code, 1, 1)]["idd_a"] * 1e3))
    values.update(coefficient_values("off", sets["off"], states[(HELD_CODE, 0, 1)]["idd_a"] * 1e3))
    values["idd_off_ua"] = states[(HELD_CODE, 0, 0)]["idd_a"] * 1e6

    settle = read_params(folder / "settle_params.txt")
    for name in ("tau_raw_ns", "tau_main_ns", "tau_charge_ns", "tau_cas_ns", "tau_aux_ns", "settled_offset"):
        if name not in settle:
            raise FitError(f"model/settle_fit.py wrote no {name}")
    values.update(settle)
    return values, figures


def write_figures(path, figures):
    with open(path, "w") as handle:
        handle.write("# transistor fit windows, generated by model/fit.py\n")
        handle.write("# set pin_dbm fund_dbm im3_dbm oip3_dbm (a tone)\n")
        for set_name, pin, tone, intermod, oip3 in figures:
            handle.write(f"{set_name} {pin:.1f} {tone:.6f} {intermod:.6f} {oip3:.6f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the driver model from block simulations.")
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--dir", help="simulation folder (default $SIGNOFF_DIR/fit)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    arguments = parser.parse_args(argv)

    try:
        base = arguments.dir or (os.environ.get("SIGNOFF_DIR") and str(Path(os.environ["SIGNOFF_DIR"]) / "fit"))
        if not base:
            raise FitError("no folder: give --dir or set SIGNOFF_DIR")
        states = simulate(base, max(1, min(arguments.jobs, 2)))
        values, figures = fit(base, states)
    except FitError as error:
        print(f"fit.py: error: {error}", file=sys.stderr)
        return 1

    write_params(arguments.out, values)
    write_figures(Path(arguments.out).parent / "fit_windows.txt", figures)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
