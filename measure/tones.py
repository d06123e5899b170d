#!/usr/bin/env python3
"""Two-tone intermodulation figures from the twotone bench windows."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

WINDOW_S = 20e-9
TONE_LOW_HZ = 2.35e9
TONE_HIGH_HZ = 2.45e9
IM3_LOW_HZ = 2 * TONE_LOW_HZ - TONE_HIGH_HZ
IM3_HIGH_HZ = 2 * TONE_HIGH_HZ - TONE_LOW_HZ

FILES = {
    "twotone": {"on": "tones_on.txt", "off": "tones_off.txt"},
    "convergence": {"on": "tones_on.txt", "half": "tones_half.txt", "low": "tones_low.txt"},
}


class MeasureError(Exception):
    pass


def read_window(path, window_s=WINDOW_S):
    """Return the samples of one window from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")

    rows = []
    header = None
    with open(path, errors="replace") as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue

            # set wr_vecnames puts one line of names on top
            if not rows and header is None and fields[0].lower() == "time":
                header = fields
                continue

            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: garbled line {line.strip()[:60]!r}") from None
            if len(values) < 2 or len(values) % 2:
                raise MeasureError(f"{path}:{number}: expected time/value column pairs, got {len(values)} columns")
            if rows and len(values) != len(rows[0]):
                raise MeasureError(f"{path}:{number}: {len(values)} columns, earlier lines have {len(rows[0])}")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: value is not finite")
            rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: no data")
    if header is not None and len(header) != len(rows[0]):
        raise MeasureError(f"{path}: header names {len(header)} columns, data has {len(rows[0])}")
    if len(rows) < 3:
        raise MeasureError(f"{path}: only {len(rows)} samples")

    data = np.array(rows)
    time = data[:, 0]
    samples = data[:, 1]

    # uniform step
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise MeasureError(f"{path}: time does not increase")
    step = (time[-1] - time[0]) / (len(time) - 1)

    # wrdata prints 9 significant digits, so late windows carry some rounding in time
    tolerance = 0.01 * step + 1e-8 * np.max(np.abs(time))
    if np.max(np.abs(steps - step)) > tolerance:
        raise MeasureError(f"{path}: time step is not uniform (was linearize run before wrdata?)")

    # closed or half-open window
    span = time[-1] - time[0]
    if abs(span - window_s) <= tolerance:
        samples = samples[:-1]
    elif abs(span + step - window_s) > tolerance:
        raise MeasureError(
            f"{path}: window spans {span * 1e9:.6g} ns with a {step * 1e12:.6g} ps step, "
            f"expected {window_s * 1e9:.6g} ns"
        )

    return samples


def line_phasors(samples, frequencies_hz, window_s=WINDOW_S):
    """Complex peak amplitudes of the given lines, with phases taken from the window's first sample."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count == 0 or not np.all(np.isfinite(samples)):
        raise MeasureError("samples are empty or not finite")

    index = np.arange(count)
    phasors = []
    for frequency in frequencies_hz:
        cycles = frequency * window_s
        bin_number = round(cycles)
        if abs(cycles - bin_number) > 1e-6:
            raise MeasureError(f"{frequency / 1e9:.6g} GHz is not a whole number of cycles in the window")
        if not 0 < bin_number < count / 2:
            raise MeasureError(f"{frequency / 1e9:.6g} GHz is beyond the Nyquist limit of {count} samples")
        phasor = np.sum(samples * np.exp(-2j * np.pi * bin_number * index / count))
        phasors.append(2 * phasor / count)
    return np.array(phasors)


def line_amplitudes(samples, frequencies_hz, window_s=WINDOW_S):
    """Peak amplitudes of the given lines in one uniformly sampled window."""
    return np.abs(line_phasors(samples, frequencies_hz, window_s))


def power_dbm(amplitude, load_ohm):
    if not amplitude > 0:
        raise MeasureError("spectral line is zero, power in dBm is undefined")
    return 10 * math.log10(amplitude**2 / (2 * load_ohm) / 1e-3)


def tone_powers(samples, load_ohm, window_s=WINDOW_S):
    """Fundamental and IM3 line powers in dBm."""
    lines = line_amplitudes(samples, [TONE_LOW_HZ, TONE_HIGH_HZ, IM3_LOW_HZ, IM3_HIGH_HZ], window_s)
    fund_low, fund_high, im3_low, im3_high = (power_dbm(amplitude, load_ohm) for amplitude in lines)
    return {
        "fund": (fund_low + fund_high) / 2,
        "fund_lower": fund_low,
        "fund_upper": fund_high,
        "im3": max(im3_low, im3_high),
        "im3_lower": im3_low,
        "im3_upper": im3_high,
    }


def oip3(powers):
    return powers["fund"] + (powers["fund"] - powers["im3"]) / 2


def check_finite(results):
    for name, value in results.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return results


def twotone_figures(on, off, pin_dbm, load_ohm, window_s=WINDOW_S):
    """Gain, OIP3 and IMD3 improvement from the aux-on and aux-off windows, in print order."""
    on = tone_powers(on, load_ohm, window_s)
    off = tone_powers(off, load_ohm, window_s)
    return check_finite({
        "gain_db": on["fund"] - pin_dbm,
        "oip3_dbm": oip3(on),
        "imd3_improvement_db": off["im3"] - on["im3"],
        "fund_on_dbm": on["fund"],
        "im3_on_dbm": on["im3"],
        "im3_on_lower_dbm": on["im3_lower"],
        "im3_on_upper_dbm": on["im3_upper"],
        "im3_imbalance_db": abs(on["im3_lower"] - on["im3_upper"]),
        "fund_off_dbm": off["fund"],
        "im3_off_dbm": off["im3"],
        "oip3_off_dbm": oip3(off),
    })


def convergence_figures(on, half, low, pin_dbm, pin_low_dbm, load_ohm, window_s=WINDOW_S):
    """Step convergence and the fall of IM3 for less drive, from three aux-on windows."""
    if not pin_low_dbm < pin_dbm:
        raise MeasureError("the low input power must be below the main one")

    on = tone_powers(on, load_ohm, window_s)
    half = tone_powers(half, load_ohm, window_s)
    low = tone_powers(low, load_ohm, window_s)
    slope = on["im3"] - low["im3"]
    return check_finite({
        "im3_convergence_db": abs(on["im3"] - half["im3"]),
        "im3_slope_db": slope,
        "im3_order": slope / (pin_dbm - pin_low_dbm),
        "im3_on_dbm": on["im3"],
        "im3_half_dbm": half["im3"],
        "im3_low_dbm": low["im3"],
        "fund_on_dbm": on["fund"],
        "fund_half_dbm": half["fund"],
        "gain_low_db": low["fund"] - pin_low_dbm,
    })


def main(argv=None):
    parser = argparse.ArgumentParser(description="Two-tone gain, OIP3 and IM3 figures.")
    parser.add_argument("mode", choices=sorted(FILES), help="which bench wrote the windows")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--pin-dbm", type=float, required=True, help="available input power a tone")
    parser.add_argument("--pin-low-dbm", type=float, help="same for tones_low.txt (convergence)")
    parser.add_argument("--load-ohm", type=float, required=True, help="differential load")
    arguments = parser.parse_args(argv)

    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("no folder: give --dir or set SIGNOFF_DIR")
        if not arguments.load_ohm > 0:
            raise MeasureError("--load-ohm must be positive")
        windows = {key: read_window(Path(folder) / name) for key, name in FILES[arguments.mode].items()}
        if arguments.mode == "twotone":
            results = twotone_figures(windows["on"], windows["off"], arguments.pin_dbm, arguments.load_ohm)
        else:
            if arguments.pin_low_dbm is None:
                raise MeasureError("convergence needs --pin-low-dbm")
            results = convergence_figures(
                windows["on"], windows["half"], windows["low"],
                arguments.pin_dbm, arguments.pin_low_dbm, arguments.load_ohm,
            )
    except MeasureError as error:
        print(f"tones.py: error: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
