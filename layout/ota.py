"""The ota cell: device rows with met2 channels above them, met3 columns joining the channels, the Miller capacitor and the resistor bank."""

from devices import Cell, finger_row, poly_resistor, sizes, tap

# layout choices that the schematic does not give
PORTS = ["vdd", "vss", "en", "vbp", "inp", "inn", "out"]
COLUMNS = ["out", "vdd", "vss", "en", "enb", "foot", "feed", "knee", "mirror", "gate2", "tail", "floor", "hold"]
ISLAND_GAP = 2.0         # between the extents of neighbouring islands
TRACK = 0.4              # met2 track width
TRACK_PITCH = 0.7
COLUMN = 0.6             # met3 column width
COLUMN_PITCH = 1.2
RESISTOR_PITCH = 2.2
CAP_EDGE = 0.5           # met3 plate beyond capm


class Router:
    def __init__(self, cell, first_column):
        self.cell = cell
        self.column_x = {net: first_column + k * COLUMN_PITCH for k, net in enumerate(COLUMNS)}
        self.column_y = {net: [] for net in COLUMNS}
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
        """Tracks above a row, one a net, with a met1 strip up from every pin."""
        nets = sorted({net for net, _, _ in pins}, key=lambda net: (net not in COLUMNS, net))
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
            if net in COLUMNS:
                self.drop(net, max(xs), level[net])
                xs.append(self.column_x[net])
            self.cell.box("met2", min(xs) - 0.3, level[net] - TRACK / 2, max(xs) + 0.3, level[net] + TRACK / 2)
        return floor + 0.3 + len(nets) * TRACK_PITCH

    def columns(self):
        for net, ys in self.column_y.items():
            if ys:
                x = self.column_x[net]
                self.cell.box("met3", x - COLUMN / 2, min(ys) - 0.3, x + COLUMN / 2, max(ys) + 0.3)


def place_row(cell, x, y0, islands, kind, tap_net):
    """Islands side by side between two taps; returns the pins and the extent."""
    implant, tap_implant = ("psdm", "nsdm") if kind == "p" else ("nsdm", "psdm")
    height = islands[0]["size"][0]
    pins, extents = [], []
    tap_x, tap_y = tap(cell, x, y0, height, tap_implant)
    pins.append((tap_net, tap_x, tap_y))
    extents.append([tap_x - 0.4, y0 - 0.13, tap_x + 0.4, y0 + height + 0.13])
    x += 0.41 + ISLAND_GAP
    for island in islands:
        width, length = island["size"]
        found, extent = finger_row(cell, x + 0.8, y0, width, length, island["regions"], island["gates"], island.get("top", ()))
        right = extent[2]
        pins += found
        extents.append(extent)
        diff = [p for p in found if abs(p[2] - y0) < 1e-9]
        first, last = diff[0][1], diff[-1][1]
        cell.box(implant, first - 0.6, y0 - 0.13, last + 0.6, y0 + width + 0.13)
        if island.get("lvt"):
            cell.box("lvtn", first - 0.6, y0 - 0.3, last + 0.6, y0 + width + 0.3)
        x = right + ISLAND_GAP
    tap_x, tap_y = tap(cell, x, y0, height, tap_implant)
    pins.append((tap_net, tap_x, tap_y))
    extents.append([tap_x - 0.4, y0 - 0.13, tap_x + 0.4, y0 + height + 0.13])

    # a tap strip under the whole row joins the end taps and keeps every diffusion within reach of a tap
    first_tap = extents[0][0] + 0.195
    cell.box("tap", first_tap, y0 - 1.6, x + 0.41, y0 - 1.19)
    cell.box(tap_implant, first_tap - 0.13, y0 - 1.73, x + 0.54, y0 - 1.06)
    cell.cuts("licon", first_tap, y0 - 1.6, x + 0.41, y0 - 1.19, 0.12)
    cell.box("li", first_tap, y0 - 1.48, x + 0.41, y0 - 1.31)
    extents.append([first_tap - 0.13, y0 - 1.73, x + 0.54, y0 - 1.06])
    extent = [min(e[0] for e in extents), min(e[1] for e in extents), max(e[2] for e in extents), max(e[3] for e in extents)]
    return pins, extent


def draw():
    size = sizes("ota")
    cell = Cell("ota")

    # miller capacitor, out on the met3 plate and zero on the top plate
    cap_w, cap_l = size["xcc"]
    cap_x, cap_y = 0.5, 1.5
    router = Router(cell, cap_x + cap_w + CAP_EDGE + 1.0)
    out_column = router.column_x["out"]
    cell.box("capm", cap_x, cap_y, cap_x + cap_w, cap_y + cap_l)
    cell.box("met3", cap_x - CAP_EDGE, cap_y - CAP_EDGE, out_column + COLUMN / 2, cap_y + cap_l + CAP_EDGE)
    router.column_y["out"] += [cap_y, cap_y + cap_l]

    # Magic counts met4 over the plate as wiring on top of the capacitor itself, so the top plate
    # is reached through a few narrow straps rather than a full sheet of met4.
    straps = 4
    for k in range(straps):
        x = cap_x + 1.0 + k * (cap_w - 3.0) / (straps - 1)
        cell.box("met4", x, cap_y + 0.4, x + 1.0, cap_y + cap_l - 0.4)
        cell.cuts("via3", x, cap_y + 0.4, x + 1.0, cap_y + cap_l - 0.4, 0.1)
    cell.box("met4", cap_x + 1.0, cap_y + 0.4, cap_x + cap_w - 1.0, cap_y + 1.4)

    # resistor bank below, xrz nearest the capacitor, then the floor string
    bank_x = 0.5
    heads = {}
    for k, name in enumerate(["xrz"] + [f"xr{i}" for i in range(1, 9)]):
        width, length = size[name]
        heads[name] = poly_resistor(cell, bank_x, -2.5 - k * RESISTOR_PITCH, width, length)

    # zero from the xrz head up to the top plate
    (zx, zy), _ = heads["xrz"]
    router.via(zx, zy)
    cell.box("met2", zx - 0.3, zy - 0.3, zx + 0.3, zy + 0.3)
    cell.box("via2", zx - 0.1, zy - 0.1, zx + 0.1, zy + 0.1)
    cell.box("met3", zx - 0.3, zy - 0.3, zx + 0.3, zy + 0.3)
    cell.box("via3", zx - 0.1, zy - 0.1, zx + 0.1, zy + 0.1)
    cell.box("met4", zx - 0.3, zy - 0.3, zx + 0.3, cap_y + 2.0)

    # string joins alternate between the right and left heads
    for upper, lower, side in (("xr1", "xr2", 1), ("xr2", "xr3", 0), ("xr3", "xr4", 1), ("xr4", "xr5", 0),
                               ("xr5", "xr6", 1), ("xr6", "xr7", 0), ("xr7", "xr8", 1)):
        (x, y1), (_, y2) = heads[upper][side], heads[lower][side]
        cell.box("met1", x - 0.2, y2 - 0.2, x + 0.2, y1 + 0.2)
    for name, side, net in (("xr1", 0, "floor"), ("xr2", 0, "hold"), ("xr8", 0, "feed"), ("xrz", 1, "gate2")):
        x, y = heads[name][side]
        router.via(x, y)
        router.drop(net, x, y)

    start = router.column_x[COLUMNS[-1]] + 2.0
    y = 0.5

    # enable switches and the hold replica foot
    small = [
        {"size": size["xm8"], "regions": ["foot", "vss"], "gates": ["en"], "top": ["en"]},
        {"size": size["xm13"], "regions": ["feed", "vss"], "gates": ["en"], "top": ["en"]},
        {"size": size["xm19"], "regions": ["enb", "vss"], "gates": ["en"], "top": ["en"]},
        {"size": size["xm16"], "regions": ["vss", "rest"], "gates": ["enb"], "top": ["enb"]},
        {"size": size["xm15"], "regions": ["rest", "knee"], "gates": ["knee"], "top": ["knee"], "lvt": True},
    ]
    pins, extent = place_row(cell, start, y, small, "n", "vss")
    y = router.channel(pins, extent[3]) + 2.5

    # mirror between the halves of the second stage
    stage = {"size": size["xm6a"], "regions": ["foot", "out", "foot"], "gates": ["gate2", "gate2"], "top": ["gate2"], "lvt": True}
    mirror = {"size": size["xm3"], "regions": ["mirror", "foot", "gate2"], "gates": ["mirror", "mirror"], "lvt": True}
    pins, extent = place_row(cell, start, y + 0.75, [stage, mirror, stage], "n", "vss")
    y = router.channel(pins, extent[3]) + 2.5

    # input pair ABBA, inp fingers to the bar above and inn fingers to the bar below
    pair_w, pair_l = size["xm1a"]
    pair = {"size": (pair_w / 2, pair_l), "lvt": True, "top": ["inp"],
            "regions": ["tail", "gate2", "tail", "mirror", "tail", "mirror", "tail", "gate2", "tail"],
            "gates": ["inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp"]}
    pins, extent = place_row(cell, start, y + 0.75, [pair], "p", "vdd")
    well = list(extent)
    y = router.channel(pins, extent[3]) + 2.5

    # vbp sources, xm7 and xm5 in pairs 7 5 7 7 5 7
    drains = ["out", "tail", "out", "out", "tail", "out"]
    regions = ["vdd"]
    for drain in drains:
        regions += [drain, "vdd"]
    sources = {"size": size["xm5a"], "regions": regions, "gates": ["vbp"] * 12, "top": ["vbp"], "lvt": True}
    pins, extent = place_row(cell, start, y, [sources], "p", "vdd")
    y = router.channel(pins, extent[3]) + 2.5

    # bias floor and the enable pfets
    floor = [
        {"size": size["xm9"], "regions": ["vdd", "floor"], "gates": ["floor"], "top": ["floor"], "lvt": True},
        {"size": size["xm10"], "regions": ["vdd", "tail"], "gates": ["floor"], "top": ["floor"], "lvt": True},
        {"size": size["xm11"], "regions": ["vdd", "out"], "gates": ["floor"], "top": ["floor"], "lvt": True},
        {"size": size["xm12"], "regions": ["vdd", "floor"], "gates": ["en"], "top": ["en"]},
        {"size": size["xm18"], "regions": ["vdd", "enb"], "gates": ["en"], "top": ["en"]},
        {"size": size["xm17"], "regions": ["hold", "gate2"], "gates": ["en"], "top": ["en"]},
    ]
    pins, extent = place_row(cell, start, y, floor, "p", "vdd")
    well = [min(well[0], extent[0]), well[1], max(well[2], extent[2]), extent[3]]
    cell.box("nwell", well[0] - 0.5, well[1] - 0.5, well[2] + 0.5, well[3] + 0.5)
    y = max(router.channel(pins, extent[3]), well[3] + 0.5) + 2.0

    # hold replica pfet in a well of its own on hold
    replica = [{"size": size["xm14"], "regions": ["hold", "knee"], "gates": ["knee"], "top": ["knee"]}]
    pins, extent = place_row(cell, start, y, replica, "p", "hold")
    cell.box("nwell", extent[0] - 0.5, extent[1] - 0.5, extent[2] + 0.5, extent[3] + 0.5)
    router.channel(pins, extent[3] + 0.5)

    router.columns()
    return cell
