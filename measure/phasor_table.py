#!/usr/bin/env python3
"""IM3 phasors of the phasor study at each condition, as a design-notes page and a plot."""

import argparse
import math
import re
import sys
from pathlib import Path

from op_table import TableError, list_table, parse_condition, parse_figure, read_title

CODES = (0, 4, 7)
SLICE_CODES = tuple(range(8))
PRODUCTS = ("low", "high")
FREQUENCIES = ("2250mhz", "2400mhz", "2550mhz")
LOAD_OHM = 100.0

DECK_FIGURE = re.compile(r"^\s*(transfer_|gate_ratio_|dc_third_ua_)")
FAILURE = re.compile(r"^\s*error:", re.IGNORECASE)
HELD = re.compile(r"^\.param\s+trim_held\s*=\s*(\d+)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="page to write")
    parser.add_argument("--plot", required=True, help="PNG to write, beside the page in plots/")
    parser.add_argument("--samples", required=True, help="signoff --out folder of the mismatch samples")
    parser.add_argument("--sample-count", type=int, default=8, help="samples that folder must hold")
    parser.add_argument("--command", default="make phasor", help="command named in the page as its source")
    parser.add_argument("conditions", nargs="+", metavar="LABEL=FOLDER", help="a condition and its signoff --out folder")
    args = parser.parse_args(argv)

    try:
        conditions = [parse_condition(text) for text in args.conditions]
        labels = [label for label, _ in conditions]
        if len(set(labels)) != len(labels):
            raise TableError("a condition label is given twice")
        conditions = [load_condition(label, folder) for label, folder in conditions]
        if len({entry["held"] for entry in conditions}) != 1:
            raise TableError("the conditions hold different codes")
        samples = load_samples(args.samples, args.sample_count)
        page = render(conditions, samples, f"``{args.command}``", Path(args.plot).name)
    except TableError as error:
        print(f"phasor_table: {error}", file=sys.stderr)
        return 1

    plot(conditions, args.plot)
    Path(args.out).write_text(page)
    return 0


if __name__ == "__main__":
    sys.exit(main())
