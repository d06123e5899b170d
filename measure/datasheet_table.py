#!/usr/bin/env python3
"""Datasheet table of every row, from the values.csv of a signoff run."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")

# where each row's figure comes from, by figure and then by bench
FIGURE_SOURCES = {
    "seq_bench.tau_main_ns": "bias blocks schematic, ngspice transient",
}
BENCH_SOURCES = {
    "model": "model and transistors",
    "seq_bench": "RTL and model, Icarus",
    "seq_reset": "RTL, Icarus",
    "seq_flow": "stock OpenROAD flow",
}
TRANSISTORS = "extracted core, other blocks schematic"


class TableError(Exception):
    pass


def read_rows(config):
    """Every [[spec]] row of a configuration and the files that it includes."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config}: {error}") from None
    rows = []
    include = data.get("include")
    if include:
        rows += read_rows(Path(include) if Path(include).is_file() else config.parent.parent / include)
    for spec in data.get("spec", []):
        for key in ("name", "about", "figure"):
            if key not in spec:
                raise TableError(f"{config}: a row lacks {key}")
        rows.append(spec)
    return rows


def read_values(path):
    """Values of a signoff run by row name, as (where, value, unit) lists."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: file not found")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values.csv of signoff")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: unparsed value in row {line.get('row')!r}") from None
            values.setdefault(line["row"], []).append((line["where"], value))
    return values


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = ", ".join(parts)
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def worst(spec, entries):
    """The entry furthest towards the row's bound, or nearest to either of two bounds."""
    if "min" in spec and "max" in spec:
        return min(entries, key=lambda entry: min(entry[1] - spec["min"], spec["max"] - entry[1]))
    if "min" in spec:
        return min(entries, key=lambda entry: entry[1])
    return max(entries, key=lambda entry: entry[1])


def cells(spec, entries):
    """Values at tt, ss_cold and ff_hot; the worst sample where a row has samples."""
    out = []
    for corner in CORNERS:
        here = [entry for entry in entries if entry[0].split()[0] == corner]
        if not here:
            out.append("")
        elif spec.get("samples") or len(here) > 1:
            # a bench may print its figure once for each case that it runs
            where, value = worst(spec, here)
            out.append(f"{value:.4g} (worst of {len(here)})")
        else:
            out.append(f"{here[0][1]:.4g}")
    return out


def table(rows, values):
    lines = ["Row | Limit | Unit | tt | ss_cold | ff_hot | Source".split(" | ")]
    for spec in rows:
        entries = values.get(spec["name"], [])
        source = FIGURE_SOURCES.get(spec["figure"], BENCH_SOURCES.get(spec["figure"].split(".")[0], TRANSISTORS))
        about = spec["about"]
        if spec.get("at"):
            about += " (" + ", ".join(f"{key} {value:g}" for key, value in sorted(spec["at"].items())) + ")"
        measured = cells(spec, entries) if entries else ["not measured", "", ""]
        lines.append([about, limit_text(spec), spec.get("unit", "")] + measured + [source])
    return lines


def render(lines):
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(cell.ljust(width) for cell, width in zip(lines[0], widths)).rstrip(), rule]
    for line in lines[1:]:
        text.append(" ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    text.append(rule)
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--values", required=True)
    parser.add_argument("--run", required=True, help="the run that made the values, as the page names it")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        rows = read_rows(args.config)
        values = read_values(args.values)
        body = render(table(rows, values))
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    header = (f".. Generated by measure/datasheet_table.py from the values of {args.run}.\n"
              ".. Do not edit by hand.\n\n")
    Path(args.out).write_text(header + body)
    return 0


if __name__ == "__main__":
    sys.exit(main())
