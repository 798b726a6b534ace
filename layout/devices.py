"""SKY130 layers, cut rules and the device pieces that the drawn cells share."""

import pathlib
import re

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44), "poly": (66, 20), "npc": (95, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "polyres": (66, 13), "rpm": (86, 20),
}
LABELS = {"met1": (68, 5)}

# cut size and spacing
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17),
    "via2": (0.2, 0.2), "via3": (0.2, 0.2),
}


def sizes(cell):
    """Width and length of each instance in the cell's schematic, in um."""
    found = {}
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x"):
            values = dict(re.findall(r"(\w+)=([\d.eE+-]+)", " ".join(words)))
            found[words[0].lower()] = (float(values["w"]), float(values["l"]))
    return found


def snap(value):
    return round(value / 0.005) * 5


class Cell:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(snap(x1), snap(y1), snap(x2), snap(y2)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(text, snap(x), snap(y)))

    def cuts(self, layer, x1, y1, x2, y2, margin=0.0):
        """An array of cuts centred in a box, each at least margin inside it."""
        size, space = CUTS[layer]
        pitch = size + space
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = max(1, int((x2 - x1 - 2 * margin + space) / pitch + 1e-9))
        rows = max(1, int((y2 - y1 - 2 * margin + space) / pitch + 1e-9))
        left = (x1 + x2) / 2 - (columns * pitch - space) / 2
        bottom = (y1 + y2) / 2 - (rows * pitch - space) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                self.box(layer, x, y, x + size, y + size)

    def save(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def contact_column(cell, x, y1, y2, bottom):
    """licon on diff, tap or poly, with li, mcon and a met1 strip over it, centred at x."""
    half = 0.085
    cell.cuts("licon", x - half, y1, x + half, y2, 0.1)
    cell.box("li", x - half, y1, x + half, y2)
    cell.cuts("mcon", x - half, y1, x + half, y2, 0.06)
    cell.box("met1", x - 0.145, y2, x + 0.145, bottom)


def via_down(cell, x, y):
    """met1 to a met2 bus at height y."""
    cell.box("met1", x - 0.16, y - 0.225, x + 0.16, y + 0.225)
    cell.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def gate_pad(cell, x, y, port):
    """Poly pad with its contact, li and a met1 pad that carries the port's label."""
    cell.box("poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    cell.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    cell.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    cell.box("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    cell.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    cell.box("met1", x - 0.2, y - 0.2, x + 0.2, y + 0.8)
    cell.label("met1", port, x, y + 0.5)


def row(x0, widths):
    """Left edges of the alternating regions and gates of a finger row."""
    edges = [x0]
    for width in widths:
        edges.append(edges[-1] + width)
    return edges


def contact_stack(cell, x, y1, y2):
    """licon, li and mcon over a source, drain or tap region centred at x."""
    half = 0.085
    cell.cuts("licon", x - half, y1, x + half, y2, 0.1)
    cell.box("li", x - half, y1, x + half, y2)
    cell.cuts("mcon", x - half, y1, x + half, y2, 0.06)


def poly_contact(cell, x, y):
    """Poly pad with its contact, li and a met1 pad."""
    cell.box("poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    cell.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    cell.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    cell.box("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    cell.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    cell.box("met1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def finger_row(cell, x0, y0, width, length, regions, gates, top=(), end=0.45, inner=0.5):
    """Fingers on one diffusion, regions and gates named by net from the left.

    Fingers whose net is in top join a poly bar above the diffusion with its contact
    at the right end, the others a bar below with its contact at the left end.
    Returns the pins (net, x, y) from which met1 may rise, and the extent.
    """
    widths = [end]
    for i in range(len(gates)):
        widths += [length, inner if i < len(gates) - 1 else end]
    edges = row(x0, widths)
    right = edges[-1]
    upper = y0 + width
    cell.box("diff", x0, y0, right, upper)
    pins = []
    for k, net in enumerate(regions):
        x = (edges[2 * k] + edges[2 * k + 1]) / 2
        contact_stack(cell, x, y0, upper)
        pins.append((net, x, y0))

    high = upper + 0.38
    low = y0 - 0.38 - 0.33
    up = [i for i, net in enumerate(gates) if net in top]
    down = [i for i, net in enumerate(gates) if net not in top]
    for i in range(len(gates)):
        left_edge, right_edge = edges[2 * i + 1], edges[2 * i + 2]
        if i in up:
            cell.box("poly", left_edge, y0 - 0.13, right_edge, high + 0.33)
        else:
            cell.box("poly", left_edge, low, right_edge, upper + 0.13)
    extent = [x0, y0 - 0.13, right, upper + 0.13]
    if up:
        pad = right + 0.6
        cell.box("poly", edges[2 * up[0] + 1], high, pad + 0.165, high + 0.33)
        poly_contact(cell, pad, high + 0.165)
        pins.append((gates[up[0]], pad, high + 0.165))
        extent[2], extent[3] = pad + 0.2, high + 0.365
    if down:
        pad = x0 - 0.6
        cell.box("poly", pad - 0.165, low, edges[2 * down[-1] + 2], low + 0.33)
        poly_contact(cell, pad, low + 0.165)
        pins.append((gates[down[0]], pad, low + 0.165))
        extent[0], extent[1] = pad - 0.2, low - 0.035
    return pins, extent


def tap(cell, x, y0, height, implant):
    """A well or substrate tap column with its implant; returns its pin's x and y."""
    cell.box("tap", x, y0, x + 0.41, y0 + height)
    cell.box(implant, x - 0.13, y0 - 0.13, x + 0.54, y0 + height + 0.13)
    contact_stack(cell, x + 0.205, y0, y0 + height)
    return x + 0.205, y0


def poly_resistor(cell, x0, y, width, length):
    """res_high_po along x from x0, heads as the kit's generator draws them; returns both head centres."""
    head = 2.08
    start, stop = x0 + head, x0 + head + length
    half = width / 2
    cell.box("poly", x0, y - half, stop + head, y + half)
    cell.box("polyres", start, y - half, stop, y + half)
    cell.box("psdm", x0 - 0.11, y - half - 0.11, stop + head + 0.11, y + half + 0.11)
    cell.box("npc", x0 - 0.095, y - half - 0.095, stop + head + 0.095, y + half + 0.095)
    reach = max(half + 0.2, 0.635)
    cell.box("rpm", x0 - 0.2, y - reach, stop + head + 0.2, y + reach)
    centres = []
    for inner, outer in ((start, start - 2.0), (stop, stop + 2.0)):
        cell.box("licon", inner, y - 0.095, outer, y + 0.095)
        li_outer = outer - 0.08 if outer < inner else outer + 0.08
        li_inner = inner + 0.08 if outer < inner else inner - 0.08
        cell.box("li", li_inner, y - half, li_outer, y + half)
        cell.cuts("mcon", inner, y - 0.085, outer, y + 0.085, 0.02)
        m1_inner = inner + 0.055 if outer < inner else inner - 0.055
        m1_outer = outer - 0.05 if outer < inner else outer + 0.05
        cell.box("met1", m1_inner, y - 0.2, m1_outer, y + 0.2)
        centres.append(((inner + outer) / 2, y))
    return centres


class Device:
    def __init__(self, name, drain, gate, source, body, model, width, length):
        self.name, self.drain, self.gate, self.source, self.body = name, drain, gate, source, body
        self.model, self.width, self.length = model, width, length

    def other(self, net):
        return self.source if net == self.drain else self.drain


def instances(cell):
    """Each MOS instance of the cell's schematic with its nets, model and size."""
    found = {}
    size = sizes(cell)
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) > 5 and words[0].lower().startswith("x") and "fet" in words[5]:
            name = words[0].lower()
            found[name] = Device(name, *words[1:6], *size[name])
    return found


def chain(devices):
    """Nets of the diffusion regions when the devices share diffusion in this order."""
    first = devices[0]
    start = first.drain
    if len(devices) > 1 and first.other(start) not in (devices[1].drain, devices[1].source):
        start = first.source
    nets = [start]
    for device in devices:
        if nets[-1] not in (device.drain, device.source):
            raise ValueError(f"{device.name} shares no diffusion with its neighbour")
        nets.append(device.other(nets[-1]))
    return nets


def poly_contact_to_bus(cell, x, y, bus):
    """Poly pad with its contact and li, and a met1 strip from it up to a met2 bus at height bus."""
    poly_contact(cell, x, y)
    cell.box("met1", x - 0.145, y, x + 0.145, bus)
    via_down(cell, x, bus)


def via_up(cell, x, y):
    """met2 to a met3 spine at x."""
    cell.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def instance_table(cell):
    """Nets, model, width and length of each instance in the cell's schematic, in order."""
    found = {}
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next(k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        values = dict(re.findall(r"(\w+)=([\d.eE+-]+)", " ".join(words)))
        found[words[0].lower()] = {
            "nets": [net.lower() for net in words[1:model]],
            "model": words[model][len("sky130_fd_pr__"):],
            "size": (float(values["w"]), float(values["l"])),
        }
    return found
