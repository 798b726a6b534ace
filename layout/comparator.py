"""The comparator cell: the input pair in common centroid, the tail, loads and mirrors interdigitated, in rows over met2 channels."""

from devices import Cell, chain, contact_column, instances, poly_contact, row, via_down, via_up

# layout choices that the schematic does not give
REGION_END = 0.45        # source or drain at a group end
REGION_INNER = 0.5       # source or drain between gates
GROUP_GAP = 1.0
TAP_GAP = 1.0
TAP_HEIGHT = 1.0
TAP_DROP = 0.6           # from the diffusion to the tap strip, clear of the row's implant
PAD_RISE = 0.615         # from the diffusion edge to the gate pad centre
BUS = 0.6
BUS_PITCH = 1.2
CHANNEL_MARGIN = 0.9     # between a channel's outer bus and the diffusion or pads beside it
SPINE = 0.6
SPINE_PITCH = 1.2
SPINE_START = -1.5
PORTS = ("vdd", "vss", "en", "vbp", "inp", "inn", "out")

# rows from the bottom: kind, flipped, groups that each share one diffusion
# A flipped row has its gates below and its sources and drains above, so the pair's
# drains, the loads and the second stage sit in neighbouring channels and p1, p2
# and o3 stay short. The pair is ABBAABBA with shared sources, and the loads and
# mirrors are paired about their common source.
ROWS = [
    ("p", False, [[f"xmt{k}" for k in range(1, 17)]]),
    ("p", True, [["xmp1a", "xmp2a", "xmp2b", "xmp1b", "xmp1c", "xmp2c", "xmp2d", "xmp1d"], ["xms1", "xms2"], ["xmh"]]),
    ("n", True, [["xmn7", "xmn1"], ["xmn2", "xmn8"], ["xmn3", "xmn4"], ["xmq1", "xmq2"]]),
    ("n", False, [["xmn11"], ["xmn12"], ["xmenn", "xmq3"]]),
    ("p", False, [["xmp7", "xmp8"], ["xmp11"], ["xmp12"], ["xmen"]]),
]

# spines nearest the devices first; a ground spine between p1 and p2 keeps them apart
SPINE_ORDER = ("p1", "vss", "p2", "o3", "o4", "mirror", "out", "enb", "en", "tail", "vbp", "vdd")


def bus_order(nets):
    """p1 and p2 at the two ends of a channel, so that they never run side by side."""
    return sorted(nets, key=lambda net: {"p1": 0, "p2": 2}.get(net, 1))


def place(device_of):
    """Groups of each row laid left to right, with the nets of every region and gate."""
    rows = []
    for kind, flipped, groups in ROWS:
        placed, x = [], 0.0
        for names in groups:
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
                     "ground": "vdd" if kind == "p" else "vss"})
    return rows


def channel(nets, y):
    return {net: y + BUS / 2 + k * BUS_PITCH for k, net in enumerate(bus_order(nets))}


def draw():
    device_of = instances("comparator")
    cell = Cell("comparator")
    rows = place(device_of)

    # channels and rows from the bottom, each row between its two channels
    channels = []
    y = 0.0
    for layout_row in rows:
        sd_nets, gate_nets = [], []
        for group in layout_row["groups"]:
            sd_nets += group["nets"]
            gate_nets += [device.gate for device in group["devices"]]
        sd_nets, gate_nets = list(dict.fromkeys(sd_nets)), list(dict.fromkeys(gate_nets))
        if layout_row["ground"] not in sd_nets:
            sd_nets.append(layout_row["ground"])
        if layout_row["flipped"]:
            first, second = "gate", "sd"
            under, over = PAD_RISE + 0.2, layout_row["tallest"] + TAP_DROP + 0.41
        else:
            first, second = "sd", "gate"
            under, over = TAP_DROP + 0.41, layout_row["tallest"] + PAD_RISE + 0.2
        nets = {"sd": sd_nets, "gate": gate_nets}
        layout_row[first] = channel(nets[first], y)
        layout_row["y"] = y + len(nets[first]) * BUS_PITCH + CHANNEL_MARGIN + under
        layout_row["bottom"] = y + len(nets[first]) * BUS_PITCH
        y = layout_row["y"] + over + CHANNEL_MARGIN
        layout_row[second] = channel(nets[second], y)
        layout_row["top"] = y
        y += len(nets[second]) * BUS_PITCH
        channels += [layout_row[first], layout_row[second]]

    # devices, their contacts to the source and drain buses and their gates
    reach = [{net: [] for net in bus} for bus in channels]
    for index, layout_row in enumerate(rows):
        base, flipped = layout_row["y"], layout_row["flipped"]
        sd_reach = reach[2 * index + 1] if flipped else reach[2 * index]
        gate_reach = reach[2 * index] if flipped else reach[2 * index + 1]
        implant = "psdm" if layout_row["kind"] == "p" else "nsdm"
        for group in layout_row["groups"]:
            edges, width = group["edges"], group["width"]
            left, right = edges[0], edges[-1]
            cell.box("diff", left, base, right, base + width)
            for k, net in enumerate(group["nets"]):
                x = (edges[2 * k] + edges[2 * k + 1]) / 2
                bus = layout_row["sd"][net]
                contact_column(cell, x, base, base + width, bus + 0.225 if flipped else bus - 0.225)
                cell.box("met1", x - 0.145, base, x + 0.145, base + width)
                via_down(cell, x, bus)
                sd_reach[net].append(x)
            for k, device in enumerate(group["devices"]):
                x1, x2 = edges[2 * k + 1], edges[2 * k + 2]
                x = (x1 + x2) / 2
                if flipped:
                    pad = base - PAD_RISE
                    cell.box("poly", x1, pad, x2, base + width + 0.15)
                else:
                    pad = base + width + PAD_RISE
                    cell.box("poly", x1, base - 0.15, x2, pad)
                poly_contact(cell, x, pad, layout_row["gate"][device.gate])
                gate_reach[device.gate].append(x)
            cell.box(implant, left - 0.2, base - 0.2, right + 0.2, base + width + 0.2)
            if group["devices"][0].model.endswith("_lvt"):
                cell.box("lvtn", left - 0.25, base - 0.4, right + 0.25, base + width + 0.4)

        # well or substrate tap, a strip beside the row on its source and drain side that turns at its end to the ground bus
        tap, ground = layout_row["tap"], layout_row["ground"]
        start = layout_row["groups"][0]["edges"][0]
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
        bus = layout_row["sd"][ground]
        contact_column(cell, tap + 0.205, low, high, bus + 0.225 if flipped else bus - 0.225)
        cell.box("met1", tap + 0.06, low, tap + 0.35, high)
        via_down(cell, tap + 0.205, bus)
        sd_reach[ground].append(tap + 0.205)
        tap_implant = "nsdm" if layout_row["kind"] == "p" else "psdm"
        cell.box(tap_implant, start - 0.2, floor - 0.2, tap + 0.61, ceiling + 0.2)
        cell.box(tap_implant, tap - 0.2, low - 0.2, tap + 0.61, high + 0.2)

    # met2 buses, joined across channels by met3 spines on the left
    spanned = {}
    for bus in channels:
        for net in bus:
            spanned[net] = spanned.get(net, 0) + 1
    spine_nets = [net for net in SPINE_ORDER if spanned.get(net, 0) > 1]
    spine_nets += sorted(net for net in spanned if spanned[net] > 1 and net not in spine_nets)
    spine_x = {net: SPINE_START - k * SPINE_PITCH for k, net in enumerate(spine_nets)}
    heights = {net: [] for net in spine_nets}
    points = {}
    for bus, ends in zip(channels, reach):
        for net, y in bus.items():
            xs = ends[net]
            points.setdefault(net, (xs[0], y))
            left = spine_x[net] - SPINE / 2 if net in spine_x else min(xs) - 0.3
            cell.box("met2", left, y - BUS / 2, max(xs) + 0.3, y + BUS / 2)
            if net in spine_x:
                via_up(cell, spine_x[net], y)
                heights[net].append(y)
    for net, x in spine_x.items():
        cell.box("met3", x - SPINE / 2, min(heights[net]) - 0.3, x + SPINE / 2, max(heights[net]) + 0.3)

    # an n-well over each run of p rows, its edges halfway across the channels beside it
    for index, layout_row in enumerate(rows):
        if layout_row["kind"] != "p" or (index > 0 and rows[index - 1]["kind"] == "p"):
            continue
        last = index
        while last + 1 < len(rows) and rows[last + 1]["kind"] == "p":
            last += 1
        bottom = (rows[index - 1]["top"] + layout_row["bottom"]) / 2 if index > 0 else layout_row["y"] - 3.0
        top = (rows[last]["top"] + rows[last + 1]["bottom"]) / 2 if last + 1 < len(rows) else rows[last]["top"]
        right = max(rows[k]["tap"] for k in range(index, last + 1)) + 1.0
        cell.box("nwell", -1.0, bottom, right, top)

    for port in PORTS:
        x, y = points[port]
        cell.label("met1", port, x, y)
    return cell
