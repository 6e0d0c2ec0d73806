"""Magic Tcl writer of a cell's layout, from its schematic and its floorplan.

The floorplan is the ``[layout]`` table of the cell's sizes file (cells/CELL.toml).
It lists the rows from the bottom up, one ``[[layout.row]]`` each::

    [[layout.row]]
    well = "p"
    slots = ["dummy", "M4_1", "M6_1", "M4_2", "dummy"]

    [[layout.row]]
    well = "n"
    slots = ["dummy", "M3_1", "M5_1", "M3_2", "dummy"]

A row with ``well = "p"`` holds nfets on the substrate, a row with
``well = "r"`` holds segments of xhigh_po resistors on the substrate, and a row
with ``well = "n"`` holds pfets in the n-well. A row with ``well = "w"`` and
``body = "NET"`` holds pfets whose bodies are on NET, in an n-well island of
its own with an n-tap ring tied to NET, which stands among the substrate rows.
The p, r and w rows share the substrate ring and may come in any order among
themselves, and every one of them comes before every n row. A slot names a
finger (a resistor's segment) as its instance in the schematic without the
leading X, or is ``"dummy"``. Every finger is placed exactly once, in the order
given, and every row begins and ends with a dummy. A dummy takes the size of the
nearest finger on its left (on its right at the start of a row) and has every
terminal on the row's rail (VSS in a p or r row, VDD in an n row, the body net
in a w row), so LVS drops it. The body of every finger must be on the rail of
its row.

A resistor segment is drawn upright by Magic's own generator without a guard
ring, with r0 at its lower end and r1 at its upper end. Its schematic line
gives only l, because the width of sky130_fd_pr__res_xhigh_po_0p35 is fixed.

The table may also name signal nets, such as ``signals = ["IN", "OUT"]``. Their
tracks come next to the row's rail in each channel, with an empty track after
them, and their trunks come last beside the ring, so that a net that swings with
the signal runs beside no bias net.

It may also name near nets, such as ``near = ["DA1", "DA2"]``, nodes whose
capacitance sets a pole. A near net's trunk stands just right of the rows that
it joins, where no row from its lowest to its highest reaches as far as the
other trunks, and otherwise first among them, in the order given.
"""

import subprocess
from pathlib import Path

from pastrimsizer.netlist import (MIN_LENGTH, MIN_WIDTH, RES_MIN_LENGTH, RES_WIDTH, cell_files, project_root,
                                  read_text, read_toml, shown)
from pastrimsizer.tools import require, sky130a

MODELS = {"sky130_fd_pr__nfet_01v8_lvt": "nfet", "sky130_fd_pr__pfet_01v8_lvt": "pfet"}
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
WELL_MODEL = {"p": "nfet", "n": "pfet", "r": "res", "w": "pfet"}
RAIL = {"p": "VSS", "n": "VDD", "r": "VSS"}
REGION = {"p": "p", "r": "p", "n": "n", "w": "p"}
SUPPLIES = ("VSS", "VDD")
JUNCTION = {"ad", "as", "pd", "ps"}

# geometry in nm
VIA = 260
# Magic's via1 needs 30 nm more of each metal on two opposite sides, so every via pad is stretched one way.
VIA_OVER = 30
STUB = 140
TRACK = 260
PITCH = 400
SPACE = 140
TRACK_LENGTH = 500
FINGER_GAP = 250
CLEAR = 300
RING_METAL = 230
RING_CLEAR = 400
BAR_CLEAR = 300
CONTACT_END = 300
WELL_OVER = 400
REGION_GAP = 1100
# An island's n-tap ring stands this far inside the substrate ring or tap bar around it, centre to centre: half
# the p+ tap, 700 nm from the p+ tap to the n-well, 330 nm of n-well beyond the n-tap and half the n-tap.
ISLAND_INSET = 1200
ISLAND_WELL_OVER = 415
# The r1 stub runs beside the resistor, clear of the r0 pad, and the resistor keeps 480 nm from every
# diffusion (poly.9), which is more than the ring and the tap bars leave a transistor.
RESISTOR_JOG = 350
RESISTOR_CLEAR = 200

TERMINALS = ("drain", "gate", "source")
RESISTOR_TERMINALS = ("r0", "r1")


def terminals_of(device):
    return RESISTOR_TERMINALS if device["model"] == "res" else TERMINALS


def read_schematic(path, cell):
    ports = None
    fingers = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        where = f"{shown(path)}:{number}"
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2 or words[1] != cell:
                raise ValueError(f"{where}: the subcircuit must be named {cell}")
            ports = words[2:]
        elif keyword == ".ends":
            break
        elif keyword.startswith("x") and ports is not None:
            name = words[0][1:]
            if name in fingers or name == "dummy":
                raise ValueError(f"{where}: the instance name {words[0]} is taken")
            fingers[name] = read_finger(words, where)
        else:
            raise ValueError(f"{where}: expected .subckt, an X instance or .ends, not {line.strip()!r}")
    if ports is None:
        raise ValueError(f"{shown(path)}: no .subckt {cell}")
    if not fingers:
        raise ValueError(f"{shown(path)}: {cell} holds no transistor")
    return ports, fingers


def read_size_words(words, where):
    """The key=value sizes of an instance line, in um; netlist.read_sizes reads a sizes file, this a schematic line."""
    sizes = {}
    for word in words:
        key, _, value = word.partition("=")
        try:
            sizes[key.lower()] = float(value)
        except ValueError:
            raise ValueError(f"{where}: {word!r} is not a size in um") from None
    return sizes


def read_resistor(words, where):
    sizes = read_size_words(words[5:], where)
    if set(sizes) != {"l"}:
        raise ValueError(f"{where}: a resistor segment takes l only (w is fixed at {RES_WIDTH:g} um)")
    if sizes["l"] < RES_MIN_LENGTH:
        raise ValueError(f"{where}: a resistor's l must be at least {RES_MIN_LENGTH} um")
    r0, r1, body = words[1:4]
    if body != "VSS":
        raise ValueError(f"{where}: the body of a resistor must be on VSS, not on {body}")
    return {"model": "res", "r0": r0, "r1": r1, "body": body, "w": RES_WIDTH, "l": sizes["l"]}


def read_finger(words, where):
    if len(words) >= 5 and words[4] == RESISTOR:
        return read_resistor(words, where)
    if len(words) < 6 or words[5] not in MODELS:
        raise ValueError(f"{where}: expected X.. d g s b with one of {', '.join(MODELS)}, "
                         f"or X.. r0 r1 b {RESISTOR}")
    sizes = read_size_words(words[6:], where)
    # the junction areas and perimeters (ad, as, pd, ps) give the schematic its junction capacitance; the layout
    # draws the diffusions itself, so they are read and not used
    if not {"w", "l"} <= set(sizes) <= {"w", "l"} | JUNCTION:
        raise ValueError(f"{where}: a finger takes w and l, and may take ad, as, pd and ps; one instance per finger")
    if sizes["l"] < MIN_LENGTH or sizes["w"] < MIN_WIDTH:
        raise ValueError(f"{where}: L must be at least {MIN_LENGTH} um and W at least {MIN_WIDTH} um")
    drain, gate, source, body = words[1:5]
    return {"model": MODELS[words[5]], "drain": drain, "gate": gate, "source": source,
            "body": body, "w": sizes["w"], "l": sizes["l"]}


def read_floorplan(path, fingers):
    table = read_toml(path).get("layout")
    if (not isinstance(table, dict) or "row" not in table or not set(table) <= {"row", "signals", "near"}
            or not isinstance(table["row"], list)):
        raise ValueError(f"{shown(path)}: the [layout] table must hold [[layout.row]] entries and "
                         "may hold signals and near, and nothing else")

    placed = {}
    rows = []
    for index, row in enumerate(table["row"], 1):
        where = f"{shown(path)}: layout row {index}"
        if not isinstance(row, dict) or not {"well", "slots"} <= set(row) <= {"well", "slots", "body"}:
            raise ValueError(f"{where}: a row has the keys well and slots, and body for a well of its own")
        well, slots = row["well"], row["slots"]
        if well not in WELL_MODEL:
            raise ValueError(f'{where}: well must be "p" (nfets), "r" (resistors), "n" (pfets) or "w" (pfets in a '
                             f'well of their own), not {well!r}')
        if (well == "w") != ("body" in row):
            raise ValueError(f'{where}: a row of well = "w", and only such a row, names its body net')
        rail = row["body"] if well == "w" else RAIL[well]
        if well == "w" and (not isinstance(rail, str) or rail in RAIL.values()):
            raise ValueError(f"{where}: the body of a well of its own must be a net other than VDD and VSS, "
                             f"not {rail!r}")
        if not isinstance(slots, list) or not all(isinstance(slot, str) for slot in slots):
            raise ValueError(f"{where}: slots must be a list of finger names and \"dummy\"")
        if len(slots) < 3 or slots[0] != "dummy" or slots[-1] != "dummy":
            raise ValueError(f"{where}: a row begins and ends with a dummy")
        for slot in slots:
            if slot == "dummy":
                continue
            if slot not in fingers:
                raise ValueError(f"{where}: {slot} is not a finger of the schematic")
            if slot in placed:
                raise ValueError(f"{where}: {slot} is placed twice (also in row {placed[slot]})")
            placed[slot] = index
            finger = fingers[slot]
            if finger["model"] != WELL_MODEL[well]:
                raise ValueError(f"{where}: {slot} ({finger['model']}) can't stand in a row of well = \"{well}\"")
            if finger["body"] != rail:
                raise ValueError(f"{where}: the body of {slot} is on {finger['body']}, not on {rail}")
        if not any(slot != "dummy" for slot in slots):
            raise ValueError(f"{where}: a row holds at least one finger")
        rows.append({"well": well, "rail": rail, "devices": row_devices(index, rail, slots, fingers)})

    missing = [name for name in fingers if name not in placed]
    if missing:
        raise ValueError(f"{shown(path)}: the floorplan does not place {', '.join(missing)}")
    regions = [REGION[row["well"]] for row in rows]
    if regions != sorted(regions, key="pn".index):
        raise ValueError(f"{shown(path)}: every p, r and w row must come before every n row")
    return rows


def read_nets(path, fingers, key, word):
    """A list of net names in the [layout] table under key, each a net of some finger."""
    named = read_toml(path).get("layout", {}).get(key, [])
    if not isinstance(named, list) or not all(isinstance(net, str) for net in named):
        raise ValueError(f"{shown(path)}: {key} must be a list of net names")
    nets = {finger[terminal] for finger in fingers.values() for terminal in terminals_of(finger)}
    unknown = [net for net in named if net not in nets]
    if unknown:
        raise ValueError(f"{shown(path)}: the {word} {unknown[0]} is not a net of any finger")
    if len(set(named)) != len(named):
        raise ValueError(f"{shown(path)}: {key} names a net twice")
    return named


def read_signals(path, fingers):
    """The nets named by ``signals`` in the [layout] table: nets that swing with the signal, which the
    writer keeps off the tracks beside bias nets."""
    return read_nets(path, fingers, "signals", "signal")


def read_near(path, fingers):
    """The nets named by ``near`` in the [layout] table, whose trunks the writer places nearest the rows. A
    signal's trunk goes last, so a net can't be both."""
    near = read_nets(path, fingers, "near", "near net")
    both = [net for net in near if net in read_signals(path, fingers)]
    if both:
        raise ValueError(f"{shown(path)}: {both[0]} is named both a signal and near")
    return near


def local_trunks(nets, near, appearances, reach, right):
    """The x of each near net's trunk that can stand beside its own rows: right of the reach of every row from the
    net's lowest to its highest (appearances gives the row numbers of its tracks), a pitch from any other such
    trunk whose rows overlap, and a pitch left of the first trunk beyond right. The other nets are not placed."""
    placed = {}
    for net in near:
        if net not in nets:
            continue
        low, high = min(appearances[net]), max(appearances[net])
        x = max(reach[low:high + 1]) + CLEAR + VIA // 2
        while any(abs(x - other) < PITCH and low <= top and bottom <= high for other, bottom, top in placed.values()):
            x += PITCH
        if x <= right + CLEAR + VIA // 2 - PITCH:
            placed[net] = (x, low, high)
    return {net: x for net, (x, low, high) in placed.items()}


def trunk_order(nets, signals=(), near=()):
    """The trunks in order from the rows outwards, None for a place left empty: the near nets in the order given,
    then the other nets in the order given with the signals last after an empty place."""
    first = [net for net in near if net in nets]
    rest = [net for net in nets if net not in first]
    return first + track_order(rest[::-1], signals)[::-1]


def track_order(nets, signals, first=None):
    """The nets of a channel in the order of their tracks, None for a track left empty: first (the
    row's rail) where the channel has it, then the signal nets, then an empty track where other nets
    follow, then a supply where the channel has one, as a shield between the signals and the bias
    nets, then the others in the order given."""
    head = [first] if first in nets else []
    loud = [net for net in nets if net in signals and net not in head]
    quiet = [net for net in nets if net not in signals and net not in head]
    if loud:
        quiet = [net for net in quiet if net in SUPPLIES] + [net for net in quiet if net not in SUPPLIES]
    return head + loud + ([None] if loud and quiet else []) + quiet


def row_devices(index, rail, slots, fingers):
    devices = []
    for position, slot in enumerate(slots):
        if slot != "dummy":
            devices.append({"name": slot, **fingers[slot]})
            continue
        left = [name for name in slots[:position] if name != "dummy"]
        right = [name for name in slots[position + 1:] if name != "dummy"]
        neighbour = fingers[left[-1] if left else right[0]]
        devices.append({"name": f"dummy_{index}_{position}", "model": neighbour["model"],
                        **{terminal: rail for terminal in terminals_of(neighbour)}, "body": rail,
                        "w": neighbour["w"], "l": neighbour["l"]})
    return devices


def device_cell(cell, device):
    def text(value):
        return f"{value:g}".replace(".", "p")
    return f"{cell}_{device['model']}_w{text(device['w'])}_l{text(device['l'])}"


def device_tcl(device_cells):
    lines = []
    for name, device in device_cells.items():
        if device["model"] == "res":
            lines.append(f"set device [magic::gencell_makecell sky130::{RESISTOR} "
                         f"w {device['w']:g} l {device['l']:g} m 1 nx 1 guard 0 vias 1]")
        else:
            lines.append(f"set device [magic::gencell_makecell sky130::sky130_fd_pr__{device['model']}_01v8_lvt "
                         f"w {device['w']:g} l {device['l']:g} nf 1 m 1 guard 0 topc 0]")
        lines.append("load $device")
        lines.append(f"save {name}")
    return lines


def read_mag(path):
    scale = 10
    layers = {}
    layer = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["magscale"]:
            scale = 10 * int(words[1]) // int(words[2])
        elif words[:1] == ["<<"]:
            layer = words[1]
        elif words[:1] == ["rect"]:
            layers.setdefault(layer, []).append(tuple(scale * int(value) for value in words[1:5]))
    return layers


def touches(first, second):
    return (first[0] <= second[2] and second[0] <= first[2]
            and first[1] <= second[3] and second[1] <= first[3])


def bound(*rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def merge(rects):
    boxes = []
    for rect in rects:
        box = rect
        while True:
            hit = next((other for other in boxes if touches(other, box)), None)
            if hit is None:
                break
            boxes.remove(hit)
            box = bound(hit, box)
        boxes.append(box)
    return boxes


def square(x, y, size=VIA):
    half = size // 2
    return (x - half, y - half, x + half, y + half)


def device_geometry(layers):
    metal = merge(layers.get("metal1", []))
    if len(metal) != 3:
        raise ValueError(f"expected three metal1 terminals in a generated device, found {len(metal)}")
    gate = min(metal, key=lambda rect: rect[1] + rect[3])
    drain, source = sorted((rect for rect in metal if rect != gate), key=lambda rect: rect[0])

    # Drain and source stubs keep to the outer side of their strips to pass the gate's via pad.
    terminals = {}
    for terminal, rect in (("drain", drain), ("source", source)):
        x, y = (rect[0] + rect[2]) // 2, (rect[1] + rect[3]) // 2
        pad = (x - VIA // 2, y - VIA // 2 - VIA_OVER, x + VIA // 2, y + VIA // 2 + VIA_OVER)
        outer = x - VIA // 2 if terminal == "drain" else x + VIA // 2 - STUB
        terminals[terminal] = {"via": square(x, y), "metal1": pad, "metal2": pad,
                               "stub": (outer, outer + STUB), "top": y}
    # The gate pad's metal1 is stretched sideways, because stretched upwards it would
    # come within 140 nm of the drain and source strips at L = 0.35 um.
    x, y = (gate[0] + gate[2]) // 2, (gate[1] + gate[3]) // 2
    terminals["gate"] = {
        "via": square(x, y),
        "metal1": (x - VIA // 2 - VIA_OVER, y - VIA // 2, x + VIA // 2 + VIA_OVER, y + VIA // 2),
        "metal2": (x - VIA // 2, y - VIA // 2 - VIA_OVER, x + VIA // 2, y + VIA // 2 + VIA_OVER),
        "stub": (x - STUB // 2, x + STUB // 2), "top": y}
    return {"terminals": terminals, "footprint": footprint(layers, terminals)}


def footprint(layers, terminals, margin=0):
    drawn = [rect for layer, rects in layers.items() if layer not in ("checkpaint", "nwell") for rect in rects]
    pads = [terminal[key] for terminal in terminals.values() for key in ("metal1", "metal2")]
    extent = bound(*drawn, *pads)
    centres = [sum(terminal["stub"]) // 2 for terminal in terminals.values()]
    half = VIA // 2 + VIA_OVER
    return (min(extent[0], min(centres) - half) - margin, extent[1] - margin,
            max(extent[2], max(centres) + half) + margin, extent[3] + margin)


def resistor_geometry(layers):
    metal = merge(layers.get("metal1", []))
    if len(metal) != 2:
        raise ValueError(f"expected two metal1 terminals in a generated resistor, found {len(metal)}")
    lower, upper = sorted(metal, key=lambda rect: rect[1])

    terminals = {}
    for terminal, rect in (("r0", lower), ("r1", upper)):
        x, y = (rect[0] + rect[2]) // 2, (rect[1] + rect[3]) // 2
        pad = (x - VIA // 2, y - VIA // 2 - VIA_OVER, x + VIA // 2, y + VIA // 2 + VIA_OVER)
        outer = x - VIA // 2 if terminal == "r0" else x + RESISTOR_JOG - STUB // 2
        metal2 = pad if terminal == "r0" else (pad[0], pad[1], outer + STUB, pad[3])
        terminals[terminal] = {"via": square(x, y), "metal1": pad, "metal2": metal2,
                               "stub": (outer, outer + STUB), "top": y}
    return {"terminals": terminals, "footprint": footprint(layers, terminals, RESISTOR_CLEAR)}


def moved(rect, x, y):
    return (rect[0] + x, rect[1] + y, rect[2] + x, rect[3] + y)


def ring(x0, y0, x1, y1, bars, well):
    tap, contact = {"p": ("psubdiff", "psubdiffcont"), "n": ("nsubdiff", "nsubdiffcont")}[well]
    half = 85
    metal = RING_METAL // 2
    shapes = []
    sides = [((x0 - half, y - half, x1 + half, y + half), (x0 + CONTACT_END, y - half, x1 - CONTACT_END, y + half),
              (x0 - metal, y - metal, x1 + metal, y + metal)) for y in (y0, y1, *bars)]
    sides += [((x - half, y0 - half, x + half, y1 + half), (x - half, y0 + CONTACT_END, x + half, y1 - CONTACT_END),
               (x - metal, y0 - metal, x + metal, y1 + metal)) for x in (x0, x1)]
    for strip, cut, wide in sides:
        shapes += [(tap, strip), ("locali", strip), ("metal1", wide)]
    for strip, cut, wide in sides:
        shapes += [(contact, cut), ("mcon", cut)]
    return shapes


def island(x0, y0, x1, y1):
    """The n-well of a row with a body of its own and its n-tap ring. The ring's right side has no metal1 and no
    mcon, because the row's tracks leave the island across it on metal1 towards the trunks."""
    shapes = ring(x0, y0, x1, y1, [], "n")
    right = (x1 - RING_METAL // 2, y0 - RING_METAL // 2, x1 + RING_METAL // 2, y1 + RING_METAL // 2)
    shapes = [(layer, rect) for layer, rect in shapes if not (layer in ("metal1", "mcon") and inside(rect, right))]
    shapes.append(("nwell", (x0 - ISLAND_WELL_OVER, y0 - ISLAND_WELL_OVER, x1 + ISLAND_WELL_OVER,
                             y1 + ISLAND_WELL_OVER)))
    return shapes


def inside(rect, outer):
    return outer[0] <= rect[0] and outer[1] <= rect[1] and rect[2] <= outer[2] and rect[3] <= outer[3]


def plan(rows, geometry, ports, signals=(), near=()):
    instances = []
    shapes = []
    first = RING_METAL // 2 + RING_CLEAR

    # fingers along each row; a row in a well of its own starts inside its island
    offsets = []
    ends = []
    reach = []
    right = first
    for row in rows:
        x = first + (ISLAND_INSET if row["well"] == "w" else 0)
        row_offsets = []
        for device in row["devices"]:
            footprint = geometry[device["cell"]]["footprint"]
            row_offsets.append(x - footprint[0])
            x = x - footprint[0] + footprint[2]
            x += FINGER_GAP
        ends.append(x - FINGER_GAP)
        reach.append(ends[-1] + (first + ISLAND_WELL_OVER if row["well"] == "w" else 0))
        right = max(right, reach[-1])
        offsets.append(row_offsets)

    # rows and their channels, bottom up
    tracks = []
    pads = {}
    rings = {}
    islands = []
    y = 0
    for region in "pn":
        indices = [index for index, row in enumerate(rows) if REGION[row["well"]] == region]
        if not indices:
            continue
        bottom = y
        bars = []
        y += RING_METAL // 2 + RING_CLEAR
        for index in indices:
            if index != indices[0]:
                # a tap bar between rows keeps every device within the latch-up distance of a tap
                bars.append(y + BAR_CLEAR + RING_METAL // 2)
                y += 2 * BAR_CLEAR + RING_METAL
            well, rail = rows[index]["well"], rows[index]["rail"]
            rail_x = 0
            if well == "w":
                island_bottom = y + ISLAND_INSET - (RING_METAL // 2 + BAR_CLEAR)
                y = island_bottom + first
                rail_x = ISLAND_INSET
            devices = rows[index]["devices"]
            nets = list(dict.fromkeys(device[terminal] for device in devices for terminal in terminals_of(device)))
            order = track_order(nets, signals, rail)
            channel = {net: y + TRACK // 2 + k * PITCH for k, net in enumerate(order) if net is not None}
            tracks.append((rail, rail_x, channel))
            y += (len(order) - 1) * PITCH + TRACK + CLEAR
            footprints = [geometry[device["cell"]]["footprint"] for device in devices]
            for device, x, footprint in zip(devices, offsets[index], footprints):
                origin_y = y - footprint[1]
                instances.append((device["name"], device["cell"], x, origin_y))
                draw_terminals(shapes, pads, geometry[device["cell"]]["terminals"], device, channel, x, origin_y)
            y += max(footprint[3] - footprint[1] for footprint in footprints)
            if well == "w":
                island_top = y + first
                islands.append((ISLAND_INSET, island_bottom, ends[index] + first, island_top))
                y = island_top + ISLAND_INSET - (RING_METAL // 2 + BAR_CLEAR)
        y += RING_CLEAR + RING_METAL // 2
        rings[region] = (bottom, y, bars)
        y += REGION_GAP

    # trunks join the channels of a net
    appearances = {}
    for number, (rail, rail_x, channel) in enumerate(tracks):
        for net in channel:
            appearances.setdefault(net, []).append(number)
    trunk_nets = [net for net, numbers in appearances.items() if len(numbers) > 1]
    # a near trunk stands beside its own rows where it can, and otherwise first among the others; the signal trunks
    # go last, beside the ring and after an empty track
    trunk_x = local_trunks(trunk_nets, near, appearances, reach, right)
    others = [net for net in trunk_nets if net not in trunk_x]
    trunk_x.update({net: right + CLEAR + VIA // 2 + k * PITCH
                    for k, net in enumerate(trunk_order(others, signals, near)) if net is not None})
    for net, x in trunk_x.items():
        levels = [tracks[number][2][net] for number in appearances[net]]
        shapes.append(("metal2", (x - VIA // 2, min(levels) - VIA // 2 - VIA_OVER,
                                  x + VIA // 2, max(levels) + VIA // 2 + VIA_OVER)))
        shapes += [("via1", square(x, level)) for level in levels]
    ring_right = max([right] + [x + VIA // 2 for x in trunk_x.values()]) + RING_CLEAR + RING_METAL // 2

    # tracks
    labels = {}
    for rail, rail_x, channel in tracks:
        for net, level in channel.items():
            rects = sorted(pads[(level, net)])
            shapes += [("metal2", rect) for rect in rects]
            for previous, following in zip(rects, rects[1:]):
                if following[0] - previous[2] < SPACE:
                    shapes.append(("metal2", (previous[2], level - VIA // 2, following[0], level + VIA // 2)))
            x0 = rail_x if net == rail else rects[0][0]
            x1 = trunk_x[net] + VIA // 2 + VIA_OVER if net in trunk_x else rects[-1][2]
            x1 = max(x1, x0 + TRACK_LENGTH)
            shapes.append(("metal1", (x0, level - TRACK // 2, x1, level + TRACK // 2)))
            labels.setdefault(net, (x0, level - TRACK // 2, x0 + VIA, level + TRACK // 2))

    # rings and well
    for region, (bottom, top, bars) in rings.items():
        shapes += ring(0, bottom, ring_right, top, bars, region)
    if "n" in rings:
        bottom, top, bars = rings["n"]
        shapes.append(("nwell", (-WELL_OVER, bottom - WELL_OVER, ring_right + WELL_OVER, top + WELL_OVER)))
    for x0, y0, x1, y1 in islands:
        shapes += island(x0, y0, x1, y1)

    missing = [port for port in ports if port not in labels]
    if missing:
        raise ValueError(f"the ports {', '.join(missing)} have no terminal in the floorplan")
    return instances, shapes, labels


def draw_terminals(shapes, pads, terminals, device, channel, x, y):
    for terminal in terminals_of(device):
        shape = terminals[terminal]
        net = device[terminal]
        level = channel[net]
        shapes.append(("metal1", moved(shape["metal1"], x, y)))
        shapes.append(("metal2", moved(shape["metal2"], x, y)))
        shapes.append(("via1", moved(shape["via"], x, y)))
        x0, x1 = shape["stub"][0] + x, shape["stub"][1] + x
        shapes.append(("metal2", (x0, level, x1, shape["top"] + y)))
        centre = (x0 + x1) // 2
        shapes.append(("via1", square(centre, level)))
        pad = (centre - VIA // 2 - VIA_OVER, level - VIA // 2, centre + VIA // 2 + VIA_OVER, level + VIA // 2)
        pads.setdefault((level, net), []).append(pad)


def um(value):
    return f"{value / 1000:.3f}um"


def box(rect):
    return "box " + " ".join(um(value) for value in rect)


def layout_tcl(cell, device_cells, instances, shapes, labels, ports):
    lines = [f"# Generated by pastrimsizer layout from cells/{cell}.spice and cells/{cell}.toml.",
             "drc off",
             "cd [file dirname [file normalize [info script]]]"]
    lines += device_tcl(device_cells)

    # start from an empty top cell, because load reads a saved one
    lines += [f"file delete -force {cell}.mag", f"load {cell}"]
    for name, device, x, y in instances:
        lines += [f"box {um(x)} {um(y)} {um(x)} {um(y)}", f"getcell {device} child 0 0", f"identify {name}"]

    # paint metal before the contacts so that no contact is painted over
    order = ["nwell", "psubdiff", "nsubdiff", "locali", "metal1", "metal2",
             "psubdiffcont", "nsubdiffcont", "mcon", "via1"]
    for layer in order:
        for shape_layer, rect in shapes:
            if shape_layer == layer:
                lines += [box(rect), f"paint {layer}"]

    for net, rect in labels.items():
        lines += [box(rect), f"label {net} c metal1"]
        if net in ports:
            lines.append(f"port make {ports.index(net) + 1}")

    lines += [f"save {cell}", f"gds write ../gds/{cell}.gds", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def run_magic(root, script, rcfile):
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile),
                             str(script.relative_to(root))],
                            cwd=root, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = script.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors:
        raise ValueError(f"magic failed on {shown(script)} (see {shown(log)}): {' '.join(errors)}")


def build(cell):
    # the machine first, so that a missing tool or kit stops the command before it writes anything
    require("magic")
    rcfile = sky130a("libs.tech", "magic", "sky130A.magicrc")

    root = project_root()
    schematic, sizes = cell_files(cell, ".spice", ".toml")
    ports, fingers = read_schematic(schematic, cell)
    rows = read_floorplan(sizes, fingers)
    signals = read_signals(sizes, fingers)
    near = read_near(sizes, fingers)
    device_cells = {}
    for row in rows:
        for device in row["devices"]:
            device["cell"] = device_cell(cell, device)
            device_cells[device["cell"]] = device

    layout = root / "build" / "layout"
    probe = layout / f"{cell}_devices"
    gds = root / "build" / "gds" / f"{cell}.gds"
    probe.mkdir(parents=True, exist_ok=True)
    gds.parent.mkdir(parents=True, exist_ok=True)

    # generate the devices once to read where their terminals are
    for stale in [*probe.glob("*.mag"), gds]:
        stale.unlink(missing_ok=True)
    script = probe / "devices.tcl"
    script.write_text("\n".join([f"# Generated by pastrimsizer layout to measure the devices of {cell}.",
                                 "cd [file dirname [file normalize [info script]]]",
                                 *device_tcl(device_cells), "quit -noprompt"]) + "\n")
    run_magic(root, script, rcfile)
    geometry = {}
    for name, device in device_cells.items():
        measure = resistor_geometry if device["model"] == "res" else device_geometry
        geometry[name] = measure(read_mag(probe / f"{name}.mag"))

    instances, shapes, labels = plan(rows, geometry, ports, signals, near)
    script = layout / f"{cell}.tcl"
    script.write_text(layout_tcl(cell, device_cells, instances, shapes, labels, ports))
    run_magic(root, script, rcfile)
    if not gds.exists():
        raise ValueError(f"magic wrote no {shown(gds)}")
    return gds


def main(cell):
    gds = build(cell)
    print(f"layout {cell}: wrote {shown(gds)}")
    return 0
