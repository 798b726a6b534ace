"""The comparator cell: the input pair in common centroid, the tail, loads and mirrors interdigitated, in rows over met2 channels that neighbouring rows share."""

from devices import Cell, chain, contact_column, instances, poly_contact_to_bus, row, via_down, via_up

# layout choices that the schematic does not give
REGION_END = 0.45        # source or drain at a group end
REGION_INNER = 0.5       # source or drain between gates
GROUP_GAP = 1.0
TAP_GAP = 1.0
TAP_HEIGHT = 1.0
TAP_DROP = 0.6           # from the diffusion to the tap strip, clear of the row's implant
PAD_RISE = 0.615         # from the diffusion edge to the gate pad centre
BUS = 0.3
BUS_PITCH = 0.7
CHANNEL_MARGIN = 0.5     # between a channel's outer bus and the diffusion or pads beside it
SPINE = 0.4
SPINE_PITCH = 1.0
STRIP = 0.16             # half width of a met1 strip's via pad
MET1_SPACE = 0.14
SHIFT_STEP = 0.05
SHIFT_TRIES = 200
PORTS = ("vdd", "vss", "en", "vbp", "inp", "inn", "out")

# rows from the bottom: kind, flipped, groups that each share one diffusion, a group
# given with a number starting no further left than that
# A flipped row has its gates below and its sources and drains above. The pair's
# drains meet the load gates in one channel, and the load drains meet the second
# stage's p devices in the next, so p1, p2, o3 and mirror each join one channel to
# its neighbour across a single short row. The p mirror sits over the n taps that
# feed it, and each inverter's two devices face each other across one channel. The
# pair is ABBAABBA with shared sources, and the loads and mirrors are paired about
# their common source.
ROWS = [
    ("p", True, [[f"xmt{k}" for k in range(1, 17)]]),
    ("p", True, [["xmp1a", "xmp2a", "xmp2b", "xmp1b", "xmp1c", "xmp2c", "xmp2d", "xmp1d"]]),
    ("n", True, [["xmq1", "xmq2"], ["xmn3", "xmn4"], ["xmn1", "xmn7"], ["xmq3"], ["xmn2", "xmn8"]]),
    ("p", False, [["xmh"], ["xms1", "xms2"], (11.9, ["xmp11"]), (14.0, ["xmp8", "xmp7"]), (20.4, ["xmp12"]), ["xmen"]]),
    ("n", True, [(11.9, ["xmn11"]), (20.4, ["xmn12"]), ["xmenn"]]),
]


def place(device_of):
    """Groups of each row laid left to right, with the nets of every region and gate."""
    rows = []
    for kind, flipped, groups in ROWS:
        placed, x = [], 0.0
        for names in groups:
            if isinstance(names, tuple):
                x = max(x, names[0])
                names = names[1]
            devices = [device_of[name] for name in names]
            width = devices[0].width
            if any(abs(device.width - width) > 1e-9 for device in devices):
                raise ValueError(f"{names} share a diffusion but differ in width")
            widths = [REGION_END]
            for k, device in enumerate(devices):
                widths += [device.length, REGION_INNER if k < len(devices) - 1 else REGION_END]
            edges = row(x, widths)
            placed.append({"devices": devices, "edges": edges, "width": width, "nets": chain(devices)})
            x = edges[-1] + GROUP_GAP
        tap = placed[-1]["edges"][-1] + TAP_GAP
        tallest = max(group["width"] for group in placed)
        rows.append({"kind": kind, "flipped": flipped, "groups": placed, "tap": tap, "tallest": tallest,
                     "ground": "vdd" if kind == "p" else "vss", "shift": 0.0})
    return rows


def strips(layout_row):
    """Met1 strips that leave the row for its channels: (x, net) below and above the row."""
    sd, gate = [], []
    for group in layout_row["groups"]:
        edges = group["edges"]
        for k, net in enumerate(group["nets"]):
            sd.append(((edges[2 * k] + edges[2 * k + 1]) / 2, net))
        for k, device in enumerate(group["devices"]):
            gate.append(((edges[2 * k + 1] + edges[2 * k + 2]) / 2, device.gate))
    sd.append((layout_row["tap"] + 0.205, layout_row["ground"]))
    shift = layout_row["shift"]
    sd = [(x + shift, net) for x, net in sd]
    gate = [(x + shift, net) for x, net in gate]
    return (gate, sd) if layout_row["flipped"] else (sd, gate)


def tracks(below, above):
    """Nets of a channel in track order: those of the row below only, then both rows', then the row above's, with a supply between p1 and p2."""
    lower = list(dict.fromkeys(net for _, net in below))
    upper = list(dict.fromkeys(net for _, net in above))
    shared = [net for net in lower if net in upper]
    order = [net for net in lower if net not in shared] + shared + [net for net in upper if net not in shared]
    if "p1" in order and "p2" in order and abs(order.index("p1") - order.index("p2")) == 1:
        shield = next((net for net in ("vss", "vdd") if net in order), None)
        if shield:
            order.remove(shield)
            order.insert(max(order.index("p1"), order.index("p2")), shield)
    return order


def clashes(below, above, order):
    """Strips from the two rows that would meet: one from above reaching a lower track than one from below at the same x."""
    reach = 2 * STRIP + MET1_SPACE
    for x_low, net_low in below:
        for x_high, net_high in above:
            gap = abs(x_low - x_high)
            if gap >= reach:
                continue
            if net_low == net_high and gap < 1e-6:
                continue
            if order.index(net_high) <= order.index(net_low):
                return True
    return False


def align(rows):
    """Shifts each row sideways by the least amount that keeps its strips clear of the row below's."""
    for index in range(1, len(rows)):
        below = strips(rows[index - 1])[1]
        for attempt in range(SHIFT_TRIES):
            step = (attempt + 1) // 2 * SHIFT_STEP * (1 if attempt % 2 else -1)
            rows[index]["shift"] = step
            above = strips(rows[index])[0]
            if not clashes(below, above, tracks(below, above)):
                break
        else:
            raise ValueError(f"row {index} clashes with the row below at every shift tried")


def spine_places(channels, reach):
    """One x for each net's met3 spine, inside its buses where they overlap and a pitch clear of other spines."""
    spans = {}
    for bus, ends in zip(channels, reach):
        for net, y in bus.items():
            spans.setdefault(net, []).append((y, min(ends[net]), max(ends[net])))
    chosen = {}
    for net in sorted(spans, key=lambda net: -len(spans[net])):
        if len(spans[net]) < 2:
            continue
        low = max(left for _, left, _ in spans[net])
        high = min(right for _, _, right in spans[net])
        centre = (low + high) / 2
        bottom = min(y for y, _, _ in spans[net])
        top = max(y for y, _, _ in spans[net])
        for attempt in range(SHIFT_TRIES):
            x = round((centre + (attempt + 1) // 2 * SPINE_PITCH / 4 * (1 if attempt % 2 else -1)) / 0.01) * 0.01
            if all(abs(x - other_x) >= SPINE_PITCH or top < other_bottom - 1 or bottom > other_top + 1
                   for other_x, other_bottom, other_top in chosen.values()):
                chosen[net] = (x, bottom, top)
                break
        else:
            raise ValueError(f"no room for the spine of {net}")
    return chosen


def draw():
    device_of = instances("comparator")
    cell = Cell("comparator")
    rows = place(device_of)
    align(rows)

    # channels from the bottom, each shared by the rows below and above it
    sides = [strips(layout_row) for layout_row in rows]
    channels = []
    y = 0.0
    for index in range(len(rows) + 1):
        below = sides[index - 1][1] if index > 0 else []
        above = sides[index][0] if index < len(rows) else []
        order = tracks(below, above)
        if index < len(rows) and not rows[index]["flipped"] and rows[index]["ground"] not in order:
            order.append(rows[index]["ground"])
        if index > 0 and rows[index - 1]["flipped"] and rows[index - 1]["ground"] not in order:
            order.append(rows[index - 1]["ground"])
        channels.append({net: y + BUS / 2 + k * BUS_PITCH for k, net in enumerate(order)})
        if index > 0:
            rows[index - 1]["top"] = y
        y += len(order) * BUS_PITCH
        if index == len(rows):
            break
        layout_row = rows[index]
        layout_row["bottom"] = y
        if layout_row["flipped"]:
            under, over = PAD_RISE + 0.2, layout_row["tallest"] + TAP_DROP + 0.41
        else:
            under, over = TAP_DROP + 0.41, layout_row["tallest"] + PAD_RISE + 0.2
        layout_row["y"] = y + CHANNEL_MARGIN + under
        y = layout_row["y"] + over + CHANNEL_MARGIN

    # devices, their contacts to the source and drain buses and their gates
    reach = [{net: [] for net in bus} for bus in channels]
    for index, layout_row in enumerate(rows):
        base, flipped, shift = layout_row["y"], layout_row["flipped"], layout_row["shift"]
        sd_index, gate_index = (index + 1, index) if flipped else (index, index + 1)
        sd_bus, gate_bus = channels[sd_index], channels[gate_index]
        implant = "psdm" if layout_row["kind"] == "p" else "nsdm"
        for group in layout_row["groups"]:
            edges, width = [edge + shift for edge in group["edges"]], group["width"]
            left, right = edges[0], edges[-1]
            cell.box("diff", left, base, right, base + width)
            for k, net in enumerate(group["nets"]):
                x = (edges[2 * k] + edges[2 * k + 1]) / 2
                bus = sd_bus[net]
                contact_column(cell, x, base, base + width, bus + 0.225 if flipped else bus - 0.225)
                cell.box("met1", x - 0.145, base, x + 0.145, base + width)
                via_down(cell, x, bus)
                reach[sd_index][net].append(x)
            for k, device in enumerate(group["devices"]):
                x1, x2 = edges[2 * k + 1], edges[2 * k + 2]
                x = (x1 + x2) / 2
                if flipped:
                    pad = base - PAD_RISE
                    cell.box("poly", x1, pad, x2, base + width + 0.15)
                else:
                    pad = base + width + PAD_RISE
                    cell.box("poly", x1, base - 0.15, x2, pad)
                poly_contact_to_bus(cell, x, pad, gate_bus[device.gate])
                reach[gate_index][device.gate].append(x)
            cell.box(implant, left - 0.2, base - 0.2, right + 0.2, base + width + 0.2)
            if group["devices"][0].model.endswith("_lvt"):
                cell.box("lvtn", left - 0.25, base - 0.4, right + 0.25, base + width + 0.4)

        # well or substrate tap, a strip beside the row on its source and drain side that turns at its end to the ground bus
        tap, ground = layout_row["tap"] + shift, layout_row["ground"]
        start = layout_row["groups"][0]["edges"][0] + shift
        if flipped:
            floor = base + layout_row["tallest"] + TAP_DROP
            ceiling = floor + 0.41
            low, high = base, ceiling
        else:
            ceiling = base - TAP_DROP
            floor = ceiling - 0.41
            low, high = floor, base + min(TAP_HEIGHT, layout_row["tallest"])
        cell.box("tap", start, floor, tap + 0.41, ceiling)
        cell.box("tap", tap, low, tap + 0.41, high)
        cell.cuts("licon", start, floor, tap, ceiling, 0.12)
        cell.box("li", start, floor, tap + 0.29, ceiling)
        bus = sd_bus[ground]
        contact_column(cell, tap + 0.205, low, high, bus + 0.225 if flipped else bus - 0.225)
        cell.box("met1", tap + 0.06, low, tap + 0.35, high)
        via_down(cell, tap + 0.205, bus)
        reach[sd_index][ground].append(tap + 0.205)
        tap_implant = "nsdm" if layout_row["kind"] == "p" else "psdm"
        cell.box(tap_implant, start - 0.2, floor - 0.2, tap + 0.61, ceiling + 0.2)
        cell.box(tap_implant, tap - 0.2, low - 0.2, tap + 0.61, high + 0.2)

    # met2 buses, joined across channels by met3 spines placed over the devices they serve
    spines = spine_places(channels, reach)
    points = {}
    for bus, ends in zip(channels, reach):
        for net, y in bus.items():
            xs = list(ends[net])
            points.setdefault(net, (xs[0], y))
            if net in spines:
                xs.append(spines[net][0])
                via_up(cell, spines[net][0], y)
            cell.box("met2", min(xs) - 0.3, y - BUS / 2, max(xs) + 0.3, y + BUS / 2)
    for net, (x, bottom, top) in spines.items():
        cell.box("met3", x - SPINE / 2, bottom - 0.3, x + SPINE / 2, top + 0.3)

    # an n-well over each run of p rows, its edges halfway across the channels beside it
    left = min(layout_row["shift"] for layout_row in rows) - 1.0
    for index, layout_row in enumerate(rows):
        if layout_row["kind"] != "p" or (index > 0 and rows[index - 1]["kind"] == "p"):
            continue
        last = index
        while last + 1 < len(rows) and rows[last + 1]["kind"] == "p":
            last += 1
        bottom = (rows[index - 1]["top"] + layout_row["bottom"]) / 2 if index > 0 else layout_row["y"] - 3.0
        top = (rows[last]["top"] + rows[last + 1]["bottom"]) / 2 if last + 1 < len(rows) else rows[last]["top"]
        right = max(rows[k]["tap"] + rows[k]["shift"] for k in range(index, last + 1)) + 1.0
        cell.box("nwell", left, bottom, right, top)

    for port in PORTS:
        x, y = points[port]
        cell.label("met1", port, x, y)
    return cell
