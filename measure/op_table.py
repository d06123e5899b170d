#!/usr/bin/env python3
"""Saturation margins, bias nodes and tap pass resistances of the op bench, as one reStructuredText page."""

import argparse
import math
import re
import sys
from pathlib import Path

LOW_MARGIN_MV = 50.0
MARGIN_SUFFIX = "_margin_mv"
FINAL_FIGURE = "idd_ma"
PASSES = [f"pass{code}_kohm" for code in range(8)]

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
KNOWN_NAME = re.compile(r"^\s*[a-z][a-z0-9_]*(_margin_mv|_v|_ma|_ua|_kohm)(\s|=|$)")
FAILURE = re.compile(r"^\s*error:|Transient op started", re.IGNORECASE)
TITLE = re.compile(r"^\*\s*run at\s+(.+?)\s*$")

CURRENT_UNITS = {"_ma": "mA", "_ua": "uA"}


class TableError(Exception):
    pass


def parse_figure(path, number, line):
    """Name and value of one 'name = number' line, which must parse."""
    match = FIGURE.match(line)
    if not match:
        raise TableError(f"{path}:{number}: unparsed line {line.strip()[:80]!r}")
    name, text = match.groups()
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{path}:{number}: unparsed value in {line.strip()[:80]!r}") from None
    if not math.isfinite(value):
        raise TableError(f"{path}:{number}: {name} is not finite")
    return name, value


def read_log(path):
    """Figures printed by one op run, by name, in the order printed."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: file not found")

    figures = {}
    with open(path, errors="replace") as stream:
        for number, line in enumerate(stream, 1):
            if FAILURE.search(line):
                raise TableError(f"{path}:{number}: the run reports {line.strip()[:80]!r}")

            # ngspice prints much else, but a line that starts like a figure must parse
            if not KNOWN_NAME.match(line):
                continue
            name, value = parse_figure(path, number, line)
            if name in figures:
                raise TableError(f"{path}:{number}: {name} printed twice")
            figures[name] = value

    if not any(name.endswith(MARGIN_SUFFIX) for name in figures):
        raise TableError(f"{path}: no saturation margins")
    # idd_ma ends the held-code figures and the code sweep follows, so a run cut short lacks one of them
    if FINAL_FIGURE not in figures:
        raise TableError(f"{path}: no {FINAL_FIGURE}, the run did not finish")
    missing = [name for name in PASSES if name not in figures]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}, the code sweep did not finish")
    for name in PASSES:
        if figures[name] <= 0:
            raise TableError(f"{path}: {name} is not positive")
    return figures


def read_title(path):
    """Corner words from the first line of the deck that signoff wrote."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: file not found")
    with open(path, errors="replace") as stream:
        first = stream.readline()
    match = TITLE.match(first)
    if not match:
        raise TableError(f"{path}: first line does not name the corner")
    return match.group(1)


def find_run(folder):
    """The one op run under a signoff --out folder."""
    folder = Path(folder)
    logs = sorted(folder.glob("spec/op/*/run.log"))
    if not logs:
        raise TableError(f"{folder}: no op run")
    if len(logs) > 1:
        raise TableError(f"{folder}: {len(logs)} op runs, expected one")
    return logs[0].parent


def load(conditions):
    """Figures and corner words for each (label, folder), in the order given."""
    if not conditions:
        raise TableError("no conditions given")
    runs = []
    for label, folder in conditions:
        run = find_run(folder)
        runs.append({"label": label, "run": run, "corner": read_title(run / "run.sp"), "figures": read_log(run / "run.log")})

    # every condition must print the same figures
    names = list(runs[0]["figures"])
    for entry in runs[1:]:
        missing = [name for name in names if name not in entry["figures"]]
        extra = [name for name in entry["figures"] if name not in runs[0]["figures"]]
        if missing:
            raise TableError(f"{entry['label']}: missing {', '.join(missing)}")
        if extra:
            raise TableError(f"{runs[0]['label']}: missing {', '.join(extra)}")
    return runs, names


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    lines.append("")
    return lines


def margin_cell(value):
    text = f"{value:.1f}"
    return f"**{text}**" if value < LOW_MARGIN_MV else text


def render(runs, names, command):
    labels = [entry["label"] for entry in runs]
    margins = [name for name in names if name.endswith(MARGIN_SUFFIX)]
    voltages = [name for name in names if name.endswith("_v")]
    currents = [name for name in names if name[-3:] in CURRENT_UNITS]

    low = []
    for name in margins:
        worst = min(runs, key=lambda entry: entry["figures"][name])
        value = worst["figures"][name]
        if value < LOW_MARGIN_MV:
            low.append(f"{name[: -len(MARGIN_SUFFIX)]} ({value:.1f} mV at {worst['label']})")

    lines = [
        ".. Generated by measure/op_table.py, do not edit.",
        "",
        "Operating point",
        "===============",
        "",
        "The op testbench holds the analog top at its running state, as the linear testbenches do: "
        "the host supply, en, bias_on and cas_on high, charge low, aux_en high, the trim pins at the held code (trim_held), "
        "50 ohm on each input and the 100 ohm load on the outputs, with no tone. "
        "It then prints the saturation margin of every transistor that is meant to be in saturation, "
        "which is Vds - Vdsat as the PSP model reports it (vsat), in mV. "
        "Switches and logic gates are meant to be in triode or off and have no row, "
        "except the tap selector's passes, whose on-resistance has a table of its own.",
        "",
        f"This page is generated by measure/op_table.py from the runs named below, and {command} makes it again.",
        "",
        f"A margin under {LOW_MARGIN_MV:.0f} mV is set in bold. "
        + (
            f"These devices fall under it at one condition or more, each given at its worst: {', '.join(low)}."
            if low
            else "No device falls under it at any condition."
        ),
        "",
        "Note that the ready comparator has decided at the running state (settled is high), "
        "so its output device ready_load_out is expected to sit in triode there.",
        "",
        "Conditions",
        "----------",
        "",
        "Each column is one run of the op testbench through ``signoff sim`` on the schematic.",
        "",
    ]
    lines += list_table(["Column", "Corner", "Run"], [[entry["label"], entry["corner"], f"``{entry['run']}``"] for entry in runs])

    lines += ["Saturation margins", "------------------", "", "Vds - Vdsat in mV.", ""]
    rows = [[name[: -len(MARGIN_SUFFIX)]] + [margin_cell(entry["figures"][name]) for entry in runs] for name in margins]
    lines += list_table(["Device"] + labels, rows)

    lines += ["Bias nodes", "----------", "", "Node voltages in V.", ""]
    rows = [[name[:-2]] + [f"{entry['figures'][name]:.3f}" for entry in runs] for name in voltages]
    lines += list_table(["Node"] + labels, rows)

    lines += ["Currents", "--------", "", "Drain currents of the main pair, the auxiliary pair and the replica, and the supply current.", ""]
    rows = []
    for name in currents:
        unit = CURRENT_UNITS.get(name[-3:], "")
        rows.append([f"{name[:-3]} ({unit})"] + [f"{entry['figures'][name]:.4g}" for entry in runs])
    lines += list_table(["Current"] + labels, rows)

    lines += [
        "Tap selector",
        "------------",
        "",
        "On-resistance of the selected pass from its tap to aux_sel in kohm, for each trim code. "
        "The testbench steps the trim sources through the eight codes after the held-code figures, "
        "reruns the operating point at each, checks that aux_sel sits within 0.5 mV of the selected tap, "
        "and reads 1/gds of the selected pass at Vds = 0, since no current flows through the selector.",
        "",
    ]
    rows = [[f"{code} (tap{code})"] + [f"{entry['figures'][name]:#.3g}" for entry in runs] for code, name in enumerate(PASSES)]
    lines += list_table(["Code"] + labels, rows)
    return "\n".join(lines).rstrip() + "\n"


def parse_condition(text):
    label, separator, folder = text.partition("=")
    if not separator or not label or not folder:
        raise TableError(f"{text!r}: expected LABEL=FOLDER")
    return label, folder


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="page to write")
    parser.add_argument("--command", default="make op", help="command named in the page as its source")
    parser.add_argument("conditions", nargs="+", metavar="LABEL=FOLDER", help="a column and its signoff --out folder")
    args = parser.parse_args(argv)

    try:
        conditions = [parse_condition(text) for text in args.conditions]
        labels = [label for label, _ in conditions]
        if len(set(labels)) != len(labels):
            raise TableError("a column label is given twice")
        runs, names = load(conditions)
        page = render(runs, names, f"``{args.command}``")
    except TableError as error:
        print(f"op_table: {error}", file=sys.stderr)
        return 1

    Path(args.out).write_text(page)
    return 0


if __name__ == "__main__":
    sys.exit(main())
