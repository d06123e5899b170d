#!/usr/bin/env python3
"""IM3 phasors of the main path and of the auxiliary contribution, the lobe against a forced vb_aux, and the DC third difference of the core slice."""

import argparse
import cmath
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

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

LOBE_OFF_FILE = "lobe_off.txt"
LOBE_ON_FILE = "lobe_on_{point}.txt"
LOBE_SLICE_FILE = "lobe_slice.txt"
CONFIRM_OFF_FILE = "confirm_off.txt"
CONFIRM_ON_FILE = "confirm_{name}.txt"
CONFIRM_NAMES = ("low", "high", "best")
DECK_LOG = "run.log"
POST_LOG = "post.log"
DECK_LINE = re.compile(r"^\s*((lobe|confirm)_[a-z0-9_]+)\s*=\s*(\S*)\s*$")
POINT_NAME = re.compile(r"^lobe_point(\d+)_(offset_mv|vb_aux)$")

WINDOW_DB = 6.0
GRID_V = 1e-4
FORCE_TOLERANCE_V = 2e-4
START_RATIO_DB = -10.0
END_BELOW_TOP_DB = 3.0
SLICE_STEP_V = 10e-3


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
    thirds = {}
    for name, value in read_deck_log(path, "dc_third_ua_", SLICE_LINE).items():
        key = name[len("dc_third_ua_"):]
        if key == "off":
            thirds["off"] = value
        elif re.fullmatch(r"code\d+", key):
            thirds[int(key[4:])] = value
        else:
            raise MeasureError(f"{path}: unparsed figure {name}")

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


def read_deck_log(path, prefix, pattern=DECK_LINE):
    """Figures that a deck printed as 'name = value', each once, for names that start with prefix."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")

    figures = {}
    with open(path, errors="replace") as stream:
        for number, line in enumerate(stream, 1):
            if line.lstrip().lower().startswith("error"):
                raise MeasureError(f"{path}:{number}: the run reports {line.strip()[:60]!r}")
            if not line.lstrip().startswith(prefix):
                continue
            match = pattern.match(line)
            if not match:
                raise MeasureError(f"{path}:{number}: unparsed line {line.strip()[:60]!r}")
            name, _, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed value in {line.strip()[:60]!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is not finite")
            if name in figures:
                raise MeasureError(f"{path}:{number}: {name} printed twice")
            figures[name] = value
    return figures


def lobe_deck(figures, where, codes=SLICE_CODES):
    """Generator's vb_aux by code, the held code's vb_aux, the slice's figures and the forced points, from the deck's log."""
    names = [f"lobe_code_vb_aux_code{code}" for code in codes] + [f"lobe_code_auxmid_code{code}" for code in codes]
    names += ["lobe_held_vb_aux", "lobe_slice_drain", "lobe_slice_third_ua"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{where}: missing {', '.join(missing[:4])}")

    points = {}
    for name, value in figures.items():
        match = POINT_NAME.match(name)
        if match:
            points.setdefault(int(match.group(1)), {})[match.group(2)] = value
    if sorted(points) != list(range(len(points))):
        raise MeasureError(f"{where}: forced points are not numbered from 0 without a gap")
    for point, entry in points.items():
        if len(entry) != 2:
            raise MeasureError(f"{where}: point {point} lacks its offset or its vb_aux")

    held = figures["lobe_held_vb_aux"]
    for point, entry in points.items():
        target = held + 1e-3 * entry["offset_mv"]
        if abs(entry["vb_aux"] - target) > FORCE_TOLERANCE_V:
            raise MeasureError(
                f"{where}: point {point} ran at vb_aux {entry['vb_aux']:.4f} V, not at the forced {target:.4f} V"
            )
    return {
        "codes": {code: figures[f"lobe_code_vb_aux_code{code}"] for code in codes},
        "auxmid": {code: figures[f"lobe_code_auxmid_code{code}"] for code in codes},
        "held_vb_aux": held,
        "slice_drain": figures["lobe_slice_drain"],
        "slice_third_ua": figures["lobe_slice_third_ua"],
        "vb_aux": [points[point]["vb_aux"] for point in sorted(points)],
    }


def point_figures(main, on):
    """Ratio, rotation and improvement of each product at one aux-on window, against the aux-off phasors."""
    figures = {}
    for product in PRODUCTS:
        aux = on[product] - main[product]
        figures[product] = {
            "ratio_db": decibels(abs(aux) / abs(main[product])),
            "rotation_deg": degrees(-aux / main[product]),
            "improvement_db": decibels(abs(main[product]) / abs(on[product])),
        }
    return figures


def hermite_slopes(x, y):
    """Slope at each point from the parabola through it and its neighbours, one-sided at the ends."""
    count = len(x)
    slopes = np.empty(count)
    if count == 2:
        slopes[:] = (y[1] - y[0]) / (x[1] - x[0])
        return slopes
    for index in range(count):
        middle = min(max(index, 1), count - 2)
        x0, x1, x2 = x[middle - 1: middle + 2]
        y0, y1, y2 = y[middle - 1: middle + 2]
        t = x[index]
        slopes[index] = (
            y0 * (2 * t - x1 - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (2 * t - x0 - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (2 * t - x0 - x1) / ((x2 - x0) * (x2 - x1))
        )
    return slopes


def interpolate(x, y, grid):
    """Local cubic Hermite through the points, so that a dip far from a window does not reach it."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    slopes = hermite_slopes(x, y)
    index = np.clip(np.searchsorted(x, grid, side="right") - 1, 0, len(x) - 2)
    width = x[index + 1] - x[index]
    t = (grid - x[index]) / width
    return (
        (2 * t**3 - 3 * t**2 + 1) * y[index]
        + (t**3 - 2 * t**2 + t) * width * slopes[index]
        + (-2 * t**3 + 3 * t**2) * y[index + 1]
        + (t**3 - t**2) * width * slopes[index + 1]
    )


def lobe_curves(vb_aux, points, grid_v=GRID_V):
    """Ratio, rotation, projection and improvement of each product on a fine grid of vb_aux."""
    vb_aux = np.asarray(vb_aux, dtype=float)
    if len(vb_aux) < 4:
        raise MeasureError(f"{len(vb_aux)} forced points, at least 4 are needed to interpolate")
    if np.any(np.diff(vb_aux) <= 0):
        raise MeasureError("forced points do not rise in vb_aux")

    count = int(math.floor((vb_aux[-1] - vb_aux[0]) / grid_v + 1e-9)) + 1
    grid = vb_aux[0] + grid_v * np.arange(count)
    curves = {"vb_aux": grid}
    for product in PRODUCTS:
        ratio_db = interpolate(vb_aux, [point[product]["ratio_db"] for point in points], grid)
        rotation = np.unwrap(np.radians([point[product]["rotation_deg"] for point in points]))
        rotation = interpolate(vb_aux, rotation, grid)
        relative = 10 ** (ratio_db / 20) * np.exp(1j * rotation)
        curves[product] = {
            "ratio_db": ratio_db,
            "rotation_deg": np.degrees(rotation),
            "projection": relative.real,
            "improvement_db": -20 * np.log10(np.maximum(np.abs(1 - relative), 1e-12)),
        }
    curves["worse_db"] = np.minimum(curves["low"]["improvement_db"], curves["high"]["improvement_db"])
    return curves


def crossing(grid, values, inner, outer, level):
    """vb_aux where values cross level between two neighbouring grid points, on a straight line."""
    low, high = values[inner], values[outer]
    return grid[inner] + (grid[outer] - grid[inner]) * (low - level) / (low - high)


def window_around(grid, values, centre, level=WINDOW_DB):
    """Edges of the run of grid points at or above level that holds the centre, or None where the centre is below it."""
    if values[centre] < level:
        return None
    low = centre
    while low > 0 and values[low - 1] >= level:
        low -= 1
    high = centre
    while high < len(values) - 1 and values[high + 1] >= level:
        high += 1
    if low == 0 or high == len(values) - 1:
        raise MeasureError(
            f"the {level:g} dB window reaches the end of the sweep at {grid[0 if low == 0 else -1]:.4f} V, so an edge is not found"
        )
    return crossing(grid, values, low, low - 1, level), crossing(grid, values, high, high + 1, level)


def lobe_window(curves, level=WINDOW_DB):
    """Each product's window, the condition's window (their intersection around vb_aux*), and vb_aux*."""
    grid = curves["vb_aux"]
    worse = curves["worse_db"]
    best = int(np.argmax(worse))
    result = {"best": best, "best_vb_aux": grid[best], "best_db": worse[best], "window": window_around(grid, worse, best, level)}
    for product in PRODUCTS:
        values = curves[product]["improvement_db"]
        result[product] = window_around(grid, values, int(np.argmax(values)), level)
    result["pieces"] = int(np.sum(np.diff((worse >= level).astype(int)) == 1) + (worse[0] >= level))
    return result


def lobe_top(curves, product):
    """Largest projection on the negated residual, with its vb_aux and rotation."""
    projection = curves[product]["projection"]
    index = int(np.argmax(projection))
    if not projection[index] > 0:
        raise MeasureError(f"the {product} product's contribution never points against the residual")
    rotation = (curves[product]["rotation_deg"][index] + 180.0) % 360.0 - 180.0
    return index, decibels(projection[index]), curves["vb_aux"][index], rotation


def slice_zero(offsets, currents, held_vb_aux, step=SLICE_STEP_V):
    """Gate voltage of the replica slice's first gm3 zero crossing, from third differences at step spacing."""
    offsets = np.asarray(offsets, dtype=float)
    currents = np.asarray(currents, dtype=float)
    spacing = (offsets[-1] - offsets[0]) / (len(offsets) - 1)
    if np.any(np.abs(np.diff(offsets) - spacing) > 1e-3 * spacing) or spacing <= 0:
        raise MeasureError("the slice sweep is not evenly stepped")
    half = round(step / 2 / spacing)
    if half < 1 or abs(2 * half * spacing - step) > 1e-3 * step or len(offsets) <= 6 * half:
        raise MeasureError(f"the slice sweep's {spacing * 1e3:.3g} mV step does not divide a {step * 1e3:g} mV third difference")

    third = currents[6 * half:] - 3 * currents[4 * half: -2 * half] + 3 * currents[2 * half: -4 * half] - currents[: -6 * half]
    gate = held_vb_aux + offsets[3 * half: len(offsets) - 3 * half]
    if not third[0] > 0:
        raise MeasureError("the slice's gm3 is not positive at the start of its sweep")
    changes = np.nonzero((third[:-1] > 0) & (third[1:] <= 0))[0]
    if len(changes) == 0:
        raise MeasureError("the slice's gm3 does not cross zero in its sweep")
    index = changes[0]
    return crossing(gate, third, index, index + 1, 0.0)


def read_slice_sweep(path):
    """Gate offsets and drain currents of the slice sweep (wrdata of the current against the sweep)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    rows = []
    with open(path, errors="replace") as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: garbled line {line.strip()[:60]!r}") from None
            if len(values) != 2 or not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: expected a sweep value and a current")
            rows.append(values)
    if len(rows) < 7:
        raise MeasureError(f"{path}: only {len(rows)} sweep points")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def lobe_figures(off, on_windows, deck, slice_zero_v, load_ohm, window_s=WINDOW_S):
    """Figures of one condition, in print order, from the aux-off window and one aux-on window a forced point."""
    if len(on_windows) != len(deck["vb_aux"]):
        raise MeasureError(f"{len(on_windows)} aux-on windows for {len(deck['vb_aux'])} forced points")
    main = window_phasors(off, window_s)
    points = [point_figures(main, window_phasors(samples, window_s)) for samples in on_windows]
    curves = lobe_curves(deck["vb_aux"], points)

    results = {}
    for product in PRODUCTS:
        results[f"lobe_main_{product}_dbm"] = power_dbm(abs(main[product]), load_ohm)
        results[f"lobe_main_{product}_deg"] = degrees(main[product])
    results["lobe_points"] = len(points)
    for index, (vb, point) in enumerate(zip(deck["vb_aux"], points)):
        results[f"lobe_vb_aux_point{index}"] = vb
        for product in PRODUCTS:
            for name, unit in (("ratio", "db"), ("rotation", "deg"), ("improvement", "db")):
                results[f"lobe_{name}_{product}_{unit}_point{index}"] = point[product][f"{name}_{unit}"]

    # the sweep must start where the contribution is small and end past the lobe's top
    for product in PRODUCTS:
        top, top_db, top_vb, top_deg = lobe_top(curves, product)
        results[f"lobe_top_{product}_db"] = top_db
        results[f"lobe_top_{product}_vb_aux"] = top_vb
        results[f"lobe_top_{product}_deg"] = top_deg
        first = points[0][product]["ratio_db"]
        if first > START_RATIO_DB:
            raise MeasureError(
                f"the sweep starts at {first:.1f} dB against the {product} residual, above the {START_RATIO_DB:g} dB of a small contribution"
            )
        last = curves[product]["projection"][-1]
        if last > 0 and decibels(last) > top_db - END_BELOW_TOP_DB:
            raise MeasureError(f"the sweep ends within {END_BELOW_TOP_DB:g} dB of the {product} product's top, not past it")

    window = lobe_window(curves)
    for product in PRODUCTS:
        edges = window[product]
        results[f"lobe_window_{product}_mv"] = 1e3 * (edges[1] - edges[0]) if edges else 0.0
        if edges:
            results[f"lobe_window_{product}_low_v"], results[f"lobe_window_{product}_high_v"] = edges
    edges = window["window"]
    results["lobe_window_mv"] = 1e3 * (edges[1] - edges[0]) if edges else 0.0
    if edges:
        results["lobe_window_low_v"], results["lobe_window_high_v"] = edges
    results["lobe_window_pieces"] = window["pieces"]
    results["lobe_best_vb_aux"] = window["best_vb_aux"]
    results["lobe_best_db"] = window["best_db"]

    held = deck["held_vb_aux"]
    results["lobe_held_vb_aux"] = held
    for code, vb in deck["codes"].items():
        results[f"lobe_vb_aux_code{code}"] = vb
        results[f"lobe_from_best_mv_code{code}"] = 1e3 * (vb - window["best_vb_aux"])
        if edges:
            results[f"lobe_from_low_mv_code{code}"] = 1e3 * (vb - edges[0])
            results[f"lobe_to_high_mv_code{code}"] = 1e3 * (edges[1] - vb)

    results["lobe_slice_drain_v"] = deck["slice_drain"]
    results["lobe_slice_third_ua"] = deck["slice_third_ua"]
    results["lobe_slice_zero_v"] = slice_zero_v
    results["lobe_slice_zero_from_best_mv"] = 1e3 * (slice_zero_v - window["best_vb_aux"])
    return check_finite(results)


def confirm_figures(off, on_by_name, requested, window_s=WINDOW_S):
    """Improvement of each product and of the worse one at each confirmed vb_aux."""
    main = window_phasors(off, window_s)
    results = {}
    for name, samples in on_by_name.items():
        point = point_figures(main, window_phasors(samples, window_s))
        results[f"confirm_{name}_vb_aux"] = requested[name]
        for product in PRODUCTS:
            results[f"confirm_{name}_{product}_db"] = point[product]["improvement_db"]
        results[f"confirm_{name}_db"] = min(point[product]["improvement_db"] for product in PRODUCTS)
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


def run_lobe(folder, arguments):
    folder = Path(folder)
    deck = lobe_deck(read_deck_log(folder / DECK_LOG, "lobe_"), folder / DECK_LOG)
    off = read_window(folder / LOBE_OFF_FILE)
    on_windows = [read_window(folder / LOBE_ON_FILE.format(point=point)) for point in range(len(deck["vb_aux"]))]
    offsets, currents = read_slice_sweep(folder / LOBE_SLICE_FILE)
    if not arguments.load_ohm > 0:
        raise MeasureError("--load-ohm must be positive")
    return lobe_figures(off, on_windows, deck, slice_zero(offsets, currents, deck["held_vb_aux"]), arguments.load_ohm)


def run_confirm(folder, arguments):
    folder = Path(folder)
    figures = read_deck_log(folder / DECK_LOG, "confirm_")
    missing = [f"confirm_{name}_request" for name in CONFIRM_NAMES if f"confirm_{name}_request" not in figures]
    if missing:
        raise MeasureError(f"{folder / DECK_LOG}: missing {', '.join(missing)}")
    requested = {name: figures[f"confirm_{name}_request"] for name in CONFIRM_NAMES if figures[f"confirm_{name}_request"] > 0}
    if "best" not in requested:
        raise MeasureError(f"{folder / DECK_LOG}: no vb_aux* to confirm")
    if ("low" in requested) != ("high" in requested):
        raise MeasureError(f"{folder / DECK_LOG}: one window edge without the other")
    for name, value in requested.items():
        forced = figures.get(f"confirm_{name}_vb_aux")
        if forced is None or abs(forced - value) > FORCE_TOLERANCE_V:
            raise MeasureError(f"{folder / DECK_LOG}: the {name} window did not run at its requested {value:.4f} V")
    off = read_window(folder / CONFIRM_OFF_FILE)
    on_by_name = {name: read_window(folder / CONFIRM_ON_FILE.format(name=name)) for name in requested}
    return confirm_figures(off, on_by_name, requested)


def run_confirm_at(folder, arguments):
    """The lobe run's edges and vb_aux* as --at options of the confirm bench, 0 for an empty window's edges."""
    path = Path(folder) / POST_LOG
    figures = read_deck_log(path, "lobe_")
    values = {"best": figures.get("lobe_best_vb_aux")}
    if figures.get("lobe_window_mv") is None or values["best"] is None:
        raise MeasureError(f"{path}: missing lobe_window_mv or lobe_best_vb_aux")
    if figures["lobe_window_mv"] > 0:
        values["low"] = figures.get("lobe_window_low_v")
        values["high"] = figures.get("lobe_window_high_v")
        if values["low"] is None or values["high"] is None:
            raise MeasureError(f"{path}: a window of {figures['lobe_window_mv']:.1f} mV without its edges")
    print(" ".join(f"--at confirm_{name}={values.get(name, 0):.5f}" for name in CONFIRM_NAMES))
    return {}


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
    lobe_mode = modes.add_parser("lobe", help="windows and log of the lobe bench")
    lobe_mode.add_argument("--load-ohm", type=float, required=True, help="differential load")
    lobe_mode.set_defaults(run=run_lobe)
    confirm_mode = modes.add_parser("confirm", help="windows and log of the lobe_confirm bench")
    confirm_mode.set_defaults(run=run_confirm)
    confirm_at = modes.add_parser("confirm-at", help="--at options of the lobe_confirm bench, from a lobe run's post.log")
    confirm_at.set_defaults(run=run_confirm_at)
    for mode in (windows, slice_mode, lobe_mode, confirm_mode, confirm_at):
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
