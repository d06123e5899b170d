#!/usr/bin/env python3
"""Common-centroid layout of the qualinea matched core, sized from netlist/qualinea_core.spice."""

import re
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    import pya as db

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "qualinea_core.spice"
DEFAULT_OUT = ROOT / "build" / "layout" / "qualinea_core.gds"
CELL = "qualinea_core"
INPUT_ROW = ["main_p", "aux_p", "rep", "main_n", "aux_n"]
CASCODES = ["cas_p", "auxcas_p", "rep_cas", "cas_n", "auxcas_n"]

LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "metal1": (8, 0),
          "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
          "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
          "metal2_text": (10, 25), "topmetal1_text": (126, 25)}
BUS_STACK = [("metal3", "via3"), ("metal4", "via4"), ("metal5", "topvia1"), ("topmetal1", None)]

# Sizes in nm
GRID = 5
CONTACT, CONTACT_PITCH, CONTACT_TO_GATE = 160, 340, 110
END_DIFFUSION = 300
ENDCAP = 180
BAR = (220, 520)
BAR_CONTACT = (290, 450)
METAL1_WIDTH = 210
VIA = 190
VIA_PITCH = 480
TRACK_WIDTH = {"gate": 500, "source_drain": 1000, "drain": 2000}
TRACK_SPACE, SEGMENT_GAP = 350, 400
STRAP_PITCH = 1300
STACK_GAP, ROW_GAP, RING_WIDTH, RING_GAP = 600, 800, 600, 700
COLUMN_VIAS = 4
TOP_VIA, TOP_VIA_PITCH, TOP_VIA_ENCLOSURE = 420, 840, 420
BUS_OVERHANG = 300
VSS_PINS = 4
OUTPUT_STACK_SPACING = 5000


class DrawError(Exception):
    pass


def snap(value):
    return value - value % GRID


def nanometres(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)(meg|[munp]?)", text.lower())
    if not match:
        raise DrawError(f"cannot read the size {text!r}")
    scale = {"meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "": 1}[match[2]]
    return round(float(match[1]) * scale * 1e9)


def read_netlist(path=NETLIST):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    match = re.search(rf"(?ims)^\.subckt\s+{CELL}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise DrawError(f"no .subckt {CELL} in {path}")
    devices = {}
    for line in match[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        params = dict(word.split("=", 1) for word in words[6:])
        if not words[0].lower().startswith("x") or words[5] != "sg13_lv_nmos" or set(params) != {"w", "l", "ng"}:
            raise DrawError(f"only sg13_lv_nmos with w, l and ng is drawn: {line.strip()}")
        width, length, fingers = nanometres(params["w"]), nanometres(params["l"]), int(params["ng"])
        if fingers < 1 or width % fingers or (width // fingers) % GRID or length % (2 * GRID):
            raise DrawError(f"{words[0]}: fingers of {width / fingers:g} by {length} nm are off the {GRID} nm grid")
        devices[words[0][1:].lower()] = dict(drain=words[1], gate=words[2], source=words[3], bulk=words[4],
                                             finger=width // fingers, length=length, fingers=fingers)
    if sorted(devices) != sorted(INPUT_ROW + CASCODES):
        raise DrawError(f"the layout has {sorted(INPUT_ROW + CASCODES)}; the netlist has {sorted(devices)}")
    return match[1].split(), devices


def units(devices, name, fingers_per_unit=2):
    if devices[name]["fingers"] % fingers_per_unit:
        raise DrawError(f"{name} has ng={devices[name]['fingers']}, and the pattern needs a multiple of {fingers_per_unit}")
    return devices[name]["fingers"] // fingers_per_unit


def half_pattern(devices):
    """Roles of the two-finger units in one half of the input row, a palindrome."""
    for role in ("main", "aux"):
        if devices[f"{role}_p"]["fingers"] != devices[f"{role}_n"]["fingers"]:
            raise DrawError(f"{role}_p and {role}_n differ in fingers, so the halves cannot mirror")
    counts = {"main": units(devices, "main_p"), "aux": units(devices, "aux_p"), "rep": units(devices, "rep", 4)}
    odd = [role for role, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise DrawError(f"units per half {counts}: only one count may be odd, for the centre of the palindrome")

    # even spread per role
    side = {role: count // 2 for role, count in counts.items()}
    total = sum(side.values())
    spread = sorted(((k + 0.5) * total / count, order, role)
                    for order, (role, count) in enumerate(side.items()) for k in range(count))
    left = [role for _, _, role in spread]
    return left + odd + left[::-1]


def island(start, unit_list):
    """Columns (net, outer) and gates (net, device) of one diffusion from units (device, outer, inner, gate)."""
    columns, gates = [(start, True)], []
    for name, outer, inner, gate in unit_list:
        if columns[-1][0] != outer:
            raise DrawError(f"{name}: its outer net {outer} cannot share diffusion with {columns[-1][0]}")
        gates += [(gate, name), (gate, name)]
        columns += [(inner, False), (outer, True)]
    return columns, gates


def with_dummies(diffusion, net):
    """The island with one dummy gate at each end, its diffusion and gate on net."""
    columns, gates = diffusion
    return [(net, True)] + columns + [(net, True)], [(net, None)] + gates + [(net, None)]


def finger(devices, name):
    length = devices[name]["length"]
    return dict(width=devices[name]["finger"], length=length, pitch=length + 2 * CONTACT_TO_GATE + CONTACT)


def plan(devices):
    """The three rows and their islands, before coordinates."""
    bulk = {device["bulk"] for device in devices.values()}
    if len(bulk) != 1 or {devices[name]["source"] for name in INPUT_ROW} != bulk:
        raise DrawError("the bulk and the sources of the input row must all be one net")
    vss = bulk.pop()
    for row in (INPUT_ROW, CASCODES):
        if len({(devices[name]["finger"], devices[name]["length"]) for name in row}) != 1:
            raise DrawError(f"the devices of one row need one finger width and length: {row}")

    # input row with end dummies
    pattern = half_pattern(devices)
    unit = {name: (name, vss, devices[name]["drain"], devices[name]["gate"]) for name in INPUT_ROW}
    columns, gates = with_dummies(island(vss, [unit["rep" if role == "rep" else f"{role}_{side}"]
                                               for side in "pn" for role in pattern]), vss)
    rows = [dict(name="input", islands=[[(columns, gates)]], outer=+1, gate_stack="G_in", outer_stack="ring_top",
                 inner_stack="D_in", **finger(devices, "main_p"))]

    # cascode rows
    for index, (outer, inner_stack) in enumerate([(-1, "S_c1"), (+1, "S_c2")]):
        halves = []
        for side in "pn":
            cascode, auxiliary = f"cas_{side}", f"auxcas_{side}"
            share = [(units(devices, name) + 1 - index) // 2 for name in (cascode, auxiliary)]
            cells = [(name, devices[name]["drain"], devices[name]["source"], devices[name]["gate"])
                     for name, count in zip((cascode, auxiliary), share) for _ in range(count)]
            halves.append(island(devices[cascode]["drain"], cells if side == "p" else cells[::-1]))
        replica = devices["rep_cas"]
        middle = [([(replica["drain"] if k % 2 == 0 else replica["source"], k % 2 == 0) for k in range(replica["fingers"] + 1)],
                   [(replica["gate"], "rep_cas")] * replica["fingers"])] if index == 0 else []
        rows.append(dict(name=f"cascode{index + 1}", islands=[[halves[0]], middle, [halves[1]]], outer=outer,
                         gate_stack=f"G_c{index + 1}", outer_stack="D_c", inner_stack=inner_stack, **finger(devices, "cas_p")))
    return vss, pattern, rows


def island_width(row, diffusion):
    return END_DIFFUSION + row["pitch"] * len(diffusion[1]) if diffusion else 0


def place(rows):
    middle = max((island_width(row, group[0]) for row in rows[1:] for group in row["islands"][1:2] if group), default=0)
    for row in rows:
        if row["name"] == "input":
            diffusion = row["islands"][0][0]
            row["placed"] = [(snap(-island_width(row, diffusion) // 2), diffusion)]
            continue
        left, centre, right = (group[0] if group else None for group in row["islands"])
        gap = 2 * row["pitch"]
        row["placed"] = [(snap(-middle // 2 - gap - island_width(row, left)), left), (snap(middle // 2 + gap), right)]
        if centre:
            row["placed"].append((snap(-island_width(row, centre) // 2), centre))


def columns_and_gates(row):
    """Diffusion columns, gate contacts grouped by column, dummy gates and fingers of a placed row."""
    columns, contacts, dummies, fingers = [], [], [], []
    for start, (nets, gates) in row["placed"]:
        column_x = [start + END_DIFFUSION // 2 + k * row["pitch"] for k in range(len(nets))]
        columns += [(x, net, outer) for x, (net, outer) in zip(column_x, nets)]
        groups = {}
        for i, (net, name) in enumerate(gates):
            gate_x = (column_x[i] + column_x[i + 1]) // 2
            fingers.append((name or "dummy", gate_x))
            inner = [k for k in (i, i + 1) if not nets[k][1]]
            if not inner:
                if not nets[i][0] == nets[i + 1][0] == net:
                    raise DrawError(f"a gate between two outer columns must be a dummy on their net, not {net}")
                dummies.append((gate_x, column_x[i], column_x[i + 1]))
                continue
            group = groups.setdefault(column_x[inner[0]], (net, []))
            if group[0] != net:
                raise DrawError(f"gates of {group[0]} and {net} would share one contact")
            group[1].append(gate_x)
        contacts += [(x, net, gate_xs) for x, (net, gate_xs) in groups.items()]
    return columns, contacts, dummies, fingers


def roles(devices):
    """Nets that carry the main current, the outputs, and the auxiliary cascode sources by side."""
    main_drains = {devices[f"main_{side}"]["drain"] for side in "pn"}
    outputs = {devices[f"cas_{side}"]["drain"] for side in "pn"}
    edge = {}
    for side, end in (("p", -1), ("n", +1)):
        net = devices[f"aux_{side}"]["drain"]
        if devices[f"auxcas_{side}"]["source"] != net:
            raise DrawError(f"auxcas_{side} has its source on {devices[f'auxcas_{side}']['source']}, "
                            f"not on the drain of aux_{side} ({net})")
        edge[net] = end
    if len(main_drains | outputs | set(edge)) != 6:
        raise DrawError("the main drains, the outputs and the auxiliary cascode sources must be six nets")
    return main_drains, outputs, edge


def column_vias(bottom, width):
    """Lower edges of the vias that one diffusion column gets, centred on the row."""
    span = (COLUMN_VIAS - 1) * VIA_PITCH + VIA
    if span + 2 * 150 > width:
        raise DrawError(f"fingers {width} nm wide have no room for {COLUMN_VIAS} vias a column")
    start = bottom + snap((width - span) // 2)
    return [start + k * VIA_PITCH for k in range(COLUMN_VIAS)]


def draw(netlist=NETLIST):
    """The layout, the input-row fingers as (device, x um, y um), and the half pattern."""
    ports, devices = read_netlist(netlist)
    vss, pattern, rows = plan(devices)
    main_drains, outputs, edge_nets = roles(devices)
    place(rows)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(name, x1, y1, x2, y2):
        if any(value % GRID for value in (x1, y1, x2, y2)):
            raise DrawError(f"{name} off the grid at {x1, y1, x2, y2} nm")
        top.shapes(layer[name]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via_array(name, x1, y1, x2, y2, size, pitch, inset):
        across, along = (x2 - x1 - 2 * inset - size) // pitch + 1, (y2 - y1 - 2 * inset - size) // pitch + 1
        if across < 1 or along < 1:
            raise DrawError(f"no room for {name} in {x2 - x1} by {y2 - y1} nm")
        left = x1 + snap((x2 - x1 - (across - 1) * pitch - size) // 2)
        low = y1 + snap((y2 - y1 - (along - 1) * pitch - size) // 2)
        for i in range(across):
            for j in range(along):
                box(name, left + i * pitch, low + j * pitch, left + i * pitch + size, low + j * pitch + size)

    # stub ends by stack and net
    parts = {row["name"]: columns_and_gates(row) for row in rows}
    stubs = {}
    for row in rows:
        columns, contacts, _, _ = parts[row["name"]]
        for x, net, outer in columns:
            stubs.setdefault(row["outer_stack"] if outer else row["inner_stack"], {}).setdefault(net, []).append(x)
        for x, net, _ in contacts:
            stubs.setdefault(row["gate_stack"], {}).setdefault(net, []).append(x)
    del stubs["ring_top"]

    # Metal3 straps where one net has tracks in several stacks. Straps take slots on a shared
    # grid, so the nets with the narrowest common span choose first.
    requests = []
    for net in sorted({net for nets in stubs.values() for net in nets}):
        held = [stack for stack in stubs if net in stubs[stack]]
        if len(held) < 2:
            continue
        low, high = max(min(stubs[s][net]) for s in held), min(max(stubs[s][net]) for s in held)
        if low > high:
            low = high = (low + high) // 2
        gate_net = any(stack.startswith("G") for stack in held)
        count = (2 if high - low > 10000 else 1) if gate_net else max(1, round((high - low) / 10000))
        requests.append((high - low, net, held, low, high, count, 500 if gate_net else 1000))
    straps, taken = [], set()
    for _, net, held, low, high, count, width in sorted(requests):
        for k in range(count):
            target = low + (k + 0.5) * (high - low) / count
            free = [slot for slot in range(round(low / STRAP_PITCH) - 1, round(high / STRAP_PITCH) + 2) if slot not in taken]
            if not free:
                raise DrawError(f"no room for a Metal3 strap of {net}")
            slot = min(free, key=lambda slot: abs(slot * STRAP_PITCH - target))
            taken.add(slot)
            straps.append((net, held, slot * STRAP_PITCH, width))

    # landings of the output buses, in strap slots left free
    landings = []
    for net in sorted(outputs):
        xs = stubs["D_c"][net]
        low, high = min(xs), max(xs)
        free = [slot for slot in range(-(-(low + 250) // STRAP_PITCH), (high - 250) // STRAP_PITCH + 1) if slot not in taken]
        count = max(1, round((high - low) / OUTPUT_STACK_SPACING))
        for k in range(count):
            target = low + (k + 0.5) * (high - low) / count
            if not free:
                raise DrawError(f"no room for the Metal3 landings of {net}")
            slot = min(free, key=lambda slot: abs(slot * STRAP_PITCH - target))
            free.remove(slot)
            taken.add(slot)
            landings.append((net, slot * STRAP_PITCH))

    # segments packed into tracks
    tracks = {}
    for stack, nets in stubs.items():
        extent = {net: [min(xs) - 250, max(xs) + 250] for net, xs in nets.items()}
        for net, held, x, width in straps:
            if stack in held:
                extent[net] = [min(extent[net][0], x - width // 2 - 100), max(extent[net][1], x + width // 2 + 100)]
        slots = []
        for net, (low, high) in sorted(extent.items(), key=lambda item: (item[0] not in main_drains, item[1])):
            slot = next((slot for slot in slots if slot[-1][2] + SEGMENT_GAP <= low), None)
            if slot is None:
                slots.append(slot := [])
            slot.append((net, low, high))
        tracks[stack] = slots

    # The main drains drop on Metal2 from the row, so they need the first track below it.
    if {net for net, _, _ in tracks["D_in"][0]} & main_drains != main_drains:
        raise DrawError(f"the main drains {sorted(main_drains)} do not fit on one track below the input row")
    for net, end in edge_nets.items():
        slot = next(slot for slot in tracks["D_in"] if net in {name for name, _, _ in slot})
        if slot[0 if end < 0 else -1][0] != net:
            raise DrawError(f"{net} has another track between it and the core's edge")

    # vertical order, top to bottom
    order = ["ring_top", "G_in", rows[0], "D_in", "S_c1", rows[1], "G_c1", "D_c", "G_c2", rows[2], "S_c2", "ring_bottom"]
    y, track_y, previous = 0, {}, None
    for item in order:
        if isinstance(item, dict):
            y -= ROW_GAP + item["width"]
            item["y"] = (y, y + item["width"])
        elif item.startswith("ring"):
            y -= 0 if previous is None else RING_GAP
            track_y[item] = {"*": (y - RING_WIDTH, y)}
            y -= RING_WIDTH
        else:
            width = TRACK_WIDTH["gate" if item.startswith("G") else "drain" if item == "D_c" else "source_drain"]
            y -= ROW_GAP if isinstance(previous, dict) else STACK_GAP
            track_y[item] = {}
            for slot in tracks.get(item, []):
                for net, low, high in slot:
                    track_y[item][net] = (y - width, y)
                    box("metal2", low, y - width, high, y)
                y -= width + TRACK_SPACE
            y += TRACK_SPACE if tracks.get(item) else 0
        previous = item

    def land(stack, net, x, start, direction):
        low, high = track_y[stack].get(net, track_y[stack].get("*"))
        middle = snap((low + high) // 2)
        if stack.startswith("ring"):
            box("metal1", x - METAL1_WIDTH // 2, start, x + METAL1_WIDTH // 2, middle)
            return
        box("metal1", x - METAL1_WIDTH // 2, start, x + METAL1_WIDTH // 2, middle + direction * (VIA // 2 + 50))
        box("via1", x - VIA // 2, middle - VIA // 2, x + VIA // 2, middle + VIA // 2)

    # rows
    placement = []
    for row in rows:
        columns, contacts, dummies, fingers = parts[row["name"]]
        bottom, top_y = row["y"]
        up = row["outer"]
        outer_edge, inner_edge = (top_y, bottom) if up > 0 else (bottom, top_y)
        half_length = row["length"] // 2
        if row["name"] == "input":
            placement = [(name, x / 1000, (bottom + top_y) / 2000) for name, x in fingers]
        for start, diffusion in row["placed"]:
            box("activ", start, bottom, start + island_width(row, diffusion), top_y)

        per_column = (row["width"] - 140 + CONTACT_PITCH - CONTACT) // CONTACT_PITCH
        first = bottom + snap((row["width"] - per_column * CONTACT_PITCH + CONTACT_PITCH - CONTACT) // 2)
        vias = column_vias(bottom, row["width"])
        via_span = (vias[0] - 50, vias[-1] + VIA + 50)
        for x, net, outer in columns:
            for k in range(per_column):
                box("cont", x - CONTACT // 2, first + k * CONTACT_PITCH, x + CONTACT // 2, first + k * CONTACT_PITCH + CONTACT)
            main_drain = row["name"] == "input" and net in main_drains
            if outer:
                land(row["outer_stack"], net, x, inner_edge + up * 20, up)
            elif not main_drain:
                land(row["inner_stack"], net, x, outer_edge - up * 20, -up)
            if row["name"] != "input" or not (outer or main_drain):
                continue

            # source columns up to the vss bus, main drains down on Metal2 to their track
            for y in vias:
                box("via1", x - VIA // 2, y, x + VIA // 2, y + VIA)
                if outer:
                    box("via2", x - VIA // 2, y, x + VIA // 2, y + VIA)
            if outer:
                box("metal2", x - METAL1_WIDTH // 2, via_span[0], x + METAL1_WIDTH // 2, via_span[1])
                continue
            box("metal1", x - METAL1_WIDTH // 2, outer_edge - up * 20, x + METAL1_WIDTH // 2, inner_edge + up * 20)
            track = snap(sum(track_y[row["inner_stack"]][net]) // 2)
            far = via_span[0] if abs(via_span[0] - track) > abs(via_span[1] - track) else via_span[1]
            box("metal2", x - METAL1_WIDTH // 2, far, x + METAL1_WIDTH // 2, track)

        for x, net, gate_xs in contacts:
            for gate_x in gate_xs:
                box("gatpoly", gate_x - half_length, inner_edge - up * ENDCAP, gate_x + half_length, outer_edge + up * BAR[1])
            box("gatpoly", min(min(gate_xs) - half_length, x - 150), outer_edge + up * BAR[0],
                max(max(gate_xs) + half_length, x + 150), outer_edge + up * BAR[1])
            box("cont", x - CONTACT // 2, outer_edge + up * BAR_CONTACT[0], x + CONTACT // 2, outer_edge + up * BAR_CONTACT[1])
            land(row["gate_stack"], net, x, outer_edge + up * (BAR_CONTACT[0] - 50), up)

        # A dummy has diffusion on vss on both sides, so its contact goes to the inner side and
        # Metal1 ties it to both neighbours.
        for gate_x, left, right in dummies:
            box("gatpoly", gate_x - half_length, outer_edge + up * ENDCAP, gate_x + half_length, inner_edge - up * BAR[1])
            box("gatpoly", gate_x - 150, inner_edge - up * BAR[0], gate_x + 150, inner_edge - up * BAR[1])
            box("cont", gate_x - CONTACT // 2, inner_edge - up * BAR_CONTACT[0], gate_x + CONTACT // 2, inner_edge - up * BAR_CONTACT[1])
            box("metal1", left - METAL1_WIDTH // 2, inner_edge + up * 20, right + METAL1_WIDTH // 2, inner_edge - up * (BAR_CONTACT[1] + 50))

    # straps
    for net, held, x, width in straps:
        spans = [track_y[stack][net] for stack in held]
        box("metal3", x - width // 2, min(span[0] for span in spans), x + width // 2, max(span[1] for span in spans))
        for low, high in spans:
            across, along = (width - 120 - VIA) // VIA_PITCH + 1, (high - low - 120 - VIA) // VIA_PITCH + 1
            left = x - snap(((across - 1) * VIA_PITCH + VIA) // 2)
            bottom = low + snap((high - low - (along - 1) * VIA_PITCH - VIA) // 2)
            for i in range(across):
                for j in range(along):
                    box("via2", left + i * VIA_PITCH, bottom + j * VIA_PITCH, left + i * VIA_PITCH + VIA, bottom + j * VIA_PITCH + VIA)

    # vss bus over the input row, Metal3 to TopMetal1
    (start, diffusion), = rows[0]["placed"]
    vss_bus = (start - BUS_OVERHANG, rows[0]["y"][0], start + island_width(rows[0], diffusion) + BUS_OVERHANG,
               rows[0]["y"][1] + BUS_OVERHANG)
    for metal, via in BUS_STACK:
        box(metal, *vss_bus)
        if via == "topvia1":
            via_array(via, *vss_bus, TOP_VIA, TOP_VIA_PITCH, TOP_VIA_ENCLOSURE)
        elif via:
            via_array(via, *vss_bus, VIA, VIA_PITCH, 60)

    # Output buses over the drain tracks, Metal5 and TopMetal1, reached through Metal3 and Metal4
    # landings between the straps. Metal4 stays out of the rest because each strap that it
    # covers adds coupling from the drain to the cascode source, which costs stability.
    output_bus = {}
    for net in sorted(outputs):
        (low, high), = [(low, high) for slot in tracks["D_c"] for name, low, high in slot if name == net]
        y1, y2 = track_y["D_c"][net]
        for name, x in landings:
            if name == net:
                for metal, via in (("metal3", "via2"), ("metal4", "via3"), (None, "via4")):
                    if metal:
                        box(metal, x - 500, y1, x + 500, y2)
                    via_array(via, x - 500, y1, x + 500, y2, VIA, VIA_PITCH, 60)
        box("metal5", low, y1, high, y2)
        output_bus[net] = (low + 700, y1, high - 700, y2)
        box("topmetal1", *output_bus[net])
        via_array("topvia1", *output_bus[net], TOP_VIA, TOP_VIA_PITCH, TOP_VIA_ENCLOSURE)

    # ptap ring on vss
    inside = top.bbox()
    left, right = snap(inside.left - RING_GAP - RING_WIDTH), snap(inside.right + RING_GAP) + RING_WIDTH
    ring_top, ring_bottom = track_y["ring_top"]["*"], track_y["ring_bottom"]["*"]
    ring = db.Region(db.Box(left, ring_bottom[0], right, ring_top[1]))
    ring -= db.Region(db.Box(left + RING_WIDTH, ring_bottom[1], right - RING_WIDTH, ring_top[0]))
    for name in ("activ", "metal1"):
        top.shapes(layer[name]).insert(ring)
    top.shapes(layer["psd"]).insert(ring.sized(100))
    sides = [(left, right, ring_top[0], True), (left, right, ring_bottom[0], True),
             (ring_bottom[1], ring_top[0], left, False), (ring_bottom[1], ring_top[0], right - RING_WIDTH, False)]
    for low, high, edge, horizontal in sides:
        count = (high - low - 2 * 220 - CONTACT) // CONTACT_PITCH + 1
        start = low + snap((high - low - (count - 1) * CONTACT_PITCH - CONTACT) // 2)
        for k in range(count):
            along, across = start + k * CONTACT_PITCH, edge + (RING_WIDTH - CONTACT) // 2
            box("cont", *((along, across, along + CONTACT, across + CONTACT) if horizontal else (across, along, across + CONTACT, along + CONTACT)))

    # auxiliary cascode sources out to the core's edge as test points
    edge_label = {}
    for net, end in edge_nets.items():
        (low, high), = [(low, high) for slot in tracks["D_in"] for name, low, high in slot if name == net]
        y1, y2 = track_y["D_in"][net]
        box("metal2", left if end < 0 else high, y1, low if end < 0 else right, y2)
        edge_label[net] = (left + RING_WIDTH // 2 if end < 0 else right - RING_WIDTH // 2, (y1 + y2) // 2)

    # port labels
    def label(name, text, x, y):
        top.shapes(layer[name]).insert(db.Text(text, db.Trans(db.Vector(snap(x), snap(y)))))

    for net in ports:
        if net == vss:
            x1, y1, x2, y2 = vss_bus
            for k in range(VSS_PINS):
                label("topmetal1_text", net, x1 + (2 * k + 1) * (x2 - x1) // (2 * VSS_PINS), (y1 + y2) // 2)
            continue
        if net in output_bus:
            x1, y1, x2, y2 = output_bus[net]
            label("topmetal1_text", net, (x1 + x2) // 2, (y1 + y2) // 2)
            continue
        if net in edge_label:
            label("metal2_text", net, *edge_label[net])
            continue
        found = [(stack, low, high) for stack in ["G_in", "G_c1", "D_c", "D_in", "S_c1"]
                 for slot in tracks.get(stack, []) for name, low, high in slot if name == net]
        if not found:
            raise DrawError(f"port {net} reaches no track")
        stack, low, high = found[0]
        label("metal2_text", net, (low + high) // 2, sum(track_y[stack][net]) // 2)

    top.transform(db.Trans(db.Vector(-left, -ring_bottom[0])))
    placement = [(name, x - left / 1000, y - ring_bottom[0] / 1000) for name, x, y in placement]
    return layout, placement, pattern


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else Path(globals().get("out", DEFAULT_OUT))
    try:
        layout, placement, pattern = draw()
    except DrawError as error:
        sys.exit(f"core.py: the core cannot be drawn as the netlist asks: {error}")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    size = layout.top_cell().dbbox()
    letters = "".join({"main": "M", "aux": "A", "rep": "R"}[role] for role in pattern)
    print(f"{out}: {size.width():.2f} x {size.height():.2f} um, {len(placement)} gates in the input row")
    print(f"p half in two-finger units, left to right (the n half mirrors it): {letters}")


if __name__ == "__main__":
    main(sys.argv)
