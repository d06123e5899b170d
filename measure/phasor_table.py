#!/usr/bin/env python3
"""IM3 phasors of the phasor study at each condition, as a design-notes page and a plot, and the lobe study as a fragment of that page."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from op_table import TableError, list_table, parse_condition, parse_figure, read_title
from phasor import CONFIRM_NAMES, WINDOW_DB, MeasureError, lobe_curves

CODES = (0, 4, 7)
SLICE_CODES = tuple(range(8))
PRODUCTS = ("low", "high")
FREQUENCIES = ("2250mhz", "2400mhz", "2550mhz")
LOAD_OHM = 100.0

DECK_FIGURE = re.compile(r"^\s*(transfer_|gate_ratio_|dc_third_ua_)")
FAILURE = re.compile(r"^\s*error:", re.IGNORECASE)
HELD = re.compile(r"^\.param\s+trim_held\s*=\s*(\d+)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")
LOBE_INCLUDE = "phasor_lobe.inc"
CORNER = re.compile(r"^(\w+), ([\d.]+) V, (-?[\d.]+) C")


def read_figures(run):
    """Figures of one run: the deck's own from run.log, and every line of post.log."""
    figures = {}
    for name in ("run.log", "post.log"):
        path = run / name
        if not path.is_file():
            raise TableError(f"{path}: file not found")
        with open(path, errors="replace") as stream:
            for number, line in enumerate(stream, 1):
                if FAILURE.match(line):
                    raise TableError(f"{path}:{number}: the run reports {line.strip()[:80]!r}")
                if not line.strip() or (name == "run.log" and not DECK_FIGURE.match(line)):
                    continue
                figure, value = parse_figure(path, number, line)
                if figure in figures:
                    raise TableError(f"{path}:{number}: {figure} printed twice")
                figures[figure] = value
    return figures


def require(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise TableError(f"{where}: missing {shown}")


def phasor_names():
    names = ["im3_main_dbm", "rf_best_code"]
    names += [f"im3_main_{product}_{unit}" for product in PRODUCTS for unit in ("dbm", "deg")]
    for code in CODES:
        names += [f"imd3_improvement_db_code{code}", f"gain_db_code{code}"]
        for product in PRODUCTS:
            names += [f"{kind}_{product}_{unit}_code{code}" for kind in ("aux", "im3_on") for unit in ("dbm", "deg")]
            names += [f"rotation_{product}_deg_code{code}", f"aux_ratio_{product}_db_code{code}"]
        for path in ("main", "aux"):
            names += [f"transfer_{path}_{unit}_{frequency}_code{code}" for unit in ("mag", "deg") for frequency in FREQUENCIES]
    return names


def slice_names():
    names = ["dc_best_code", "dc_sign_changes", "dc_third_ua_off"]
    for code in SLICE_CODES:
        names += [f"dc_third_ua_code{code}", f"dc_ratio_code{code}", f"dc_improvement_db_code{code}", f"gate_ratio_code{code}"]
    return names


def find_run(folder, bench, samples=False):
    runs = [path.parent for path in sorted(Path(folder).glob(f"spec/{bench}/*/run.sp"))]
    runs = [run for run in runs if bool(SAMPLE.search(run.name)) == samples]
    if not runs:
        raise TableError(f"{folder}: no {bench} run")
    if not samples and len(runs) > 1:
        raise TableError(f"{folder}: {len(runs)} {bench} runs, expected one")
    return runs


def read_held_code(run):
    path = run / "run.sp"
    with open(path, errors="replace") as stream:
        codes = [int(match.group(1)) for match in map(HELD.match, stream) if match]
    if len(codes) != 1:
        raise TableError(f"{path}: {len(codes)} trim_held lines, expected one")
    return codes[0]


def load_condition(label, folder):
    (phasor_run,) = find_run(folder, "phasor")
    (slice_run,) = find_run(folder, "phasor_dc")
    corner = read_title(phasor_run / "run.sp")
    if read_title(slice_run / "run.sp") != corner:
        raise TableError(f"{folder}: phasor and phasor_dc ran at different corners")

    figures = read_figures(phasor_run)
    require(figures, phasor_names(), phasor_run)
    dc = read_figures(slice_run)
    require(dc, slice_names(), slice_run)
    if dc["dc_sign_changes"] > 0:
        require(dc, ["dc_null_code"], slice_run)

    held = read_held_code(phasor_run)
    if held not in CODES:
        raise TableError(f"{phasor_run}: held code {held} is not among the codes {CODES}")
    return {"label": label, "corner": corner, "folder": Path(folder), "figures": figures, "dc": dc, "held": held}


def load_samples(folder, count):
    runs = find_run(folder, "twotone", samples=True)
    samples = []
    for run in runs:
        figures = read_figures(run)
        require(figures, ["imd3_improvement_db", "oip3_dbm"], run)
        samples.append({"number": int(SAMPLE.search(run.name).group(1)), "run": run, "corner": read_title(run / "run.sp"), **figures})
    samples.sort(key=lambda sample: sample["number"])
    if len(samples) != count:
        raise TableError(f"{folder}: {len(samples)} twotone samples, expected {count}")
    if len({sample["corner"] for sample in samples}) != 1:
        raise TableError(f"{folder}: the samples ran at different corners")
    return samples


def angle(degrees):
    """Degrees in (-180, 180]."""
    wrapped = (degrees + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped == -180.0 else wrapped


def amplitude_uv(dbm):
    return 1e6 * math.sqrt(2 * LOAD_OHM * 1e-3 * 10 ** (dbm / 10))


def phasor_uv(figures, prefix, suffix=""):
    magnitude = amplitude_uv(figures[f"{prefix}_dbm{suffix}"])
    return complex(magnitude * math.cos(math.radians(figures[f"{prefix}_deg{suffix}"])), magnitude * math.sin(math.radians(figures[f"{prefix}_deg{suffix}"])))


def null_text(dc):
    return f"{dc['dc_null_code']:.2f}" if dc["dc_sign_changes"] > 0 else "none"


def render(conditions, samples, command, plot_name):
    held = conditions[0]["held"]
    lines = [
        ".. Generated by measure/phasor_table.py, do not edit.",
        "",
        "Auxiliary path phasors",
        "======================",
        "",
        "The auxiliary pair cancels the main pair's IM3 only where its own IM3 current reaches the output "
        "with the main residual's magnitude and the opposite phase. "
        "This page records both as phasors, so that the rotation of the auxiliary path can be set and checked. "
        "The phasor testbench runs the two-tone windows of the twotone testbench (trapezoidal at a fixed 2.5 ps step, "
        "30 ns of settling, one 20 ns window, -25 dBm a tone at 2.35 and 2.45 GHz) with aux_en low, "
        "and with aux_en high at codes 0, 4 and 7, on the extracted core.",
        "",
        "Each IM3 line is read from the window's DFT and referred to the tones. "
        "The lower product (2.25 GHz) is turned back by 2 phi1 - phi2 and the upper one (2.55 GHz) by 2 phi2 - phi1, "
        "where phi1 and phi2 are the phases of the 2.35 and 2.45 GHz tones in the same window. "
        "A delay turns each product exactly as much as that combination, so the referred phase does not depend on where the window starts. "
        "The main path is the aux-off phasor, and the auxiliary contribution is the aux-on phasor less the aux-off one. "
        "Magnitudes are in dBm into the 100 ohm differential load. "
        "The rotation is the angle of the auxiliary contribution against the negated main phasor, "
        "so exact cancellation is 0 degrees at a ratio of 0 dB, and a positive rotation leads.",
        "",
        f"This page is generated by measure/phasor_table.py from the runs named below, and {command} makes it again. "
        f"The held code is {held}.",
        "",
        "Conditions",
        "----------",
        "",
    ]
    lines += list_table(["Column", "Corner", "Runs"], [[entry["label"], entry["corner"], f"``{entry['folder']}``"] for entry in conditions])

    lines += ["Main path", "---------", "", "IM3 with aux_en low, which holds vb_aux at vss whatever the code.", ""]
    rows = []
    for entry in conditions:
        figures = entry["figures"]
        rows.append([entry["label"]] + [f"{figures[f'im3_main_{product}_{unit}']:.1f}" for product in PRODUCTS for unit in ("dbm", "deg")])
    lines += list_table(["Column", "Lower (dBm)", "Lower (deg)", "Upper (dBm)", "Upper (deg)"], rows)

    lines += [
        "Auxiliary contribution",
        "----------------------",
        "",
        "Aux-on less aux-off, for each product, with its ratio to the main phasor and its rotation. "
        "The improvement is that of the larger product, as the twotone testbench reads it.",
        "",
    ]
    rows = []
    for entry in conditions:
        figures = entry["figures"]
        for code in CODES:
            cells = [entry["label"], str(code)]
            for product in PRODUCTS:
                cells += [
                    f"{figures[f'aux_{product}_dbm_code{code}']:.1f}",
                    f"{figures[f'aux_ratio_{product}_db_code{code}']:.2f}",
                    f"{figures[f'rotation_{product}_deg_code{code}']:.1f}",
                ]
            cells.append(f"{figures[f'imd3_improvement_db_code{code}']:.2f}")
            rows.append(cells)
    header = ["Column", "Code"]
    for product in ("Lower", "Upper"):
        header += [f"{product} (dBm)", f"{product} ratio (dB)", f"{product} rotation (deg)"]
    lines += list_table(header + ["Improvement (dB)"], rows)

    lines += [
        "Codes",
        "-----",
        "",
        "The best RF code is the one of codes 0, 4 and 7 with the greatest IMD3 improvement. "
        "The DC columns come from the phasor_dc testbench, which moves the main and auxiliary gates of a copy of the core together "
        "in 10 mV differential steps (the auxiliary step scaled by the gate coupling at 2.4 GHz), with every other pin held at its running voltage, "
        "and reads the third difference of the differential drain current at all eight codes. "
        "The DC null is the code where that third difference changes sign, placed on a straight line between codes, "
        "and the DC improvement is the aux-off third difference over the aux-on one at the held code.",
        "",
    ]
    rows = []
    for entry in conditions:
        figures, dc = entry["figures"], entry["dc"]
        rows.append(
            [entry["label"]]
            + [f"{figures[f'imd3_improvement_db_code{code}']:.2f}" for code in CODES]
            + [f"{figures['rf_best_code']:.0f}", null_text(dc), f"{dc['dc_best_code']:.0f}", f"{dc[f'dc_improvement_db_code{held}']:.2f}"]
        )
    lines += list_table(
        ["Column"] + [f"Code {code} (dB)" for code in CODES] + ["Best RF code", "DC null", "Least DC code", f"DC improvement at {held} (dB)"], rows
    )

    lines += [
        "Drain to output",
        "---------------",
        "",
        "A differential AC current drawn from the main drains (the main cascode sources) or from the auxiliary drains "
        "(the auxiliary cascode sources), against the current that reaches the load. "
        "The lag is the auxiliary path's phase behind the main path's at the same frequency.",
        "",
    ]
    rows = []
    for entry in conditions:
        figures = entry["figures"]
        for code in CODES:
            cells = [entry["label"], str(code)]
            for path in ("main", "aux"):
                cells += [f"{figures[f'transfer_{path}_mag_2400mhz_code{code}']:.3f}", f"{figures[f'transfer_{path}_deg_2400mhz_code{code}']:.1f}"]
            for frequency in FREQUENCIES:
                lag = angle(figures[f"transfer_main_deg_{frequency}_code{code}"] - figures[f"transfer_aux_deg_{frequency}_code{code}"])
                cells.append(f"{lag:.1f}")
            rows.append(cells)
    lines += list_table(
        ["Column", "Code", "Main", "Main (deg)", "Aux", "Aux (deg)", "Lag 2.25 GHz (deg)", "Lag 2.4 GHz (deg)", "Lag 2.55 GHz (deg)"], rows
    )

    least = min(samples, key=lambda sample: sample["imd3_improvement_db"])
    lines += [
        "Mismatch",
        "--------",
        "",
        f"{len(samples)} mismatch samples of the twotone testbench at {samples[0]['corner']}, each with the held code. "
        f"The least improvement is {least['imd3_improvement_db']:.2f} dB (sample {least['number']}), "
        f"and the least OIP3 is {min(sample['oip3_dbm'] for sample in samples):.2f} dBm.",
        "",
    ]
    rows = [[str(sample["number"]), f"{sample['imd3_improvement_db']:.2f}", f"{sample['oip3_dbm']:.2f}"] for sample in samples]
    lines += list_table(["Sample", "IMD3 improvement (dB)", "OIP3 (dBm)"], rows)

    lines += [
        "Plot",
        "----",
        "",
        f".. image:: plots/{plot_name}",
        "",
        "Each panel is one condition in the complex plane, in uV peak at the load. "
        "The arrows are the main phasors, the dotted markers their negation (where the auxiliary contribution must land), "
        "and the lines join the auxiliary contribution at codes 0, 4 and 7.",
        "",
        f".. include:: {LOBE_INCLUDE}",
    ]
    return "\n".join(lines).rstrip() + "\n"


def plot(conditions, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = 4
    rows = math.ceil(len(conditions) / columns)
    fig, axes = plt.subplots(rows, columns, figsize=(12, 3.2 * rows), dpi=100, squeeze=False)
    colours = {"low": "C0", "high": "C3"}
    for axis in axes.flat[len(conditions):]:
        axis.set_visible(False)
    for axis, entry in zip(axes.flat, conditions):
        figures = entry["figures"]
        reach = 0.0
        for product in PRODUCTS:
            colour = colours[product]
            main = phasor_uv(figures, f"im3_main_{product}")
            axis.annotate("", xy=(main.real, main.imag), xytext=(0, 0), arrowprops={"arrowstyle": "->", "color": colour})
            axis.plot([-main.real], [-main.imag], "o", mfc="none", color=colour, linestyle=":")
            aux = [phasor_uv(figures, f"aux_{product}", f"_code{code}") for code in CODES]
            axis.plot([value.real for value in aux], [value.imag for value in aux], "-s", color=colour, markersize=4,
                      label=f"{'lower' if product == 'low' else 'upper'} IM3")
            for code, value in zip(CODES, aux):
                axis.annotate(str(code), (value.real, value.imag), textcoords="offset points", xytext=(4, 3), fontsize=7, color=colour)
            reach = max([reach, abs(main)] + [abs(value) for value in aux])
        reach *= 1.15
        axis.set_xlim(-reach, reach)
        axis.set_ylim(-reach, reach)
        axis.set_aspect("equal")
        axis.axhline(0, color="0.7", linewidth=0.5)
        axis.axvline(0, color="0.7", linewidth=0.5)
        axis.set_title(entry["label"], fontsize=9)
        axis.tick_params(labelsize=7)
    axes.flat[0].legend(fontsize=7, loc="best")
    fig.text(0.01, 0.01, "Generated by measure/phasor_table.py (make phasor); uV peak at the 100 ohm load", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def lobe_names(points):
    names = ["lobe_points", "lobe_window_mv", "lobe_best_vb_aux", "lobe_best_db", "lobe_held_vb_aux"]
    names += ["lobe_slice_drain_v", "lobe_slice_third_ua", "lobe_slice_zero_v", "lobe_slice_zero_from_best_mv"]
    for product in PRODUCTS:
        names += [f"lobe_main_{product}_dbm", f"lobe_main_{product}_deg", f"lobe_window_{product}_mv"]
        names += [f"lobe_top_{product}_{unit}" for unit in ("db", "vb_aux", "deg")]
        for point in range(points):
            names += [f"lobe_{kind}_{product}_{unit}_point{point}" for kind, unit in (("ratio", "db"), ("rotation", "deg"), ("improvement", "db"))]
    names += [f"lobe_vb_aux_point{point}" for point in range(points)]
    for code in SLICE_CODES:
        names += [f"lobe_vb_aux_code{code}", f"lobe_from_best_mv_code{code}"]
    return names


def load_lobe(label, folder):
    """Figures of one condition's lobe run and confirm run."""
    (sweep_run,) = find_run(Path(folder) / "sweep", "lobe")
    (confirm_run,) = find_run(Path(folder) / "confirm", "lobe_confirm")
    corner = read_title(sweep_run / "run.sp")
    if read_title(confirm_run / "run.sp") != corner:
        raise TableError(f"{folder}: lobe and lobe_confirm ran at different corners")

    figures = read_figures(sweep_run)
    require(figures, ["lobe_points"], sweep_run)
    points = int(figures["lobe_points"])
    require(figures, lobe_names(points), sweep_run)
    if figures["lobe_window_mv"] > 0:
        require(figures, ["lobe_window_low_v", "lobe_window_high_v"], sweep_run)
        require(figures, [f"lobe_{side}_mv_code{code}" for side in ("from_low", "to_high") for code in SLICE_CODES], sweep_run)

    confirm = read_figures(confirm_run)
    wanted = ["best", "low", "high"] if figures["lobe_window_mv"] > 0 else ["best"]
    for name in CONFIRM_NAMES:
        if name not in wanted and f"confirm_{name}_db" in confirm:
            raise TableError(f"{confirm_run}: a {name} window was confirmed, but the lobe run's window is empty")
    require(confirm, [f"confirm_{name}_{unit}" for name in wanted for unit in ("db", "vb_aux", "low_db", "high_db")], confirm_run)
    expected = {"best": figures["lobe_best_vb_aux"]}
    if figures["lobe_window_mv"] > 0:
        expected.update(low=figures["lobe_window_low_v"], high=figures["lobe_window_high_v"])
    for name, value in expected.items():
        if abs(confirm[f"confirm_{name}_vb_aux"] - value) > 2e-4:
            raise TableError(f"{confirm_run}: the {name} window ran at {confirm[f'confirm_{name}_vb_aux']:.4f} V, the lobe run found {value:.4f} V")

    held = read_held_code(sweep_run)
    if abs(figures[f"lobe_vb_aux_code{held}"] - figures["lobe_held_vb_aux"]) > 1e-4:
        raise TableError(f"{sweep_run}: the held code's vb_aux differs between the code sweep and the slice")

    # the interpolated curve again, from the printed points, for the plot
    vb_aux = [figures[f"lobe_vb_aux_point{point}"] for point in range(points)]
    printed = [
        {product: {f"{kind}_{unit}": figures[f"lobe_{kind}_{product}_{unit}_point{point}"] for kind, unit in (("ratio", "db"), ("rotation", "deg"))} for product in PRODUCTS}
        for point in range(points)
    ]
    try:
        curves = lobe_curves(vb_aux, printed)
    except MeasureError as error:
        raise TableError(f"{sweep_run}: {error}") from None
    return {"label": label, "corner": corner, "folder": Path(folder), "figures": figures, "confirm": confirm,
            "held": held, "points": points, "curves": curves}


def supply_pairs(conditions):
    """Pairs of conditions, low supply first, that share process and temperature."""
    groups = {}
    for entry in conditions:
        match = CORNER.match(entry["corner"])
        if not match:
            raise TableError(f"{entry['label']}: corner {entry['corner']!r} does not give process, supply and temperature")
        process, vdd, temp = match.groups()
        entry["vdd"] = float(vdd)
        groups.setdefault((process, float(temp)), []).append(entry)
    pairs = []
    for entries in groups.values():
        entries = sorted(entries, key=lambda entry: entry["vdd"])
        if len(entries) >= 2 and entries[0]["vdd"] != entries[-1]["vdd"]:
            pairs.append((entries[0], entries[-1]))
    return pairs


def render_lobe(conditions, command, commit, plot_name):
    held = conditions[0]["held"]
    counts = sorted({entry["points"] for entry in conditions})
    lines = [
        ".. Generated by measure/phasor_table.py, do not edit.",
        "",
        "Lobe against a forced vb_aux",
        "----------------------------",
        "",
        f"The lobe testbench holds code {held} and forces vb_aux from a source in the testbench, through 1 ohm into the tap side of the vb_aux filter. "
        "At each condition it reads the generator's vb_aux at every code with the source open, runs the two-tone window with aux_en low, "
        f"and then runs {' or '.join(str(count) for count in counts)} windows with aux_en high at vb_aux values placed from the held code's own vb_aux, "
        "from where the auxiliary contribution is small to past the lobe's top. "
        "Each product's ratio (dB) and rotation are interpolated between the points by a local cubic, "
        f"and the improvement -20 log10 \\|1 - r e\\ :sup:`j theta`\\| is formed on a 0.1 mV grid. "
        f"The {WINDOW_DB:g} dB window of a condition is the range of vb_aux where both products improve by {WINDOW_DB:g} dB or more, "
        "and vb_aux* is the point where the worse product improves most. "
        "The lobe_confirm testbench then runs one window at each edge and one at vb_aux*, and the confirmed columns are those windows. "
        "An empty window has no edges, and only vb_aux* is confirmed.",
        "",
        "The lobe's top is the largest projection of the auxiliary contribution on the negated residual, in dB against the residual, "
        "and its angle is the rotation there (positive leads). "
        "The replica slice is a copy of the replica device (w=32u l=0.13u ng=16) with its drain at the auxiliary drain's running voltage at the held code. "
        "Its gm3 zero crossing is the gate voltage where its third difference over 10 mV steps turns negative, "
        "and its third difference is taken over 10 mV steps about the held code's vb_aux. "
        "These are the DC quantities that a closed loop could sense.",
        "",
        f"This section is generated by measure/phasor_table.py from the runs named below, and {command} on commit {commit} made it.",
        "",
    ]
    lines += list_table(["Column", "Corner", "Runs"], [[entry["label"], entry["corner"], f"``{entry['folder']}``"] for entry in conditions])

    lines += ["**Window and best point.** Edges and vb_aux* in V, improvements of the worse product.", ""]
    rows = []
    for entry in conditions:
        figures, confirm = entry["figures"], entry["confirm"]
        if figures["lobe_window_mv"] > 0:
            edges = [f"{figures['lobe_window_low_v']:.4f}", f"{figures['lobe_window_high_v']:.4f}"]
            confirmed_edges = [f"{confirm['confirm_low_db']:.2f}", f"{confirm['confirm_high_db']:.2f}"]
        else:
            edges = ["empty", "empty"]
            confirmed_edges = ["", ""]
        rows.append(
            [entry["label"], f"{figures['lobe_window_mv']:.1f}"] + edges
            + [f"{figures[f'lobe_window_{product}_mv']:.1f}" for product in PRODUCTS]
            + [f"{figures['lobe_best_vb_aux']:.4f}", f"{figures['lobe_best_db']:.2f}", f"{confirm['confirm_best_db']:.2f}"]
            + confirmed_edges
        )
    lines += list_table(
        ["Column", "Window (mV)", "Low edge", "High edge", "Lower window (mV)", "Upper window (mV)", "vb_aux*",
         "Interpolated at vb_aux* (dB)", "Confirmed at vb_aux* (dB)", "Confirmed at low edge (dB)", "Confirmed at high edge (dB)"],
        rows,
    )

    lines += [
        f"**Generator.** The held code's vb_aux against the window, in mV, positive inside the window and above vb_aux*.",
        "",
    ]
    rows = []
    for entry in conditions:
        figures = entry["figures"]
        inside = figures["lobe_window_mv"] > 0
        rows.append([
            entry["label"], f"{figures['lobe_held_vb_aux']:.4f}",
            f"{figures[f'lobe_from_low_mv_code{held}']:.1f}" if inside else "",
            f"{figures[f'lobe_to_high_mv_code{held}']:.1f}" if inside else "",
            f"{figures[f'lobe_from_best_mv_code{held}']:.1f}",
            str(min(SLICE_CODES, key=lambda code: abs(figures[f"lobe_from_best_mv_code{code}"]))),
        ])
    lines += list_table(["Column", f"vb_aux at code {held} (V)", "From low edge", "To high edge", "From vb_aux*", "Code nearest vb_aux*"], rows)
    rows = [[entry["label"]] + [f"{entry['figures'][f'lobe_vb_aux_code{code}']:.4f}" for code in SLICE_CODES] for entry in conditions]
    lines += list_table(["Column"] + [f"Code {code} (V)" for code in SLICE_CODES], rows)

    pairs = supply_pairs(conditions)
    if pairs:
        lines += [
            "**Supply.** Conditions of equal process and temperature at two supplies. "
            "The tracking error is the held code's vb_aux less vb_aux*, and the slope is the change of vb_aux* with the supply "
            "that the generator does not follow.",
            "",
        ]
        rows = []
        for low, high in pairs:
            error_low = low["figures"][f"lobe_from_best_mv_code{held}"]
            error_high = high["figures"][f"lobe_from_best_mv_code{held}"]
            rows.append([low["label"], high["label"], f"{error_low:.1f}", f"{error_high:.1f}",
                         f"{(error_low - error_high) / (high['vdd'] - low['vdd']):.0f}"])
        lines += list_table(["Low supply", "High supply", "Tracking error, low (mV)", "Tracking error, high (mV)", "Slope (mV/V)"], rows)

    lines += ["**Residual and lobe's top.** Main residual with aux_en low, and the top of each product's lobe.", ""]
    rows = []
    for entry in conditions:
        figures = entry["figures"]
        cells = [entry["label"]]
        for product in PRODUCTS:
            cells += [f"{figures[f'lobe_main_{product}_dbm']:.1f}", f"{figures[f'lobe_main_{product}_deg']:.1f}"]
        for product in PRODUCTS:
            cells += [f"{figures[f'lobe_top_{product}_db']:.1f}", f"{figures[f'lobe_top_{product}_vb_aux']:.4f}", f"{figures[f'lobe_top_{product}_deg']:.1f}"]
        rows.append(cells)
    lines += list_table(
        ["Column", "Lower (dBm)", "Lower (deg)", "Upper (dBm)", "Upper (deg)",
         "Lower top (dB)", "Lower top at (V)", "Lower top angle (deg)", "Upper top (dB)", "Upper top at (V)", "Upper top angle (deg)"],
        rows,
    )

    lines += ["**Replica slice.** The DC quantities at the held code, against vb_aux*.", ""]
    rows = []
    for entry in conditions:
        figures = entry["figures"]
        rows.append([
            entry["label"], f"{figures['lobe_slice_drain_v']:.3f}", f"{figures['lobe_slice_zero_v']:.4f}",
            f"{figures['lobe_slice_zero_from_best_mv']:.1f}", f"{figures['lobe_slice_third_ua']:.4f}",
        ])
    lines += list_table(["Column", "Drain (V)", "gm3 zero (V)", "gm3 zero from vb_aux* (mV)", "Third difference at held vb_aux (uA)"], rows)

    lines += ["**Points.** Ratio, rotation and improvement of each product at every forced point.", ""]
    rows = []
    for entry in conditions:
        figures = entry["figures"]
        for point in range(entry["points"]):
            cells = [entry["label"], f"{figures[f'lobe_vb_aux_point{point}']:.4f}"]
            for product in PRODUCTS:
                cells += [f"{figures[f'lobe_{kind}_{product}_{unit}_point{point}']:.{digits}f}" for kind, unit, digits in (("ratio", "db", 2), ("rotation", "deg", 1), ("improvement", "db", 2))]
            rows.append(cells)
    header = ["Column", "vb_aux (V)"]
    for product in ("Lower", "Upper"):
        header += [f"{product} ratio (dB)", f"{product} rotation (deg)", f"{product} improvement (dB)"]
    lines += list_table(header, rows)

    lines += [
        f".. image:: plots/{plot_name}",
        "",
        "Improvement of the worse product against vb_aux, interpolated, one curve a condition. "
        "The markers are the generator's codes at each condition, and the dashed line is the window's level.",
    ]
    return "\n".join(lines).rstrip() + "\n"


def plot_lobe(conditions, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(7, 4), dpi=90)
    for number, entry in enumerate(conditions):
        curves, figures = entry["curves"], entry["figures"]
        colour = f"C{number}"
        worse = curves["worse_db"]
        axis.plot(1e3 * curves["vb_aux"], worse, color=colour, linewidth=1, label=entry["label"])
        codes = [figures[f"lobe_vb_aux_code{code}"] for code in SLICE_CODES]
        inside = [vb for vb in codes if curves["vb_aux"][0] <= vb <= curves["vb_aux"][-1]]
        marks = np.interp(inside, curves["vb_aux"], worse)
        axis.plot(1e3 * np.array(inside), marks, "o", color=colour, markersize=3)
        held = figures[f"lobe_vb_aux_code{entry['held']}"]
        if curves["vb_aux"][0] <= held <= curves["vb_aux"][-1]:
            axis.plot([1e3 * held], [np.interp(held, curves["vb_aux"], worse)], "o", color=colour, markersize=6, mfc="none")
    axis.axhline(WINDOW_DB, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("vb_aux (mV)")
    axis.set_ylabel("IMD3 improvement, worse product (dB)")
    axis.set_ylim(bottom=-3)
    axis.grid(color="0.9", linewidth=0.5)
    axis.legend(fontsize=7, loc="upper left")
    fig.text(0.01, 0.01, "Generated by measure/phasor_table.py (make lobe); dots: codes 0 to 7, ring: held code", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="page to write, or the lobe fragment with --lobe")
    parser.add_argument("--plot", required=True, help="PNG to write, beside the page in plots/")
    parser.add_argument("--samples", help="signoff --out folder of the mismatch samples")
    parser.add_argument("--lobe", action="store_true", help="write the lobe fragment from lobe runs (each FOLDER holding sweep/ and confirm/)")
    parser.add_argument("--commit", help="commit named in the lobe fragment")
    parser.add_argument("--sample-count", type=int, default=8, help="samples that folder must hold")
    parser.add_argument("--command", help="command named in the page as its source (default: make phasor, or make lobe)")
    parser.add_argument("conditions", nargs="+", metavar="LABEL=FOLDER", help="a condition and its signoff --out folder")
    args = parser.parse_args(argv)

    try:
        conditions = [parse_condition(text) for text in args.conditions]
        labels = [label for label, _ in conditions]
        if len(set(labels)) != len(labels):
            raise TableError("a condition label is given twice")
        if args.lobe:
            if not args.commit:
                raise TableError("--lobe needs --commit")
            conditions = [load_lobe(label, folder) for label, folder in conditions]
            if len({entry["held"] for entry in conditions}) != 1:
                raise TableError("the conditions hold different codes")
            page = render_lobe(conditions, f"``{args.command or 'make lobe'}``", args.commit, Path(args.plot).name)
            plot_lobe(conditions, args.plot)
            Path(args.out).write_text(page)
            return 0
        if not args.samples:
            raise TableError("--samples is needed for the study page")
        conditions = [load_condition(label, folder) for label, folder in conditions]
        if len({entry["held"] for entry in conditions}) != 1:
            raise TableError("the conditions hold different codes")
        samples = load_samples(args.samples, args.sample_count)
        page = render(conditions, samples, f"``{args.command or 'make phasor'}``", Path(args.plot).name)
    except TableError as error:
        print(f"phasor_table: {error}", file=sys.stderr)
        return 1

    plot(conditions, args.plot)
    Path(args.out).write_text(page)
    return 0


if __name__ == "__main__":
    sys.exit(main())
