#!/usr/bin/env python3
"""Figures of the shortest benches at the crossings, against the specification's limits."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from op_table import TableError, list_table, parse_condition, read_title

BENCHES = ("twotone", "sparam", "shutdown", "wakeup")

# The code is held at a crossing, so there is no search to agree with.
SKIPPED = {"twotone.trim_offset"}

SEARCH_LINE = re.compile(r"^\s*search code\s+(\S+)")


def read_config(path):
    """Spec rows of a signoff configuration and the file it includes."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: file not found")
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None

    rows = []
    if "include" in config:
        # the include is named from the project root, where make runs
        rows += read_config(Path(config["include"]))
    rows += config.get("spec", [])
    return rows


def limits(rows):
    """Tightest limit of each figure of the benches, over the rows without mismatch samples."""
    found = {}
    for row in rows:
        figure = row.get("figure", "")
        bench = figure.partition(".")[0]
        if bench not in BENCHES or figure in SKIPPED or "samples" in row:
            continue
        entry = found.setdefault(figure, {"min": None, "max": None, "unit": row.get("unit", ""), "corners": set()})
        # None once any row holds the figure at every corner
        if entry["corners"] is not None:
            entry["corners"] = entry["corners"] | set(row["corners"]) if "corners" in row else None
        if "min" in row:
            entry["min"] = row["min"] if entry["min"] is None else max(entry["min"], row["min"])
        if "max" in row:
            entry["max"] = row["max"] if entry["max"] is None else min(entry["max"], row["max"])
    if not found:
        raise TableError("the configuration has no rows for the benches")
    order = sorted(found, key=lambda figure: BENCHES.index(figure.partition(".")[0]))
    return {figure: found[figure] for figure in order}


def limit_text(limit):
    low, high = limit["min"], limit["max"]
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


def within(value, limit):
    return (limit["min"] is None or value >= limit["min"]) and (limit["max"] is None or value <= limit["max"])


def find_run(folder, bench):
    """The one run of a bench under a signoff --out folder."""
    logs = sorted(Path(folder).glob(f"spec/{bench}/*/run.log"))
    if not logs:
        raise TableError(f"{folder}: no {bench} run")
    if len(logs) > 1:
        raise TableError(f"{folder}: {len(logs)} {bench} runs, expected one")
    return logs[0].parent


def read_figures(run, names):
    """Each wanted figure from the run's deck and post-script logs."""
    logs = [run / "run.log"]
    if (run / "post.log.cmd").is_file():
        logs.append(run / "post.log")

    values = {}
    for log in logs:
        if not log.is_file():
            raise TableError(f"{log}: file not found")
        with open(log, errors="replace") as stream:
            for number, line in enumerate(stream, 1):
                fields = line.split()
                if not fields:
                    continue
                name = fields[0].split("=")[0]
                if name not in names:
                    continue

                # ngspice meas lines carry from= and at= after the value
                match = re.match(rf"^\s*{name}\s*=\s*(\S+)(\s+(from|at)=.*)?\s*$", line)
                if not match:
                    raise TableError(f"{log}:{number}: unparsed line {line.strip()[:80]!r}")
                try:
                    value = float(match.group(1))
                except ValueError:
                    raise TableError(f"{log}:{number}: unparsed value in {line.strip()[:80]!r}") from None
                if not math.isfinite(value):
                    raise TableError(f"{log}:{number}: {name} is not finite")
                if name in values:
                    raise TableError(f"{log}:{number}: {name} printed twice")
                values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise TableError(f"{run}: missing {', '.join(missing)}")
    return values


def check_held_code(run):
    """The twotone run must have simulated the held code alone."""
    with open(run / "run.log", errors="replace") as stream:
        codes = [match.group(1) for match in map(SEARCH_LINE.match, stream) if match]
    if len(codes) != 1:
        raise TableError(f"{run}: {len(codes)} trim codes simulated, expected the held code alone")


def check_table(folder):
    """No row of the signoff table for this folder may be left unmeasured."""
    path = Path(folder) / "spec" / "table.md"
    if not path.is_file():
        raise TableError(f"{path}: file not found")

    # a run that signoff voided leaves its rows unmeasured, even when the log holds figures
    header = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if header is None:
            header = cells
            if not header or header[0] != "Row" or header[-1] != "Status":
                raise TableError(f"{path}:{number}: not a signoff spec table")
            continue
        if all(cell and set(cell) <= {"-"} for cell in cells):
            continue
        if len(cells) != len(header):
            raise TableError(f"{path}:{number}: unparsed line {line[:80]!r}")
        if cells[-1].startswith("not measured"):
            raise TableError(f"{path}:{number}: row {cells[0]!r} is not measured")
    if header is None:
        raise TableError(f"{path}: no spec table")


def load(conditions, figures):
    if not conditions:
        raise TableError("no conditions given")
    by_bench = {}
    for figure in figures:
        bench, _, name = figure.partition(".")
        by_bench.setdefault(bench, []).append(name)

    columns = []
    for label, folder in conditions:
        column = {"label": label, "runs": {}, "values": {}}
        check_table(folder)
        corners = set()
        for bench in BENCHES:
            if bench not in by_bench:
                continue
            run = find_run(folder, bench)
            if bench == "twotone":
                check_held_code(run)
            corners.add(read_title(run / "run.sp"))
            column["runs"][bench] = run
            for name, value in read_figures(run, by_bench[bench]).items():
                column["values"][f"{bench}.{name}"] = value
        if len(corners) != 1:
            raise TableError(f"{folder}: the benches ran at different corners ({'; '.join(sorted(corners))})")
        column["corner"] = corners.pop()
        columns.append(column)
    return columns


def restricted_text(found):
    restricted = [f"{figure} ({', '.join(sorted(limit['corners']))})" for figure, limit in found.items() if limit["corners"]]
    if not restricted:
        return ""
    return f"Some figures are held to their limits at named corners only, and they are compared here as well: {', '.join(restricted)}. "


def render(columns, found, command):
    labels = [column["label"] for column in columns]

    outside = []
    rows = []
    for figure, limit in found.items():
        unit = f" ({limit['unit']})" if limit["unit"] else ""
        cells = [f"{figure}{unit}", limit_text(limit)]
        for column in columns:
            value = column["values"][figure]
            text = f"{value:.4g}"
            if not within(value, limit):
                text = f"**{text}**"
                outside.append(f"{figure} at {column['label']} ({value:.4g})")
            cells.append(text)
        rows.append(cells)

    lines = [
        ".. Generated by measure/crossings_table.py, do not edit.",
        "",
        "Crossings",
        "=========",
        "",
        "The sign-off corners pair slow transistors with the low supply and the cold, and fast ones with the high supply and the heat. "
        "The crossings mix them, and the passives cases hold typical transistors at 1.2 V and 27 C against the worst and the best passives (res, cap and hbt models at wcs and at bcs). "
        "At each condition we run the shortest testbench of each block once (twotone, sparam, shutdown and wakeup) through ``signoff sim``, with the matched core as extracted and the other blocks as schematics. "
        "The trim code is held at every condition, so the trim search does not run and twotone simulates the held code alone.",
        "",
        "Each limit is the tightest one that the specification rows set on the figure, leaving out the mismatch rows. "
        + restricted_text(found)
        + "A figure outside its limit is set in bold.",
        "",
        f"This page is generated by measure/crossings_table.py from the runs named below, and {command} makes it again.",
        "",
        "Conditions",
        "----------",
        "",
        "Each figure of a column comes from the run folder of its testbench (BENCH below).",
        "",
    ]
    condition_rows = []
    for column in columns:
        runs = column["runs"].values()
        names = {run.name for run in runs}
        folders = {run.parents[2] for run in runs}
        if len(names) == 1 and len(folders) == 1:
            text = f"``{folders.pop()}/spec/BENCH/{names.pop()}``"
        else:
            text = ", ".join(f"``{run}``" for run in runs)
        condition_rows.append([column["label"], column["corner"], text])
    lines += list_table(["Column", "Corner", "Runs"], condition_rows)

    lines += ["Results", "-------", ""]
    lines.append(
        "Every figure is within its limit at every condition."
        if not outside
        else f"These figures are outside their limits: {', '.join(outside)}."
    )
    lines.append("")
    lines += list_table(["Figure", "Limit"] + labels, rows)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True, help="signoff configuration with the spec rows")
    parser.add_argument("--out", required=True, help="page to write")
    parser.add_argument("--command", default="make crossings", help="command named in the page as its source")
    parser.add_argument("conditions", nargs="+", metavar="LABEL=FOLDER", help="a column and its signoff --out folder")
    args = parser.parse_args(argv)

    try:
        conditions = [parse_condition(text) for text in args.conditions]
        labels = [label for label, _ in conditions]
        if len(set(labels)) != len(labels):
            raise TableError("a column label is given twice")
        found = limits(read_config(args.config))
        columns = load(conditions, list(found))
        page = render(columns, found, f"``{args.command}``")
    except TableError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1

    Path(args.out).write_text(page)
    return 0


if __name__ == "__main__":
    sys.exit(main())
