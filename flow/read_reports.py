#!/usr/bin/env python3
"""Routing violations and worst slack of the sequencer's finished layout."""

import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "qualinea_seq"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SLACK_LINE = re.compile(r"worst slack (max|min) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
ROUTE_KEY = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


def route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise ReportError(f"route metrics have no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"{ROUTE_KEY} is not a count: {count!r}")
    return count


def corner_slack(text):
    """Setup and hold slack from report_worst_slack -max and -min, in ns."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"unparsed timing line: {line!r}")
        if match.group(1) in found:
            raise ReportError(f"two worst {match.group(1)} slack lines")
        found[match.group(1)] = float(match.group(2))
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"no worst {side} slack")
    return found["max"], found["min"]


def summarize(route_text, corner_texts):
    if set(corner_texts) != set(LIBERTY):
        raise ReportError(f"corners {sorted(corner_texts)}, expected {sorted(LIBERTY)}")
    slacks = [corner_slack(text) for text in corner_texts.values()]
    return {
        "route_violations": route_violations(route_text),
        "setup_slack_ns": min(setup for setup, _ in slacks),
        "hold_slack_ns": min(hold for _, hold in slacks),
    }


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


# One corner at a time
# Each corner is timed in a session of its own with only its Liberty loaded,
# because a session with both corners mixes their clock latencies.
def time_corner(corner, results, sdc, platform_dir):
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    liberty = platform_dir / "lib" / LIBERTY[corner]
    for path in (netlist, spef, liberty, sdc):
        read(path)
    script = "\n".join([
        f"read_liberty {{{liberty}}}",
        f"read_verilog {{{netlist}}}",
        f"link_design {DESIGN}",
        f"read_spef {{{spef}}}",
        f"read_sdc {{{sdc}}}",
        "set_propagated_clock [all_clocks]",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
    ]) + "\n"
    with tempfile.NamedTemporaryFile("w", suffix=".tcl") as handle:
        handle.write(script)
        handle.flush()
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", handle.name],
                             capture_output=True, text=True, timeout=600)
    if run.returncode != 0 or run.stderr.strip():
        raise ReportError(f"sta at {corner} failed:\n{run.stdout}{run.stderr}")
    return run.stdout


def main(argv):
    if len(argv) != 2:
        print("usage: read_reports.py WORK_HOME", file=sys.stderr)
        return 2
    work = Path(argv[1])
    root = Path(__file__).resolve().parent
    platform_dir = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / PLATFORM
    results = work / "results" / PLATFORM / DESIGN / "base"
    try:
        route_text = read(work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json")
        corner_texts = {corner: time_corner(corner, results, root / "constraint.sdc", platform_dir)
                        for corner in LIBERTY}
        figures = summarize(route_text, corner_texts)
    except ReportError as error:
        print(f"read_reports: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
