"""Common centroid of the drawn input row, read back from the GDS."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist" / "qualinea_core.spice"
CASES = ROOT / "tests" / "cases"
MATCHED = ["main_p", "main_n", "aux_p", "aux_n", "rep"]
MIRROR_TOLERANCE_UM = 0.01

LAYERS = {"poly": (5, 0), "activ": (1, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
          "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
          "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0)}
TEXTS = {"metal1": (8, 25), "metal2": (10, 25), "topmetal1": (126, 25)}


def gate_nets(netlist=NETLIST):
    """Device name (without the x) of every gate net in the core's subcircuit."""
    body = re.search(r"(?ims)^\.subckt\s+qualinea_core\b.*?$(.*?)^\.ends", netlist.read_text())[1]
    devices = [line.split() for line in body.splitlines() if re.match(r"x\w+\s", line, re.I)]
    return {words[2]: words[0][1:].lower() for words in devices if words[0][1:].lower() in MATCHED}


def fingers_from_gds(path, netlist=NETLIST):
    """(device, x, y) in um for every gate of the matched devices and every dummy, traced by connectivity."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path} is no readable layout: {error}") from None
    if layout.cells() == 0 or layout.top_cell() is None:
        raise ValueError(f"{path} holds no single top cell")
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {name: extractor.make_layer(layout.layer(*number), name) for name, number in LAYERS.items()}
    chain = ["poly", "cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5",
             "topvia1", "topmetal1"]
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(layer[lower])
        extractor.connect(layer[lower], layer[upper])
    for name, number in TEXTS.items():
        text = extractor.make_text_layer(layout.layer(*number), f"{name}_text")
        extractor.connect(layer[name], text)
    extractor.extract_netlist()

    devices = gate_nets(netlist)
    ring = re.search(r"(?ims)^\.subckt\s+qualinea_core\s+([^\n]*)", netlist.read_text())[1].split()[-1]
    gates = db.Region(db.RecursiveShapeIterator(layout, top, layout.layer(*LAYERS["poly"])))
    gates &= db.Region(db.RecursiveShapeIterator(layout, top, layout.layer(*LAYERS["activ"])))
    fingers = []
    for polygon in gates.each():
        centre = polygon.bbox().center()
        net = extractor.probe_net(layer["poly"], centre)
        name = net.expanded_name() if net is not None else ""
        device = "dummy" if name == ring else devices.get(name)
        if device:
            fingers.append((device, centre.x * layout.dbu, centre.y * layout.dbu))
    return fingers


def fingers_from_text(path):
    """(device, x, y) from a placement file: one finger a line, '#' starts a comment."""
    fingers = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 3 or words[0] not in MATCHED + ["dummy"]:
            raise ValueError(f"{path}:{number}: expected 'device x y', got {line!r}")
        fingers.append((words[0], float(words[1]), float(words[2])))
    return fingers


def centroid(points):
    return sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points)


def distance(a, b):
    return ((a[0] - b[0]) ** 2 + (a[1] - b[1]) ** 2) ** 0.5


def centroid_problems(fingers):
    """Every way in which the fingers miss a shared centroid per side or a mirror between the sides."""
    where = {name: [(x, y) for device, x, y in fingers if device == name] for name in MATCHED + ["dummy"]}
    missing = [name for name in MATCHED if not where[name]]
    if missing:
        return [f"no fingers of {', '.join(missing)}"]
    matched = sorted(x for name in MATCHED for x, _ in where[name])
    steps = [b - a for a, b in zip(matched, matched[1:]) if b - a > 1e-6]
    pitch = min(steps) if steps else 0.0
    if pitch <= 0:
        return ["fingers share one place, so no pitch can be found"]

    problems = []
    axis = (centroid(where["main_p"])[0] + centroid(where["main_n"])[0]) / 2
    sides = {
        "p": {"main": where["main_p"], "aux": where["aux_p"], "rep": [p for p in where["rep"] if p[0] < axis]},
        "n": {"main": where["main_n"], "aux": where["aux_n"], "rep": [p for p in where["rep"] if p[0] > axis]},
    }
    for side, groups in sides.items():
        if not groups["rep"]:
            problems.append(f"{side} side: no replica fingers")
            continue
        centres = {role: centroid(points) for role, points in groups.items()}
        for first, second in [("main", "aux"), ("main", "rep"), ("aux", "rep")]:
            gap = distance(centres[first], centres[second])
            if gap > pitch:
                problems.append(f"{side} side: {first} and {second} centroids {gap:.3f} um apart, pitch {pitch:.3f} um")
    for role in ("main", "aux", "rep"):
        mirrored = sorted((round(2 * axis - x, 3), round(y, 3)) for x, y in sides["p"][role])
        other = sorted((round(x, 3), round(y, 3)) for x, y in sides["n"][role])
        if len(mirrored) != len(other) or any(distance(a, b) > MIRROR_TOLERANCE_UM for a, b in zip(mirrored, other)):
            problems.append(f"{role}: the n fingers are no mirror of the p fingers about x = {axis:.3f} um")

    row_y = {round(y, 3) for name in MATCHED for _, y in where[name]}
    for y in row_y:
        line = sorted((x, name) for name in MATCHED + ["dummy"] for x, yy in where[name] if round(yy, 3) == y)
        if line[0][1] != "dummy" or line[-1][1] != "dummy":
            problems.append(f"row at y = {y} um: no dummy at both ends")
    return problems


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("core") / "qualinea_core.gds"
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "core.py"), str(gds)],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr + done.stdout
    return fingers_from_gds(gds)


def test_drawn_core_shares_centroids(drawn):
    assert centroid_problems(drawn) == []


def test_drawn_core_has_every_finger(drawn):
    sizes = {}
    for line in NETLIST.read_text().splitlines():
        match = re.match(r"x(\w+)\s.*\bng=(\d+)", line, re.I)
        if match and match[1].lower() in MATCHED:
            sizes[match[1].lower()] = int(match[2])
    counts = {name: sum(1 for device, _, _ in drawn if device == name) for name in MATCHED}
    assert counts == sizes
    assert sum(1 for device, _, _ in drawn if device == "dummy") >= 2


def test_good_case_passes():
    assert centroid_problems(fingers_from_text(CASES / "centroid_good.txt")) == []


def test_wrong_order_is_rejected():
    problems = centroid_problems(fingers_from_text(CASES / "centroid_wrong_order.txt"))
    assert any("rep centroids" in problem for problem in problems), problems


def test_unmirrored_sides_are_rejected():
    problems = centroid_problems(fingers_from_text(CASES / "centroid_unmirrored.txt"))
    assert any("no mirror" in problem for problem in problems), problems


def test_missing_layout_fails():
    with pytest.raises(FileNotFoundError):
        fingers_from_gds(CASES / "centroid_absent.gds")


def test_garbled_layout_fails():
    with pytest.raises(ValueError):
        fingers_from_gds(CASES / "centroid_garbled_layout.dat")


def test_garbled_placement_fails():
    with pytest.raises(ValueError):
        fingers_from_text(CASES / "centroid_garbled.txt")


def test_empty_placement_fails():
    assert centroid_problems([]) == ["no fingers of main_p, main_n, aux_p, aux_n, rep"]
