"""The refcore cell: the matched core arrays, rows of start-up devices and logic, the resistor banks and the delay capacitor."""

import re

from devices import Cell, instance_table, poly_resistor
from ota import place_row

# layout choices that the schematic does not give
PORTS = ["vdd", "vss", "en", "vx", "vtop", "vo1", "vo2", "ich", "vbp", "ready"]
TRACK = 0.4              # met2 track width
TRACK_PITCH = 0.7
COLUMN = 0.6             # met3 column width
COLUMN_PITCH = 1.2
ROW_GAP = 3.25           # from a channel's top to the next row
RESISTOR_GAP = 0.9       # between rpm boxes
JOIN_PITCH = 1.0         # local met2 joins beside the bank's far heads
CAP_EDGE = 0.5           # met3 plate beyond capm


def units(netlist, prefix):
    """Instances named prefix and a number, in numeric order."""
    pattern = re.compile(re.escape(prefix) + r"(\d+|[a-z])$")
    names = [name for name in netlist if pattern.match(name)]
    return sorted(names, key=lambda name: (len(name), name))


def spread(masters, copies):
    """One list with the copies spaced evenly among the masters, symmetric where the counts allow."""
    total = len(masters) + len(copies)
    slots = {round((k + 0.5) * total / len(copies) - 0.5) for k in range(len(copies))} if copies else set()
    masters, copies = list(masters), list(copies)
    return [copies.pop(0) if k in slots else masters.pop(0) for k in range(total)]


def pairs(names):
    """Fingers of one device two by two, so each pair shares its drain, with an odd one in the middle."""
    found = [names[k:k + 2] for k in range(0, len(names) - 1, 2)]
    if len(names) % 2:
        found.insert(len(found) // 2, names[-1:])
    return found


def islands(netlist, names):
    """Fingers on shared diffusion in the given order, a new island wherever the nets or the size do not allow it."""
    found = []
    for k, name in enumerate(names):
        drain, gate, source, _ = netlist[name]["nets"]
        size = netlist[name]["size"]
        lvt = netlist[name]["model"].endswith("_lvt")
        last = found[-1] if found else None
        if (last and last["size"] == size and last["lvt"] == lvt and last["regions"][-1] in (drain, source)
                and len(set(last["gates"]) | {gate}) <= 2):
            last["regions"].append(source if last["regions"][-1] == drain else drain)
            last["gates"].append(gate)
            continue
        # face the source toward the next finger when that lets them share it
        following = netlist[names[k + 1]]["nets"] if k + 1 < len(names) else []
        touches = set(following[0:1] + following[2:3])
        left, right = (drain, source) if source in touches and drain not in touches else (source, drain)
        found.append({"size": size, "lvt": lvt, "regions": [left, right], "gates": [gate], "top": [gate]})
    return found


def split(netlist, name, unit):
    """A wide device as fingers of the unit's width where it divides evenly, so every part of it stays near a tap."""
    width, length = netlist[name]["size"]
    count = round(width / unit)
    if count < 2 or abs(count * unit - width) > 1e-6:
        return [name]
    names = [f"{name}.{k}" for k in range(count)]
    for finger in names:
        netlist[finger] = dict(netlist[name], size=(unit, length))
    return names


def pitch(width):
    return 2 * max(width / 2 + 0.2, 0.635) + RESISTOR_GAP


def dummy(size):
    return {"size": size, "lvt": False, "regions": ["vss", "vss"], "gates": ["vss"], "top": ["vss"]}


class Router:
    """met2 tracks above every row, met3 columns at the left for every net that leaves its row."""

    def __init__(self, cell, columns, first_column):
        self.cell = cell
        self.column_x = {net: first_column + k * COLUMN_PITCH for k, net in enumerate(columns)}
        self.column_y = {net: [] for net in columns}
        self.labelled = set()

    def via(self, x, y):
        self.cell.box("met1", x - 0.16, y - 0.225, x + 0.16, y + 0.225)
        self.cell.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def drop(self, net, x, y):
        """met2 at height y from x to the net's column."""
        column = self.column_x[net]
        self.cell.box("met2", min(x, column) - 0.3, y - TRACK / 2, max(x, column) + 0.3, y + TRACK / 2)
        self.cell.box("via2", column - 0.1, y - 0.1, column + 0.1, y + 0.1)
        self.column_y[net].append(y)

    def channel(self, pins, floor):
        nets = sorted({net for net, _, _ in pins}, key=lambda net: (net not in self.column_x, net))
        level = {net: floor + 0.5 + k * TRACK_PITCH for k, net in enumerate(nets)}
        for net, x, y in pins:
            top = level[net]
            self.cell.box("met1", x - 0.145, y - 0.2, x + 0.145, top)
            self.via(x, top)
            if net in PORTS and net not in self.labelled:
                self.cell.label("met1", net, x, top)
                self.labelled.add(net)
        for net in nets:
            xs = [x for name, x, _ in pins if name == net]
            if net in self.column_x:
                self.drop(net, max(xs), level[net])
                xs.append(self.column_x[net])
            self.cell.box("met2", min(xs) - 0.3, level[net] - TRACK / 2, max(xs) + 0.3, level[net] + TRACK / 2)
        return floor + 0.3 + len(nets) * TRACK_PITCH

    def columns(self):
        for net, ys in self.column_y.items():
            if ys:
                x = self.column_x[net]
                self.cell.box("met3", x - COLUMN / 2, min(ys) - 0.3, x + COLUMN / 2, max(ys) + 0.3)


def string_heads(netlist, names):
    """Each segment's nets as (near head, far head), so that the joins alternate between the two ends."""
    heads = []
    for k, name in enumerate(names):
        first, second = netlist[name]["nets"][:2]
        if k == 0:
            following = netlist[names[1]]["nets"][:2] if len(names) > 1 else []
            heads.append((second, first) if second not in following else (first, second))
        else:
            near, far = heads[-1]
            shared = near if near in (first, second) else far
            other = second if shared == first else first
            heads.append((shared, other) if shared == near else (other, shared))
    return heads


def ends_of(heads, names, index):
    """The segment at one end of a string and the side of its free head."""
    name = names[index]
    neighbour = names[1] if index == 0 else names[-2]
    return name, 0 if heads[name][0] not in heads[neighbour] else 1


def draw():
    netlist = instance_table("refcore")
    cell = Cell("refcore")
    taken = set()

    def take(names):
        taken.update(names)
        return names

    # core array, three rows of three positions, each a master unit beside its copy, with m1 in the centre
    m2 = take(units(netlist, "xm2"))
    m2_copies = take(units(netlist, "xm2c"))
    take(["xm1", "xm1c"])
    positions = [[m, c] for m, c in zip(m2, m2_copies)]
    positions.insert(len(positions) // 2, ["xm1", "xm1c"])
    unit = netlist["xm1"]["size"]
    array_rows = []
    for r in range(3):
        order = []
        for k, position in enumerate(positions[3 * r:3 * r + 3]):
            order += position if k % 2 == 0 else position[::-1]
        array_rows.append([dummy(unit)] + islands(netlist, order) + [dummy(unit)])

    # cascodes and start-up stacks
    cascodes = islands(netlist, take(["xmk1", "xmk2"]))
    stacks = []
    for prefix in ("xklo", "xkhi", "xsuk"):
        stacks += islands(netlist, take(units(netlist, prefix)))

    # pass device with its kl copy, and the kp copy with its master, drains shared in pairs
    mldo = take(units(netlist, "xmldo"))
    mch = take(units(netlist, "xmch"))
    order = [name for group in spread(pairs(mldo), pairs(mch)) for name in group]
    pass_row = islands(netlist, order)
    master = take(["xmpd1"])
    copies = take(units(netlist, "xmpc"))
    kp_row = []
    for size in sorted({netlist[name]["size"] for name in master + copies}, reverse=True):
        same = [name for name in copies if netlist[name]["size"] == size]
        mine = [name for name in master if netlist[name]["size"] == size]
        kp_row += islands(netlist, spread(mine, same) if mine else same)
    take(["xmpd2", "xdls", "xdlo", "xdhi"])
    bias_unit = netlist["xmpd2"]["size"][0]
    bias_row = islands(netlist, ["xmpd2", "xdls"] + take(split(netlist, "xdlo", bias_unit) + split(netlist, "xdhi", bias_unit)))
    replica = islands(netlist, take(units(netlist, "xsrep")))

    # the rest is logic, in schematic order
    mos = [name for name, device in netlist.items() if "fet" in device["model"] and name not in taken]
    n_logic = islands(netlist, [name for name in mos if "nfet" in netlist[name]["model"]])
    p_logic = islands(netlist, [name for name in mos if "pfet" in netlist[name]["model"]])

    n_rows = array_rows + [cascodes, stacks, n_logic]
    p_rows = [p_logic, bias_row, kp_row, pass_row, replica]

    # resistor banks, r1a and r1b interleaved about r0, then the boost string
    strings = {prefix: units(netlist, prefix) for prefix in ("xr1a", "xr1b", "xr0", "xbr")}
    a, b = strings["xr1a"], strings["xr1b"]
    half = len(a) // 2
    bank = []
    for k in range(half):
        bank += [a[k], b[k]]
    bank += strings["xr0"]
    for k in range(half, len(a)):
        bank += [b[k], a[k]]
    heads = {}
    for prefix in ("xr1a", "xr1b", "xr0", "xbr"):
        heads.update(zip(strings[prefix], string_heads(netlist, strings[prefix])))

    # nets that leave their row get a column, as do the near heads of the resistors
    boost = strings["xbr"]
    ends = [ends_of(heads, boost, 0), ends_of(heads, boost, -1)]
    seen = {}
    for rows, rail in ((n_rows, "vss"), (p_rows, "vdd")):
        for row in rows:
            nets = {rail}
            for island in row:
                nets |= set(island["regions"]) | set(island["gates"])
            for net in nets:
                seen[net] = seen.get(net, 0) + 1
    near = {heads[name][0] for name in bank} | {heads[name][side] for name, side in ends}
    assert not near & {heads[name][1] for name in bank}, "a bank end on the far side has no way to its column"
    columns = ["vss", "dly"] + sorted(({net for net, count in seen.items() if count > 1} | near) - {"vss", "dly"})

    # delay capacitor left of the columns, its plate on the vss column
    cap_w, cap_l = netlist["xdlc"]["size"]
    cap_x, cap_y = -cap_w - CAP_EDGE - 1.5, 0.5
    router = Router(cell, columns, 0.0)
    cell.box("capm", cap_x, cap_y, cap_x + cap_w, cap_y + cap_l)
    cell.box("met3", cap_x - CAP_EDGE, cap_y - CAP_EDGE, router.column_x["vss"] + COLUMN / 2, cap_y + cap_l + CAP_EDGE)
    router.column_y["vss"] += [cap_y, cap_y + cap_l]
    straps = 3
    for k in range(straps):
        x = cap_x + 1.0 + k * (cap_w - 3.0) / (straps - 1)
        cell.box("met4", x, cap_y + 0.4, x + 1.0, cap_y + cap_l - 0.4)
        cell.cuts("via3", x, cap_y + 0.4, x + 1.0, cap_y + cap_l - 0.4, 0.1)
    top = cap_y + cap_l
    cell.box("met4", cap_x + 1.0, top - 1.4, cap_x + cap_w - 1.0, top - 0.4)
    dly_x = router.column_x["dly"]
    link = top + CAP_EDGE + 1.5
    cell.box("met4", cap_x + cap_w - 2.0, top - 1.4, cap_x + cap_w - 1.0, link + 0.5)
    cell.box("met4", cap_x + cap_w - 2.0, link - 0.5, dly_x + 0.5, link + 0.5)
    cell.cuts("via3", dly_x - 0.3, link - 0.3, dly_x + 0.3, link + 0.3, 0.05)
    router.column_y["dly"].append(link)

    start = router.column_x[columns[-1]] + 2.0

    # device rows, nmos from the bottom, then one well over the pmos rows
    y = 0.5
    for row in n_rows:
        y, _ = place(cell, router, row, start, y, "n", "vss")
    well = None
    for row in p_rows:
        y, extent = place(cell, router, row, start, y, "p", "vdd")
        well = extent if well is None else [min(well[0], extent[0]), min(well[1], extent[1]), max(well[2], extent[2]), max(well[3], extent[3])]
    cell.box("nwell", well[0] - 0.5, well[1] - 0.5, well[2] + 0.5, well[3] + 0.5)

    # core bank, near heads to the columns, far heads joined beside the bank
    y = -2.5
    centres = {}
    for name in bank:
        width, length = netlist[name]["size"]
        centres[name] = poly_resistor(cell, start, y, width, length)
        y -= pitch(width)
    far = {}
    for name in bank:
        near_net, far_net = heads[name]
        (x, yy), (fx, fy) = centres[name]
        router.via(x, yy)
        router.drop(near_net, x, yy)
        far.setdefault(far_net, []).append((fx, fy))
    for k, (net, points) in enumerate(sorted(far.items())):
        x = points[0][0] + 1.5 + k * JOIN_PITCH
        for fx, fy in points:
            cell.box("met1", fx, fy - 0.2, x + 0.16, fy + 0.2)
            router.via(x, fy)
        ys = [fy for _, fy in points]
        cell.box("met2", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)

    # boost string, neighbours joined at alternate ends
    for name in boost:
        width, length = netlist[name]["size"]
        centres[name] = poly_resistor(cell, start, y, width, length)
        y -= pitch(width)
    for upper, lower in zip(boost, boost[1:]):
        side = 0 if heads[upper][0] in heads[lower] else 1
        (x, y1), (_, y2) = centres[upper][side], centres[lower][side]
        cell.box("met1", x - 0.2, y2 - 0.2, x + 0.2, y1 + 0.2)
    for name, side in ends:
        x, yy = centres[name][side]
        router.via(x, yy)
        router.drop(heads[name][side], x, yy)

    router.columns()
    return cell


def place(cell, router, row, start, y, kind, tap_net):
    """One row of islands and its channel; returns the next row's height and this row's extent."""
    pins, extent = place_row(cell, start, y + 0.75, row, kind, tap_net)
    counts = {}
    for net, _, _ in pins:
        counts[net] = counts.get(net, 0) + 1
    wired = []
    for net, x, pin_y in pins:
        if counts[net] == 1 and net not in router.column_x:
            # stack node, covered so its contacts keep their metal
            width = next(island["size"][0] for island in row if net in island["regions"])
            cell.box("met1", x - 0.145, pin_y, x + 0.145, pin_y + width)
        else:
            wired.append((net, x, pin_y))
    return router.channel(wired, extent[3]) + ROW_GAP, extent
