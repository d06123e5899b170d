#!/usr/bin/env python3
"""IM3 phasors of the main path and of the auxiliary contribution, and the DC third difference of the core slice."""

import argparse
import cmath
import math
import os
import re
import sys
from pathlib import Path

from tones import (
    IM3_HIGH_HZ,
    IM3_LOW_HZ,
    TONE_HIGH_HZ,
    TONE_LOW_HZ,
    WINDOW_S,
    MeasureError,
    check_finite,
    line_phasors,
    power_dbm,
    read_window,
)

PRODUCTS = ("low", "high")
CODES = (0, 4, 7)
OFF_FILE = "phasor_off.txt"
ON_FILE = "phasor_on_code{code}.txt"
SLICE_LOG = "run.log"
SLICE_CODES = tuple(range(8))
SLICE_LINE = re.compile(r"^\s*(dc_third_ua_(off|code\d+))\s*=\s*(\S*)\s*$")


def window_phasors(samples, window_s=WINDOW_S):
    """Tone phasors and the IM3 phasors referred to the tones, in volts peak."""
    tone_low, tone_high, im3_low, im3_high = line_phasors(
        samples, [TONE_LOW_HZ, TONE_HIGH_HZ, IM3_LOW_HZ, IM3_HIGH_HZ], window_s
    )
    if min(abs(tone_low), abs(tone_high)) <= max(abs(im3_low), abs(im3_high)):
        raise MeasureError("a fundamental is not above the IM3 products, so the IM3 phase has no reference")

    # A delay tau turns each line by -2 pi f tau, so 2 f1 - f2 turns exactly as
    # 2 phi1 - phi2 does, and the referred phase no longer depends on the window's start.
    phase_low = cmath.phase(tone_low)
    phase_high = cmath.phase(tone_high)
    return {
        "tone_low": complex(tone_low),
        "tone_high": complex(tone_high),
        "low": complex(im3_low * cmath.exp(-1j * (2 * phase_low - phase_high))),
        "high": complex(im3_high * cmath.exp(-1j * (2 * phase_high - phase_low))),
    }


def degrees(phasor):
    return math.degrees(cmath.phase(phasor))


def decibels(ratio):
    if not ratio > 0:
        raise MeasureError("a ratio of phasor magnitudes is zero")
    return 20 * math.log10(ratio)


def best_code(improvements):
    """Code of the greatest IMD3 improvement, the lowest one on a tie."""
    if not improvements:
        raise MeasureError("no codes to choose from")
    return max(sorted(improvements), key=lambda code: improvements[code])


def study_figures(off, on_by_code, pin_dbm, load_ohm, window_s=WINDOW_S):
    """Figures of one condition, in print order, from the aux-off window and the aux-on window of each code."""
    if not on_by_code:
        raise MeasureError("no aux-on windows")

    main = window_phasors(off, window_s)
    fund_off = power_dbm((abs(main["tone_low"]) + abs(main["tone_high"])) / 2, load_ohm)
    main_im3 = max(power_dbm(abs(main[product]), load_ohm) for product in PRODUCTS)

    results = {"fund_off_dbm": fund_off, "gain_off_db": fund_off - pin_dbm, "im3_main_dbm": main_im3}
    for product in PRODUCTS:
        results[f"im3_main_{product}_dbm"] = power_dbm(abs(main[product]), load_ohm)
        results[f"im3_main_{product}_deg"] = degrees(main[product])

    improvements = {}
    for code, samples in on_by_code.items():
        on = window_phasors(samples, window_s)
        fund_on = power_dbm((abs(on["tone_low"]) + abs(on["tone_high"])) / 2, load_ohm)
        on_im3 = max(power_dbm(abs(on[product]), load_ohm) for product in PRODUCTS)
        improvements[code] = main_im3 - on_im3
        results[f"gain_db_code{code}"] = fund_on - pin_dbm
        results[f"imd3_improvement_db_code{code}"] = improvements[code]

        for product in PRODUCTS:
            aux = on[product] - main[product]
            results[f"aux_{product}_dbm_code{code}"] = power_dbm(abs(aux), load_ohm)
            results[f"aux_{product}_deg_code{code}"] = degrees(aux)
            results[f"im3_on_{product}_dbm_code{code}"] = power_dbm(abs(on[product]), load_ohm)
            results[f"im3_on_{product}_deg_code{code}"] = degrees(on[product])
            results[f"improvement_{product}_db_code{code}"] = decibels(abs(main[product]) / abs(on[product]))

            # exact cancellation is an auxiliary phasor of the main one's size, turned by 180 degrees
            results[f"aux_ratio_{product}_db_code{code}"] = decibels(abs(aux) / abs(main[product]))
            results[f"rotation_{product}_deg_code{code}"] = degrees(-aux / main[product])

    results["rf_best_code"] = best_code(improvements)
    return check_finite(results)


def read_slice_log(path, codes=SLICE_CODES):
    """DC third differences in uA that the phasor_dc deck printed, aux off and at each code."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")

    thirds = {}
    with open(path, errors="replace") as stream:
        for number, line in enumerate(stream, 1):
            if not line.lstrip().startswith("dc_third_ua_"):
                continue
            match = SLICE_LINE.match(line)
            if not match:
                raise MeasureError(f"{path}:{number}: unparsed line {line.strip()[:60]!r}")
            name, key, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed value in {line.strip()[:60]!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is not finite")
            key = "off" if key == "off" else int(key[4:])
            if key in thirds:
                raise MeasureError(f"{path}:{number}: {name} printed twice")
            thirds[key] = value

    missing = [f"dc_third_ua_{key if key == 'off' else f'code{key}'}" for key in ["off", *codes] if key not in thirds]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return thirds


def slice_figures(thirds, codes=SLICE_CODES):
    """Share of the aux-off third difference left at each code, and where it crosses zero."""
    off = thirds["off"]
    if off == 0:
        raise MeasureError("the aux-off third difference is zero, so no code can be compared with it")

    results = {}
    for code in codes:
        ratio = thirds[code] / off
        results[f"dc_ratio_code{code}"] = ratio
        results[f"dc_improvement_db_code{code}"] = decibels(1 / abs(ratio)) if ratio else math.inf
    results["dc_best_code"] = min(sorted(codes), key=lambda code: abs(thirds[code]))

    # first change of sign, placed between its two codes on a straight line
    crossings = []
    for low, high in zip(codes, codes[1:]):
        if thirds[low] == 0:
            crossings.append(low)
        elif thirds[low] * thirds[high] < 0:
            crossings.append(low + (high - low) * thirds[low] / (thirds[low] - thirds[high]))
    if thirds[codes[-1]] == 0:
        crossings.append(codes[-1])
    results["dc_sign_changes"] = len(crossings)
    if crossings:
        results["dc_null_code"] = crossings[0]
    return check_finite(results)


def parse_codes(text):
    try:
        codes = [int(field) for field in text.split(",")]
    except ValueError:
        raise MeasureError(f"--codes {text!r}: expected codes with commas between them") from None
    if len(set(codes)) != len(codes) or not all(0 <= code <= 7 for code in codes):
        raise MeasureError(f"--codes {text!r}: expected distinct codes from 0 to 7")
    return codes


def run_windows(folder, arguments):
    if not arguments.load_ohm > 0:
        raise MeasureError("--load-ohm must be positive")
    codes = parse_codes(arguments.codes)
    off = read_window(Path(folder) / OFF_FILE)
    on_by_code = {code: read_window(Path(folder) / ON_FILE.format(code=code)) for code in codes}
    return study_figures(off, on_by_code, arguments.pin_dbm, arguments.load_ohm)


def run_slice(folder, arguments):
    return slice_figures(read_slice_log(Path(folder) / SLICE_LOG))


def main(argv=None):
    parser = argparse.ArgumentParser(description="IM3 phasors and the DC third difference of the core slice.")
    modes = parser.add_subparsers(dest="mode", required=True)
    windows = modes.add_parser("windows", help="two-tone windows of the phasor bench")
    windows.add_argument("--pin-dbm", type=float, required=True, help="available input power a tone")
    windows.add_argument("--load-ohm", type=float, required=True, help="differential load")
    windows.add_argument("--codes", default=",".join(str(code) for code in CODES), help="aux-on codes of the bench")
    windows.set_defaults(run=run_windows)
    slice_mode = modes.add_parser("slice", help="log of the phasor_dc bench")
    slice_mode.set_defaults(run=run_slice)
    for mode in (windows, slice_mode):
        mode.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("no folder: give --dir or set SIGNOFF_DIR")
        results = arguments.run(folder, arguments)
    except MeasureError as error:
        print(f"phasor.py: error: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
