import os
import re

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = globals().get("output") or os.path.join(ROOT, "build", "gds", "gwalock_core.gds")

# one path's rows, from the bottom upwards. A name given k times is drawn as k parallel
# units of w/k, and "-" is a dummy of the size of its nearest unit, tied to the row's rail.
# nb, ta and tb share a centroid over the mirror's three rows, and so do tc1 and tc2. The cmfb
# tails take the rows' ends in place of dummies, since their ratio only sets the common mode.
# The cascode is drawn in units of 4u, because narrower ones shortened the integrators' hold time.
GROUPS = [
    ("ladder", [["ra", "rb", "rc", "rd"]]),
    ("nmos", [
        ["tc2", "tc1", "tb", "nb", "ta", "tc2", "tb", "ta", "tc1"],
        ["tc2", "ta", "tc1", "nb", "nb", "nb", "tc1", "tb", "tc2"],
        ["-", "tb", "ta", "tc1", "tb", "nb", "ta", "tc2", "ft"],
        ["-", "ca", "cb", "ma", "mb", "mb", "ma", "cb", "ca", "-", "-", "c2", "c1", "c3", "c4", "-"],
        ["-", "qa", "qc", "qb", "qd", "qd", "qb", "qc", "qa", "-", "-", "rn", "rn", "rn", "-", "sn", "-"],
    ]),
    ("pmos", [
        ["-", "rp", "rp", "rp", "rp", "rp", "rp", "rp", "rp", "-", "-", "ka", "kc", "kd", "kb", "-",
         "-", "un", "up", "dp", "dn", "-", "-", "ir", "in1", "in2", "-", "ip1", "ip2", "-"],
        ["-", "sp", "la", "pd", "lb", "pm", "pb", "-"],
    ]),
]

# the multiplier and integrator of each path in spice/gwalock_core.spice; q is drawn as i mirrored
PATHS = {"i": ("xmi", "xii"), "q": ("xmq", "xiq")}

# the cmfb diode and the load gates of path i, ports that the level above joins. Their spines run
# between the rails beside the step bias, away from every clock. A riser joins their rows, and only
# the top row reaches the spine, to keep the node short.
CMFB = ["cmo_i", "pg_i"]

# the step sources' gate lines, whose spines run between the rails and away from every clock
QUIET = ["vstn", "vstp"]

# integrating capacitors from left to right: i outside, q inside, so both pairs share a centroid
CAPS = [("i", "cp"), ("q", "cp"), ("q", "cn"), ("i", "cn")]

PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rhigh": "rhigh", "cap_cmim": "cmim"}
RAIL = {"sg13_lv_nmos": "vss", "sg13_lv_pmos": "vdd"}

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
METAL3_TEXT = (30, 25)

# sizes in nm
GAP = 420            # between units in a row
STUB = 220           # metal1 stubs, wide enough to land a via1
TRACK_PITCH = 420    # metal2 tracks in a channel
SPINE_SPACE = 300
SPINE_WIDTH = {"vdd": 600, "vss": 600}
RING = 500           # tap ring width
RING_MARGIN = 1000   # tap ring to devices
RES_PITCH = 1500     # resistors in a ladder
CAP_PITCH = 49100    # room for a vss shield on topmetal1 between neighbouring plates
CAP_TRACK_PITCH = 1000
JUMPER_PITCH = 1000


class LayoutError(Exception):
    """A table or netlist that this script can't draw. KLayout's -r ignores SystemExit, so raise this."""


# netlist

def value(text):
    number = re.match(r"[-+0-9.eE]+", text).group(0)
    suffix = text[len(number):].lower()
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(number) * scale[suffix]


def read_subckts(path):
    lines = []
    for raw in open(path):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".include":
            subckts.update(read_subckts(os.path.join(os.path.dirname(path), words[1])))
        elif key == ".subckt":
            current = subckts[words[1]] = {"ports": words[2:], "elements": []}
        elif key == ".ends":
            current = None
        elif current is not None:
            current["elements"].append(words)
    return subckts


def split(words):
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    plain = [word for word in words[1:] if "=" not in word]
    return words[0].lower(), plain[:-1], plain[-1], params


def nm(metres):
    return int(round(metres * 1e9 / 5)) * 5


def table_count(name):
    return sum(names.count(name) for _, rows in GROUPS for names in rows)


def path_devices(subckts, core):
    """{path: {device: (model, nets, w, l)}} with nets in core names; local nets get the instance's prefix."""
    instances = {name: (nets, model) for name, nets, model, _ in map(split, core["elements"])}
    for name, nets, model, _ in map(split, core["elements"]):
        if not name.startswith("x"):
            raise LayoutError(f"{name} in gwalock_core is an ideal element, which a drawn block can't hold")
    paths = {}
    for path, names in PATHS.items():
        devices = paths[path] = {}
        for instance in names:
            nets, model = instances[instance]
            body = subckts[model]
            outer = dict(zip(body["ports"], nets))
            for name, inner, kind, params in map(split, body["elements"]):
                if kind not in PCELLS:
                    raise LayoutError(f"{model}.{name}: {kind} is not a kit device that this script draws")
                key = name[1:]
                fingers = int(params.get("ng", "1"))
                if table_count(key) % fingers:
                    raise LayoutError(f"{model}.{name}: {table_count(key)} units in GROUPS for {fingers} fingers")
                if key in devices:
                    raise LayoutError(f"{key} is in both halves of path {path}")
                mapped = [outer.get(net, f"{instance}.{net}") for net in inner]
                devices[key] = (kind, mapped, nm(value(params["w"])), nm(value(params["l"])))
    return paths


def mirror_names(paths):
    """Each net of path i and its net in path q."""
    names = {}
    for key, (_, nets, _, _) in paths["i"].items():
        for one, other in zip(nets, paths["q"][key][1]):
            if names.setdefault(one, other) != other:
                raise LayoutError(f"path q is not wired as path i at {key}")
    if len(set(names.values())) != len(names):
        raise LayoutError("path q joins nets that path i keeps apart")
    return names


# drawing

class Sheet:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*layer)).insert(region)

    def place(self, cell, trans):
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))


class Kit:
    def __init__(self, layout):
        self.layout, self.cells = layout, {}

    def cell(self, kind, w, l):
        key = (kind, w, l)
        if key not in self.cells:
            params = {"w": f"{w / 1000:g}u", "l": f"{l / 1000:g}u"}
            if kind in RAIL:
                params["ng"] = "1"
            if kind == "rhigh":
                params["b"] = "0"
            cell = self.layout.create_cell(PCELLS[kind], "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"the kit's library has no PCell for {kind}")
            self.cells[key] = cell
        return self.cells[key]

    def shapes(self, cell, layer, trans=db.Trans()):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*layer)))
        return region.merged().transformed(trans)


class Unit:
    """One drawn device: its footprint from (0, 0), terminals (x, y from which the stub rises, net) and shapes."""

    def __init__(self, width, height):
        self.width, self.height = width, height
        self.cells, self.shapes, self.terminals = [], [], []


def mos_unit(kit, kind, w, l, drain, gate, source):
    cell = kit.cell(kind, w, l)
    activ = kit.shapes(cell, ACTIV).bbox()
    shift = db.Trans(-activ.left, -activ.bottom)
    strips = sorted((polygon.bbox() for polygon in kit.shapes(cell, METAL1, shift).each()), key=lambda box: box.left)
    poly = kit.shapes(cell, GATPOLY, shift).bbox()
    top = activ.height()
    xs, xd, xg = strips[0].center().x, strips[-1].center().x, poly.center().x
    unit = Unit(activ.width(), top + 380)
    unit.cells.append((cell, shift))
    unit.shapes.append((GATPOLY, db.Box(poly.left, top, poly.right, top + 380)))
    if xg - xs < 420:
        # a short gate has no room for a stub between source and drain: its contact sits beside the drain
        xg = xd + 420
        unit.shapes.append((GATPOLY, db.Box(poly.left, top + 80, xg + 150, top + 380)))
        unit.width = max(unit.width, xg + 150)
    unit.shapes.append((CONT, db.Box(xg - 80, top + 150, xg + 80, top + 310)))
    unit.terminals += [(xs, 0, source), (xg, top + 100, gate), (xd, 0, drain)]
    return unit


def ladder_unit(kit, resistors):
    """A series chain of rhigh, stacked and joined at alternate ends, with both ends brought up."""
    nets = []
    for index, (_, pair, w, l) in enumerate(resistors):
        if index == 0:
            after = resistors[1][1] if len(resistors) > 1 else pair[1:]
            start = [net for net in pair if net not in after]
            nets = [start[0] if start else pair[0]]
        if nets[-1] not in pair:
            raise LayoutError("a ladder row must list a series chain in order")
        nets.append(pair[1] if pair[0] == nets[-1] else pair[0])
    count = len(resistors)
    pads = []
    unit = Unit(0, 0)
    for index, (_, _, w, l) in enumerate(resistors):
        cell = kit.cell("rhigh", w, l)
        turn = db.Trans(db.Trans.R270)
        box = cell.bbox().transformed(turn)
        trans = db.Trans(db.Trans.R270, -box.left, (count - 1 - index) * RES_PITCH - box.bottom)
        unit.cells.append((cell, trans))
        ends = sorted((polygon.bbox() for polygon in kit.shapes(cell, METAL1, trans).each()), key=lambda b: b.left)
        pads.append((ends[0], ends[-1]))
        unit.height = max(unit.height, cell.bbox().transformed(trans).top)
        unit.width = max(unit.width, cell.bbox().transformed(trans).right)
    for index in range(count - 1):
        side = 1 if index % 2 == 0 else 0
        upper, lower = pads[index][side], pads[index + 1][side]
        unit.shapes.append((METAL1, db.Box(upper.left, lower.bottom, upper.right, upper.top)))
    first = pads[0][0]
    unit.terminals.append((first.center().x, first.center().y, nets[0]))
    last = pads[-1][0 if (count - 1) % 2 else 1]
    if count == 1:
        unit.terminals.append((last.center().x, last.center().y, nets[-1]))
    else:
        # the far end climbs beside the pads of the others
        outer = last.left - 200 - STUB // 2 if (count - 1) % 2 else last.right + 200 + STUB // 2
        y = last.center().y
        unit.shapes.append((METAL1, db.Box(outer - STUB // 2, y - STUB // 2, last.center().x, y + STUB // 2)))
        unit.terminals.append((outer, y, nets[-1]))
    left = min(x for x, _, _ in unit.terminals) - STUB // 2
    if left < 0:
        move = db.Trans(-left, 0)
        unit.cells = [(cell, move * trans) for cell, trans in unit.cells]
        unit.shapes = [(layer, box.transformed(move)) for layer, box in unit.shapes]
        unit.terminals = [(x - left, y, net) for x, y, net in unit.terminals]
        unit.width -= left
    return unit


def units_of(kit, devices, kind, row):
    count = {name: table_count(name) for name in row}
    if kind == "ladder":
        return [ladder_unit(kit, [devices[name] for name in row])]
    sizes = []
    for name in row:
        if name == "-":
            sizes.append(None)
            continue
        model, nets, w, l = devices[name]
        if model != {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[kind]:
            raise LayoutError(f"{name} is a {model}, not in a {kind} row")
        if nets[3] != RAIL[model]:
            raise LayoutError(f"{name}: its bulk must be {RAIL[model]}")
        if w % (5 * count[name]):
            raise LayoutError(f"{name}: w={w} nm does not split into {count[name]} units on the 5 nm grid")
        sizes.append((w // count[name], l))
    units = []
    model = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[kind]
    for index, name in enumerate(row):
        if name == "-":
            near = sorted((abs(other - index), other) for other, size in enumerate(sizes) if size)
            w, l = sizes[near[0][1]]
            rail = RAIL[model]
            units.append(mos_unit(kit, model, w, l, rail, rail, rail))
        else:
            _, nets, _, _ = devices[name]
            units.append(mos_unit(kit, model, *sizes[index], nets[0], nets[1], nets[2]))
    return units


def steps(start, end, pitch=500):
    """Places from start to end, both included, a pitch apart but for the last, which is at least 340 nm from the one before."""
    places = list(range(start, end, pitch))
    if end - places[-1] < 340:
        places.pop()
    return places + [end]


def check_table(devices):
    placed = {name for _, rows in GROUPS for names in rows for name in names if name != "-"}
    caps = {name for _, name in CAPS}
    missing = sorted(set(devices) - placed - caps)
    unknown = sorted(placed - set(devices))
    if missing or unknown:
        raise LayoutError(f"GROUPS misses {missing} and names {unknown}, which the netlist lacks")


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    kit = Kit(layout)
    subckts = read_subckts(os.path.join(ROOT, "spice", "gwalock_core.spice"))
    core = subckts["gwalock_core"]
    paths = path_devices(subckts, core)
    check_table(paths["i"])
    to_q = mirror_names(paths)
    from_q = {other: one for one, other in to_q.items()}
    shared = [net for net in core["ports"] if to_q.get(net) == net]
    devices = paths["i"]

    # rows from x = 0 outwards; the spines' width is added once the risers are chosen
    rows_placed, rings = [], []
    y = 0
    for kind, rows in GROUPS:
        if kind != "ladder":
            y += RING + RING_MARGIN + (400 + 1500 if kind == "pmos" else 0)
        bottom, right, first = y, 0, len(rows_placed)
        for names in rows:
            x, height, placed, terminals = 0, 0, [], []
            for unit in units_of(kit, devices, kind, names):
                placed.append((unit, x, y))
                terminals += [(x + tx, y + ty, net) for tx, ty, net in unit.terminals]
                height = max(height, unit.height)
                x += unit.width + GAP
            right = max(right, x - GAP)
            ordered = sorted(terminals)
            for (x1, _, net1), (x2, _, net2) in zip(ordered, ordered[1:]):
                if x2 - x1 < STUB + 200 and net1 != net2:
                    raise LayoutError(f"stubs of {net1} and {net2} are {x2 - x1} nm apart")
            nets = list(dict.fromkeys(net for _, _, net in terminals))
            track_y = {net: y + height + 450 + index * TRACK_PITCH for index, net in enumerate(nets)}
            rows_placed.append({"kind": kind, "placed": placed, "terminals": terminals, "track_y": track_y,
                                "base": y, "height": height, "right": x - GAP})
            y = max(track_y.values()) + 550
        if kind == "ladder":
            y += 1000
            continue
        rail = RAIL["sg13_lv_" + kind]
        inner = db.Box(-RING_MARGIN, bottom - RING_MARGIN, right + RING_MARGIN, y - 550 + 145 + RING_MARGIN)
        rings.append((kind, inner, [row["track_y"][rail] for row in rows_placed[first:] if rail in row["track_y"]]))
        y = inner.top + RING + (400 if kind == "pmos" else 0)
    path_top = y + 1000

    cap_nets = [devices[name][1][0] for _, name in CAPS]
    for _, name in CAPS:
        if devices[name][1][1] != "vss":
            raise LayoutError(f"{name}: the bottom plate must be on vss")
    ports_i = [from_q.get(port, port) for port in core["ports"]]
    spans = {}
    for row in rows_placed:
        for net, ty in row["track_y"].items():
            xs = [tx for tx, _, other in row["terminals"] if other == net]
            spans.setdefault(net, []).append((ty, xs))
    missing = [net for net in ports_i if net not in spans]
    if missing:
        raise LayoutError(f"no device of a path reaches {missing}")

    # an inner net of several rows climbs on metal3 over the devices, at the free stub of its own
    # that needs the least track; where none is free, it gets a spine
    risers, taken = {}, []
    inner_nets = [net for net in spans if len(spans[net]) > 1 and (net not in ports_i or net in CMFB)
                  and net not in cap_nets]
    for net in sorted(inner_nets, key=lambda net: min(ty for ty, _ in spans[net]) - max(ty for ty, _ in spans[net])):
        low, high = min(ty for ty, _ in spans[net]) - 150, max(ty for ty, _ in spans[net]) + 150

        def reach(x):
            return sum(max(0, min(xs) - x) + max(0, x - max(xs)) for _, xs in spans[net])

        for x in sorted({x for _, xs in spans[net] for x in xs}, key=reach):
            if all(abs(x - other) >= 450 or high < other_low or low > other_high for other, other_low, other_high in taken):
                risers[net] = x
                taken.append((x, low, high))
                break
    spined = [net for net in ["vss", *QUIET, *CMFB, "vdd"] + shared + ports_i + sorted(inner_nets)
              if net not in risers or net in CMFB]
    spined = list(dict.fromkeys(spined))

    # spines from the centre line outwards, then the rings and devices
    spine_x, edge = {}, 1000
    for net in spined:
        width = SPINE_WIDTH.get(net, 200)
        spine_x[net] = edge + width // 2
        edge += width + SPINE_SPACE
    shift = edge + 1000 + RING + RING_MARGIN
    risers = {net: x + shift for net, x in risers.items()}

    def spine_track(net):
        return max(ty for ty, _ in spans[net])

    top_layout = layout.create_cell("gwalock_core")
    path_cell = layout.create_cell("gwalock_core_path")
    sheet = Sheet(layout, path_cell)
    tracks = {}
    for row in rows_placed:
        for unit, x, y in row["placed"]:
            trans = db.Trans(x + shift, y)
            for cell, inner in unit.cells:
                sheet.place(cell, trans * inner)
            for layer, box in unit.shapes:
                moved = box.transformed(trans)
                sheet.box(layer, moved.left, moved.bottom, moved.right, moved.top)
        if row["kind"] == "pmos":
            # one implant over the row, since the units' own pSD would leave notches between them
            sheet.box(PSD, shift - 180, row["base"] - 300, shift + row["right"] + 180, row["base"] + row["height"] - 80)
        track_y = row["track_y"]
        for tx, ty, net in row["terminals"]:
            sheet.box(METAL1, tx + shift - STUB // 2, ty, tx + shift + STUB // 2, track_y[net] + 145)
            sheet.square(VIA1, tx + shift, track_y[net], 190)
        for net, ty in track_y.items():
            xs = [tx + shift for tx, _, other in row["terminals"] if other == net]
            ends = [risers[net]] if net in risers else []
            if net in spine_x and (net not in risers or ty == spine_track(net)):
                ends.append(spine_x[net])
            xs += ends
            pad = max(150, (800 - max(xs) + min(xs)) // 2)
            sheet.box(METAL2, min(xs) - pad, ty - 100, max(xs) + pad, ty + 100)
            tracks.setdefault(net, []).append(ty)
            for x in ends:
                sheet.square(VIA2, x, ty, 190)
    for net, x in risers.items():
        sheet.box(METAL3, x - 100, min(tracks[net]) - 150, x + 100, max(tracks[net]) + 150)

    # tap rings: substrate taps around the nmos, well taps around the pmos
    for kind, inner, rail_tracks in rings:
        inner = inner.moved(shift, 0)
        outer = inner.enlarged(RING, RING)
        ring = db.Region(outer) - db.Region(inner)
        sheet.region(ACTIV, ring)
        sheet.region(METAL1, ring)
        middle = inner.enlarged(RING // 2, RING // 2)
        spots = set()
        for cx in steps(middle.left, middle.right):
            spots |= {(cx, middle.bottom), (cx, middle.top)}
        for cy in steps(middle.bottom, middle.top):
            spots |= {(middle.left, cy), (middle.right, cy)}
        for cx, cy in spots:
            sheet.square(CONT, cx, cy, 160)
        for ty in rail_tracks:
            sheet.square(VIA1, middle.left, ty, 190)
        if kind == "nmos":
            sheet.region(PSD, db.Region(outer.enlarged(100, 100)) - db.Region(inner.enlarged(-100, -100)))
        else:
            sheet.box(NWELL, outer.left - 400, outer.bottom - 400, outer.right + 400, outer.top + 400)

    # the capacitors lie over the devices, whose wiring stops at metal3; their metal5 plates are on vss
    # and shield it. Above the plates run their metal4 tracks, and below those the jumpers.
    mim_bottom = 1000
    mim_top = mim_bottom + max(devices[name][3] for _, name in CAPS)
    # each path's pair of tracks between vss shields
    order = ["vss"] + [index for index, (path, _) in enumerate(CAPS) if path == "i"] + ["vss"]
    order += [index for index, (path, _) in enumerate(CAPS) if path == "q"] + ["vss"]
    cap_track_y = {(entry, rank): mim_top + 600 + 300 + 310 + rank * CAP_TRACK_PITCH for rank, entry in enumerate(order)}
    shield_y = [y for (entry, _), y in cap_track_y.items() if entry == "vss"]
    cap_track_y = {entry: y for (entry, _), y in cap_track_y.items() if entry != "vss"}
    jumper_y = {net: min(shield_y) - 1000 - index * JUMPER_PITCH for index, net in enumerate(shared)}
    if max(shield_y) + 1000 > path_top:
        raise LayoutError("the rows are lower than the capacitors' tracks")
    vss_stack_y = min(tracks["vss"]) + 1000
    if not (mim_bottom <= vss_stack_y - 700 and vss_stack_y + 300 < min(jumper_y.values()) - 300):
        raise LayoutError("the vss spines reach the capacitors' plates nowhere free")
    for net in spined:
        width = SPINE_WIDTH.get(net, 200)
        low = min(([spine_track(net)] if net in risers else tracks[net]) + [jumper_y.get(net, path_top)]) - 300
        high = max(tracks[net]) + 150
        if net in ports_i:
            high = max(high, path_top - 500)
        if net in cap_nets:
            high = max(high, max(cap_track_y.values()) + 150)
        sheet.box(METAL3, spine_x[net] - width // 2, low, spine_x[net] + width // 2, high)

    top = Sheet(layout, top_layout)
    top.place(path_cell, db.Trans(db.Trans.M90, 0, 0))
    top.place(path_cell, db.Trans(0, 0))
    for net, jy in jumper_y.items():
        half = 300 if net in SPINE_WIDTH else 150
        top.box(METAL4, -spine_x[net] - 150, jy - half, spine_x[net] + 150, jy + half)
        for side in (-1, 1):
            top.square(VIA3, side * spine_x[net], jy, 190)

    # each top plate is brought up on topmetal1 to its own metal4 track. Every track spans the row,
    # so that both paths' plates carry the same wiring whichever side their capacitor is on.
    plates = []
    span = (len(CAPS) - 1) * CAP_PITCH // 2
    for ty in shield_y:
        top.box(METAL4, -span - 150, ty - 150, span + 700, ty + 150)
        for side in (-1, 1):
            top.square(VIA3, side * spine_x["vss"], ty, 190)
    for index, (path, name) in enumerate(CAPS):
        _, (plate, _), w, l = devices[name]
        cell = kit.cell("cap_cmim", w, l)
        mim = kit.shapes(cell, (36, 0)).bbox()
        centre = (2 * index - len(CAPS) + 1) * CAP_PITCH // 2
        trans = db.Trans(centre - mim.center().x, mim_bottom - mim.bottom)
        top.place(cell, trans)
        plates.append(kit.shapes(cell, METAL5, trans).bbox())
        topmetal = kit.shapes(cell, TOPMETAL1, trans).bbox()
        ty = cap_track_y[index]
        top.box(TOPMETAL1, centre - 820, topmetal.top - 1000, centre + 820, ty + 210 + 420)
        top.square(TOPVIA1, centre, ty, 420)
        top.box(METAL5, centre - 310, ty - 310, centre + 810, ty + 310)
        top.square(VIA4, centre + 550, ty, 190)
        side = -1 if path == "i" else 1
        x_spine = side * spine_x[plate]
        top.box(METAL4, -span - 150, ty - 150, span + 700, ty + 150)
        top.square(VIA3, x_spine, ty, 190)

    # shields between the plates and at both ends, so that every plate sees the same neighbours
    edges = [(2 * index - len(CAPS)) * CAP_PITCH // 2 for index in range(len(CAPS) + 1)]
    sheet_box = plates[0] + plates[-1] + db.Box(edges[0] - 1000, plates[0].bottom, edges[-1] + 1000, plates[0].top)
    top.box(METAL5, sheet_box.left, sheet_box.bottom, sheet_box.right, sheet_box.top)
    for edge in edges:
        top.box(TOPMETAL1, edge - 820, mim_bottom, edge + 820, mim_top)
        for y in steps(mim_bottom + 1000, mim_top - 1000, 10000):
            top.square(TOPVIA1, edge, y, 420)
    for side in (-1, 1):
        x = side * spine_x["vss"]
        top.box(METAL4, x - 300, vss_stack_y - 700, x + 300, vss_stack_y + 300)
        top.square(VIA3, x, vss_stack_y, 190)
        top.square(VIA4, x, vss_stack_y - 400, 190)

    # port labels on the spines' top ends
    for port in core["ports"]:
        role = from_q.get(port, port)
        side = 1 if port in shared or port != role else -1
        x = side * spine_x[role]
        top.cell.shapes(layout.layer(*METAL3_TEXT)).insert(db.Text(port, x, path_top - 600))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top_layout.dbbox()
    print(f"{OUTPUT}: {box.width():.2f} x {box.height():.2f} um")


build()
