"""The timing cell: C1 and C2 in a common-centroid array with dummies, the steering pair and the discharge switches."""

from devices import Cell, contact_column, gate_pad, row, sizes, via_down

# layout choices that the schematic does not give
CAP_GAP = 2.0            # between capm units
TRACK = 0.5              # width of each top-plate track
ROUTE = 1.0              # width of the met4 buses and side routes
REGION_END = 0.45        # source or drain at a row end
REGION_INNER = 0.5       # source or drain between gates
BUS = 0.6                # met2 bus width
BUS_PITCH = 1.2
SIDE = -6.5              # left edge of the side routes


def draw():
    size = sizes("timing")
    cell = Cell("timing")

    # capacitor array, rows ABBA over BAAB inside a ring of dummies
    across, along = size["xc1a"]
    pitch_x, pitch_y = across + CAP_GAP, along + CAP_GAP
    width = 6 * pitch_x - CAP_GAP
    height = 4 * pitch_y - CAP_GAP
    pattern = {2: "ABBA", 1: "BAAB"}
    cell.box("met3", -1.5, -1.0, width + 1.5, height + 1.0)
    for r in range(4):
        for c in range(6):
            x, y = c * pitch_x, r * pitch_y
            cell.box("capm", x, y, x + across, y + along)
            if r in pattern and 1 <= c <= 4:
                net = pattern[r][c - 1]
                track = x + 1.0 if net == "A" else x + across - 1.0 - TRACK
                cell.cuts("via3", track, y, track + TRACK, y + along, 0.2)
            elif c in (0, 5):
                middle = y + along / 2
                cell.box("met4", x + 2.0, y + 2.0, x + across - 2.0, y + along - 2.0)
                cell.cuts("via3", x + 2.0, y + 2.0, x + across - 2.0, y + along - 2.0, 0.1)
                edge = -0.64 if c == 0 else width + 0.64
                outer = edge - 0.2 if c == 0 else edge + 0.2
                cell.box("met4", outer, middle - 1.0, x + across / 2, middle + 1.0)
                cell.cuts("via3", edge - 0.1, middle - 1.0, edge + 0.1, middle + 1.0, 0.1)
            else:
                # top and bottom dummies tie to the plate in the gap nearer the centre
                inner = y + along + CAP_GAP / 2 if r == 0 else y - CAP_GAP / 2
                reach = inner + 0.3 if r == 0 else inner - 0.3
                cell.box("met4", x + 4.5, y + 2.0, x + across - 4.5, y + along - 2.0)
                cell.cuts("via3", x + 4.5, y + 2.0, x + across - 4.5, y + along - 2.0, 0.1)
                cell.box("met4", x + 4.5, reach, x + across - 4.5, y + along / 2)
                cell.cuts("via3", x + 4.5, inner - 0.1, x + across - 4.5, inner + 0.1, 0.1)

    # top-plate tracks, c1 to the bus above and c2 to the bus below
    # Both buses and both side routes have the same length, so the wiring loads c1 and c2 alike.
    reach = 4 * pitch_x + across - 1.0
    for c in range(1, 5):
        x = c * pitch_x
        cell.box("met4", x + 1.0, 0.0, x + 1.0 + TRACK, height + 1.0)
        cell.box("met4", x + across - 1.0 - TRACK, -1.0, x + across - 1.0, height)
    cell.box("met4", SIDE, height + 1.0, reach, height + 1.0 + ROUTE)
    cell.box("met4", SIDE, -1.0 - ROUTE, reach, -1.0)

    # met2 buses under the devices, level with the middle of the array
    top = height / 2 + 1.5 * BUS_PITCH
    bus = {"vc1": top, "ich": top - BUS_PITCH, "vss": top - 2 * BUS_PITCH, "vc2": top - 3 * BUS_PITCH}

    # steering pair, ABBA, in an n-well of its own
    steer_w, steer_l = size["xms1"]
    finger = round(steer_w / 2 / 0.005) * 0.005
    order = "ABBA"
    drains = {"A": "vc1", "B": "vc2"}
    nets = [drains[order[0]]]
    for device in order:
        nets.append("ich" if nets[-1] != "ich" else drains[device])
    xp, yp = SIDE - 14.0, top + 2.0
    widths = [REGION_END]
    for i in range(len(order)):
        widths += [steer_l, REGION_INNER if i < len(order) - 1 else REGION_END]
    edges = row(xp, widths)
    right = edges[-1]
    cell.box("diff", xp, yp, right, yp + finger)
    for k, net in enumerate(nets):
        x = (edges[2 * k] + edges[2 * k + 1]) / 2
        contact_column(cell, x, yp, yp + finger, bus[net] - 0.225)
        via_down(cell, x, bus[net])
        if net != "ich" and k < 3:
            cell.label("met1", net, x, yp + finger / 2)
    bar_b = yp + finger + 0.45
    bar_a = bar_b + 0.33 + 0.3
    fingers = {"A": [], "B": []}
    for i, device in enumerate(order):
        fingers[device].append((edges[2 * i + 1], edges[2 * i + 2]))
    for device, bar in (("A", bar_a), ("B", bar_b)):
        for left_edge, right_edge in fingers[device]:
            cell.box("poly", left_edge, yp - 0.15, right_edge, bar + 0.33)
    a_pad = (edges[0] + edges[1]) / 2
    b_pad = (edges[4] + edges[5]) / 2
    cell.box("poly", a_pad - 0.165, bar_a, fingers["A"][-1][1], bar_a + 0.33)
    cell.box("poly", fingers["B"][0][0], bar_b, fingers["B"][-1][1], bar_b + 0.33)
    gate_pad(cell, a_pad, bar_a + 0.165, "phib")
    gate_pad(cell, b_pad, bar_b + 0.165, "phi")
    well_tap = right + 0.5
    cell.box("tap", well_tap, yp, well_tap + 0.41, yp + finger)
    contact_column(cell, well_tap + 0.205, yp, yp + finger, bus["ich"] - 0.225)
    via_down(cell, well_tap + 0.205, bus["ich"])
    cell.label("met1", "ich", well_tap + 0.205, yp + finger / 2)
    cell.box("psdm", xp - 0.2, yp - 0.2, right + 0.25, yp + finger + 0.2)
    cell.box("nsdm", right + 0.25, yp - 0.2, well_tap + 0.61, yp + finger + 0.2)
    cell.box("lvtn", xp - 0.25, yp - 0.4, right + 0.25, yp + finger + 0.4)
    cell.box("nwell", xp - 0.4, yp - 0.4, well_tap + 0.71, yp + finger + 0.4)

    # discharge switches, sharing their source
    dis_w, dis_l = size["xmd1"]
    xn, yn = well_tap + 3.5, top + 2.5
    edges = row(xn, [REGION_END, dis_l, REGION_INNER, dis_l, REGION_END])
    right = edges[-1]
    cell.box("diff", xn, yn, right, yn + dis_w)
    for k, net in enumerate(("vc1", "vss", "vc2")):
        x = (edges[2 * k] + edges[2 * k + 1]) / 2
        contact_column(cell, x, yn, yn + dis_w, bus[net] - 0.225)
        via_down(cell, x, bus[net])
    bar = yn + dis_w + 0.45
    for k, port in ((1, "dis1"), (3, "dis2")):
        cell.box("poly", edges[k], yn - 0.15, edges[k + 1], bar + 0.33)
        pad = (edges[k - 1] + edges[k]) / 2 if k == 1 else (edges[k + 1] + edges[k + 2]) / 2
        cell.box("poly", min(pad - 0.165, edges[k]), bar, max(pad + 0.165, edges[k + 1]), bar + 0.33)
        gate_pad(cell, pad, bar + 0.165, port)
    body_tap = right + 0.5
    cell.box("tap", body_tap, yn, body_tap + 0.41, yn + dis_w)
    contact_column(cell, body_tap + 0.205, yn, yn + dis_w, bus["vss"] - 0.225)
    via_down(cell, body_tap + 0.205, bus["vss"])
    cell.label("met1", "vss", body_tap + 0.205, yn + dis_w / 2)
    cell.box("nsdm", xn - 0.2, yn - 0.2, right + 0.25, yn + dis_w + 0.2)
    cell.box("psdm", right + 0.25, yn - 0.2, body_tap + 0.61, yn + dis_w + 0.2)

    # buses, the side routes and their stacks down to met2, and the plate's tie
    ends = {"vc1": (xp, SIDE + ROUTE), "vc2": (xp, SIDE + ROUTE), "ich": (xp, well_tap + 0.6), "vss": (xn, -0.6)}
    for net, (x1, x2) in ends.items():
        cell.box("met2", x1, bus[net] - BUS / 2, x2, bus[net] + BUS / 2)
    cell.box("met4", SIDE, bus["vc1"] - 0.6, SIDE + ROUTE, height + 1.0 + ROUTE)
    cell.box("met4", SIDE, -1.0 - ROUTE, SIDE + ROUTE, bus["vc2"] + 0.6)
    for net in ("vc1", "vc2"):
        y = bus[net]
        cell.box("met3", SIDE, y - 0.6, SIDE + ROUTE, y + 0.6)
        cell.cuts("via3", SIDE, y - 0.6, SIDE + ROUTE, y + 0.6, 0.1)
        cell.box("met2", SIDE, y - 0.6, SIDE + ROUTE, y + 0.6)
        cell.cuts("via2", SIDE, y - 0.6, SIDE + ROUTE, y + 0.6, 0.1)
    y = bus["vss"]
    cell.box("met2", -1.5, y - 0.6, -0.6, y + 0.6)
    cell.cuts("via2", -1.5, y - 0.6, -0.6, y + 0.6, 0.1)
    return cell
