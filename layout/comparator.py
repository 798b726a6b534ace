"""The comparator cell: the input pair in common centroid, the tail, loads and mirrors interdigitated, in rows over met2 channels."""

from devices import Cell, chain, contact_column, instances, poly_contact, row, via_down, via_up

# layout choices that the schematic does not give
REGION_END = 0.45        # source or drain at a group end
REGION_INNER = 0.5       # source or drain between gates
GROUP_GAP = 1.0
TAP_GAP = 1.0
TAP_HEIGHT = 1.0
TAP_DROP = 0.6          # from the diffusion down to the tap strip, clear of the row's implant
PAD_RISE = 0.615         # gate pad centre above the diffusion
BUS = 0.6
BUS_PITCH = 1.2
CHANNEL_MARGIN = 0.9     # between a channel's outer bus and the diffusion or pads beside it
SPINE = 0.6
SPINE_PITCH = 1.2
SPINE_START = -1.5
PORTS = ("vdd", "vss", "en", "vbp", "inp", "inn", "out")

# rows from the bottom, each a list of groups that share one diffusion
# The pair is ABBAABBA with shared sources, and the loads and mirrors are paired
# about their common source, so each matched pair sees the same gradient.
ROWS = [
    ("n", [["xmn7", "xmn1"], ["xmn2", "xmn8"], ["xmn3", "xmn4"]]),
    ("n", [["xmn11"], ["xmn12"], ["xmenn", "xmq3"], ["xmq1", "xmq2"]]),
    ("p", [["xmp11"], ["xmp12"], ["xmen"]]),
    ("p", [["xmp7", "xmp8"], ["xmh"], ["xms1", "xms2"]]),
    ("p", [["xmp1a", "xmp2a", "xmp2b", "xmp1b", "xmp1c", "xmp2c", "xmp2d", "xmp1d"]]),
    ("p", [[f"xmt{k}" for k in range(1, 17)]]),
]

# spines nearest the devices first, so the signal nets get the shortest buses
SPINE_ORDER = ("p1", "p2", "o3", "o4", "out", "mirror", "enb", "en", "tail", "vbp", "vss", "vdd")


def place(device_of):
    """Groups of each row laid left to right, with the nets of every region and gate."""
    rows = []
    for kind, groups in ROWS:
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
        rows.append({"kind": kind, "groups": placed, "tap": tap, "ground": "vdd" if kind == "p" else "vss"})
    return rows


def draw():
    device_of = instances("comparator")
    cell = Cell("comparator")
    rows = place(device_of)

    # channels and rows from the bottom: source and drain buses, the row, then its gate buses
    channels = []
    y = 0.0
    for layout_row in rows:
        sd_nets = []
        for group in layout_row["groups"]:
            sd_nets += [net for net in group["nets"] if net not in sd_nets]
        if layout_row["ground"] not in sd_nets:
            sd_nets.append(layout_row["ground"])
        sd_bus = {net: y + BUS / 2 + k * BUS_PITCH for k, net in enumerate(sd_nets)}
        channels.append(sd_bus)
        layout_row["sd_bus"] = sd_bus
        layout_row["y"] = y + (len(sd_nets) - 1) * BUS_PITCH + BUS + CHANNEL_MARGIN
        tallest = max(group["width"] for group in layout_row["groups"])
        gate_nets = []
        for group in layout_row["groups"]:
            gate_nets += [device.gate for device in group["devices"] if device.gate not in gate_nets]
        bottom = layout_row["y"] + tallest + PAD_RISE + 0.2 + CHANNEL_MARGIN
        gate_bus = {net: bottom + BUS / 2 + k * BUS_PITCH for k, net in enumerate(gate_nets)}
        channels.append(gate_bus)
        layout_row["gate_bus"] = gate_bus
        y = bottom + len(gate_nets) * BUS_PITCH

    # devices, their contacts down to the source and drain buses and their gates up
    reach = [{net: [] for net in channel} for channel in channels]
    for index, layout_row in enumerate(rows):
        base = layout_row["y"]
        below, above = reach[2 * index], reach[2 * index + 1]
        implant = "psdm" if layout_row["kind"] == "p" else "nsdm"
        for group in layout_row["groups"]:
            edges, width = group["edges"], group["width"]
            left, right = edges[0], edges[-1]
            cell.box("diff", left, base, right, base + width)
            for k, net in enumerate(group["nets"]):
                x = (edges[2 * k] + edges[2 * k + 1]) / 2
                bus = layout_row["sd_bus"][net]
                contact_column(cell, x, base, base + width, bus - 0.225)
                via_down(cell, x, bus)
                below[net].append(x)
            pad = base + width + PAD_RISE
            for k, device in enumerate(group["devices"]):
                x1, x2 = edges[2 * k + 1], edges[2 * k + 2]
                x = (x1 + x2) / 2
                cell.box("poly", x1, base - 0.15, x2, pad)
                poly_contact(cell, x, pad, layout_row["gate_bus"][device.gate])
                above[device.gate].append(x)
            cell.box(implant, left - 0.2, base - 0.2, right + 0.2, base + width + 0.2)
            if group["devices"][0].model.endswith("_lvt"):
                cell.box("lvtn", left - 0.25, base - 0.4, right + 0.25, base + width + 0.4)

        # well or substrate tap, a strip under the row that rises at its end to the ground bus
        tap, ground = layout_row["tap"], layout_row["ground"]
        start = layout_row["groups"][0]["edges"][0]
        floor, ceiling = base - TAP_DROP - 0.41, base - TAP_DROP
        height = min(TAP_HEIGHT, max(group["width"] for group in layout_row["groups"]))
        cell.box("tap", start, floor, tap + 0.41, ceiling)
        cell.box("tap", tap, floor, tap + 0.41, base + height)
        cell.cuts("licon", start, floor, tap, ceiling, 0.12)
        cell.box("li", start, floor, tap + 0.29, ceiling)
        bus = layout_row["sd_bus"][ground]
        contact_column(cell, tap + 0.205, floor, base + height, bus - 0.225)
        via_down(cell, tap + 0.205, bus)
        below[ground].append(tap + 0.205)
        tap_implant = "nsdm" if layout_row["kind"] == "p" else "psdm"
        cell.box(tap_implant, start - 0.2, floor - 0.2, tap + 0.61, ceiling + 0.2)
        cell.box(tap_implant, tap - 0.2, floor - 0.2, tap + 0.61, base + height + 0.2)

    # met2 buses, joined across channels by met3 spines on the left
    spanned = {}
    for channel in channels:
        for net in channel:
            spanned[net] = spanned.get(net, 0) + 1
    spine_nets = [net for net in SPINE_ORDER if spanned.get(net, 0) > 1]
    spine_nets += sorted(net for net in spanned if spanned[net] > 1 and net not in spine_nets)
    spine_x = {net: SPINE_START - k * SPINE_PITCH for k, net in enumerate(spine_nets)}
    heights = {net: [] for net in spine_nets}
    points = {}
    for channel, ends in zip(channels, reach):
        for net, bus in channel.items():
            xs = ends[net]
            points.setdefault(net, (xs[0], bus))
            left = spine_x[net] - SPINE / 2 if net in spine_x else min(xs) - 0.3
            cell.box("met2", left, bus - BUS / 2, max(xs) + 0.3, bus + BUS / 2)
            if net in spine_x:
                via_up(cell, spine_x[net], bus)
                heights[net].append(bus)
    for net, x in spine_x.items():
        cell.box("met3", x - SPINE / 2, min(heights[net]) - 0.3, x + SPINE / 2, max(heights[net]) + 0.3)

    # one n-well over every p row, its lower edge halfway across the channel below
    p_rows = [layout_row for layout_row in rows if layout_row["kind"] == "p"]
    last_n = [layout_row for layout_row in rows if layout_row["kind"] == "n"][-1]
    well_bottom = (max(last_n["gate_bus"].values()) + min(p_rows[0]["sd_bus"].values())) / 2
    well_top = p_rows[-1]["y"] + max(group["width"] for group in p_rows[-1]["groups"]) + 1.0
    well_right = max(layout_row["tap"] for layout_row in p_rows) + 1.0
    cell.box("nwell", -1.0, well_bottom, well_right, well_top)

    for port in PORTS:
        x, bus = points[port]
        cell.label("met1", port, x, bus)
    return cell
