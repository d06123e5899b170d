#!/usr/bin/env python3
"""Rollett stability factor K and |delta| from the sparam bench Touchstone files."""

import argparse
import os
import sys
import warnings
from pathlib import Path

import numpy as np
import skrf

BAND_LOW_HZ = 0.1e9
BAND_HIGH_HZ = 10e9

FILES = {"": "diff.s2p", "cm_": "cm.s2p"}


class MeasureError(Exception):
    pass


def read_two_port(path):
    """Frequencies (Hz) and S matrices of a two-port Touchstone file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")

    # a file without an option line would silently be read as GHz, MA, 50 ohm
    with open(path, errors="replace") as stream:
        if not any(line.lstrip().startswith("#") for line in stream):
            raise MeasureError(f"{path}: no Touchstone option line")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: cannot read Touchstone file ({error})") from None

    if network.nports != 2:
        raise MeasureError(f"{path}: {network.nports} ports, expected 2")
    frequency = np.asarray(network.f, dtype=float)
    s = np.asarray(network.s)
    if len(frequency) < 2:
        raise MeasureError(f"{path}: fewer than two frequencies")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies do not increase")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(s))):
        raise MeasureError(f"{path}: data is not finite")
    return frequency, s


def select_band(frequency, s, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ):
    # the sweep end points come back from text, so allow for rounding
    slack = 1e-9
    if frequency[0] > low_hz * (1 + slack) or frequency[-1] < high_hz * (1 - slack):
        raise MeasureError(
            f"sweep covers {frequency[0] / 1e9:.6g} to {frequency[-1] / 1e9:.6g} GHz, "
            f"needs {low_hz / 1e9:.6g} to {high_hz / 1e9:.6g} GHz"
        )
    keep = (frequency >= low_hz * (1 - slack)) & (frequency <= high_hz * (1 + slack))
    return frequency[keep], s[keep]


def rollett(s):
    """K and |delta| at every frequency of an (n, 2, 2) S array."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def worst(frequency, s, prefix=""):
    """Lowest K and highest |delta| over the band, with their frequencies."""
    frequency, s = select_band(frequency, s)
    k, delta = rollett(s)

    # K is +inf where the two-port is unilateral, which is harmless, but NaN means 0/0
    if np.any(np.isnan(k)):
        at = frequency[np.isnan(k)][0]
        raise MeasureError(f"K is undefined at {at / 1e9:.6g} GHz")
    low = int(np.argmin(k))
    high = int(np.argmax(delta))
    if not np.isfinite(k[low]):
        raise MeasureError("K is infinite over the whole band")

    return {
        f"{prefix}k_min": float(k[low]),
        f"{prefix}k_min_ghz": float(frequency[low] / 1e9),
        f"{prefix}delta_max": float(delta[high]),
        f"{prefix}delta_max_ghz": float(frequency[high] / 1e9),
    }


def figures(folder):
    results = {}
    for prefix, name in FILES.items():
        path = Path(folder) / name
        try:
            results.update(worst(*read_two_port(path), prefix))
        except MeasureError as error:
            message = str(error)
            raise MeasureError(message if message.startswith(str(path)) else f"{path}: {message}") from None
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rollett K and |delta| of diff.s2p and cm.s2p.")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("no folder: give --dir or set SIGNOFF_DIR")
        results = figures(folder)
    except MeasureError as error:
        print(f"stability.py: error: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
