#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device each."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

# Magic writes one device a finger, which makes PSP evaluate the 1,200 fingers of
# the core one by one. Fingers that share every terminal, the model, l and the
# finger width are one device with ng fingers; source and drain may be swapped.
DEVICE = re.compile(r"^[xm]\S*\s", re.IGNORECASE)
SUMMED = ("ad", "as", "pd", "ps")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise MergeError(f"cannot read the number {text!r}")
    return float(match[1]) * UNITS[match[2]]


def read_device(line, number_in_file):
    words = line.split()
    if len(words) < 6 or any("=" in word for word in words[1:6]):
        raise MergeError(f"line {number_in_file}: a device needs four terminals and a model: {line.strip()[:60]!r}")
    name, drain, gate, source, bulk, model = words[:6]
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise MergeError(f"line {number_in_file}: {word!r} is no parameter")
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise MergeError(f"line {number_in_file}: {name} has no {key}")
    fingers = int(values.pop("ng", "1"))
    parameters = {key: number(values.pop(key, "0")) for key in SUMMED}
    width, length = number(values.pop("w")), number(values.pop("l"))
    other = tuple(sorted(values.items()))

    # one orientation for every finger
    if source < drain:
        drain, source = source, drain
        parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
        parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
    key = (drain, gate, source, bulk, model, round(length * 1e12), round(width / fingers * 1e12), other)
    return key, fingers, width, parameters


def return_lines(devices, ohm, gates, net):
    """Move the return terminal of the devices on each gate to its own node, and the resistors to net."""
    lines, seen = [], set()
    for key in list(devices):
        drain, gate, source, bulk, model, length, width, other = key
        if gate not in gates:
            continue
        if net not in (drain, source):
            raise MergeError(f"the devices on {gate} have no terminal on {net}")
        node = f"{net}_return_{gate}"
        moved = (node, gate, source, bulk) if drain == net else (drain, gate, node, bulk)
        devices[moved + (model, length, width, other)] = devices.pop(key)
        if gate not in seen:
            seen.add(gate)
            lines.append(f"Rreturn_{gate} {node} {net} {ohm:.6g}")
    missing = [gate for gate in gates if gate not in seen]
    if missing:
        raise MergeError(f"no device has its gate on {', '.join(missing)}")
    return lines


def merge(text, return_ohm=None, return_gates=(), return_net="vss"):
    """The netlist text with its parallel fingers merged, and the device counts before and after.

    With return_ohm, the devices on return_gates reach return_net through a resistor a gate."""
    header, devices, rest = [], OrderedDict(), []
    count = 0
    inside = False
    for index, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.lower().startswith(".subckt"):
            inside = True
            header.append(line)
        elif stripped.lower().startswith(".ends"):
            inside = False
            rest.append(line)
        elif inside and DEVICE.match(stripped):
            key, fingers, width, parameters = read_device(stripped, index)
            entry = devices.setdefault(key, {"ng": 0, "w": 0.0, **{name: 0.0 for name in SUMMED}})
            entry["ng"] += fingers
            entry["w"] += width
            for name in SUMMED:
                entry[name] += parameters[name]
            count += 1
        elif inside and stripped.startswith("+"):
            raise MergeError(f"line {index}: continuation lines are not read")
        elif inside or rest:
            rest.append(line)
        else:
            header.append(line)
    if not devices:
        raise MergeError("no devices found")
    if not any(line.strip().lower().startswith(".ends") for line in rest):
        raise MergeError("no .ends")
    returns = []
    if return_ohm is not None:
        if not return_ohm > 0 or not return_gates:
            raise MergeError(f"a source return needs a resistance above 0 and its gates, not {return_ohm} on {list(return_gates)}")
        returns = return_lines(devices, return_ohm, return_gates, return_net)

    lines = list(header)
    for number_out, (key, entry) in enumerate(devices.items()):
        drain, gate, source, bulk, model, length, _, other = key
        words = [f"xm{number_out}", drain, gate, source, bulk, model,
                 f"w={entry['w'] * 1e6:.6g}u", f"l={length / 1e6:.6g}u", f"ng={entry['ng']}"]
        words += [f"{name}={entry[name]:.6g}" for name in SUMMED]
        words += [f"{name}={value}" for name, value in other]
        lines.append(" ".join(words))
    lines += returns
    lines += rest
    return "\n".join(lines) + "\n", count, len(devices)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel fingers of an extracted netlist.")
    parser.add_argument("extracted", help="netlist written by signoff extract")
    parser.add_argument("merged", help="netlist to write")
    parser.add_argument("--return-ohm", type=float, help="hand-calculated source return a side")
    parser.add_argument("--return-gates", default="", help="gates of the devices that get it, comma-separated")
    parser.add_argument("--return-net", default="vss", help="net that the return reaches")
    arguments = parser.parse_args(argv)
    gates = [gate for gate in arguments.return_gates.split(",") if gate]

    source = Path(arguments.extracted)
    try:
        if not source.is_file():
            raise MergeError(f"{source}: file not found")
        text, before, after = merge(source.read_text(), arguments.return_ohm, gates, arguments.return_net)
    except MergeError as error:
        print(f"merge_fingers.py: error: {error}", file=sys.stderr)
        return 1

    target = Path(arguments.merged)
    target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* {source.name} with parallel fingers merged by layout/merge_fingers.py\n"
    if arguments.return_ohm is not None:
        header += (f"* Rreturn_*: {arguments.return_ohm:g} ohm from the sources on {', '.join(gates)} to {arguments.return_net},"
                   " hand-calculated from the drawn return (Core wiring page), not extracted\n")
    target.write_text(header + text)
    print(f"{target}: {before} fingers in {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
