#!/usr/bin/env python3
"""Comparator offset contributors: the comparator_sens runs weighed by the kit's mismatch coefficients.

    python3 tools/cmpsens.py [--cell cells/comparator.spice] [--monte-carlo RECORD] FOLDER...

Each FOLDER is a 'signoff sim ... comparator_sens --out FOLDER' run at one corner.
The table goes to standard output.
"""
import argparse
import glob
import math
import os
import re
import statistics
import sys

# sw_mm_vth0 of the kit's continuous models, mV um over sqrt(w l)
COEFFICIENT = {
    "nfet_01v8_lvt": 5.456,
    "pfet_01v8_lvt": 10.89,
    "nfet_01v8": 3.356,
    "pfet_01v8": 5.856,
}
SHIFT_MV = 1.0

# groups in the order of the cell
GROUPS = [
    ("input pair", r"xmp[12][a-d]"),
    ("tail", r"xmt\d+"),
    ("diode loads", r"xmn[12]"),
    ("cross-coupled loads", r"xmn[34]"),
    ("second-stage taps", r"xmn[78]"),
    ("second-stage mirror", r"xmp[78]"),
    ("hysteresis source", r"xmh"),
    ("hysteresis switches", r"xms[12]"),
    ("output inverters", r"xm[np]1[12]"),
]


class SensError(Exception):
    pass


def devices(cell):
    """Model, w and l of each instance of the cell's netlist."""
    found = {}
    with open(cell) as handle:
        for line in handle:
            words = line.split("$")[0].split()
            if not words or not words[0].lower().startswith("x") or len(words) < 6:
                continue
            values = dict(re.findall(r"(\w+)=([\d.eE+-]+)", " ".join(words)))
            model = words[5].replace("sky130_fd_pr__", "")
            if model in COEFFICIENT and "w" in values and "l" in values:
                found[words[0].lower()] = (model, float(values["w"]), float(values["l"]))
    return found


def sigma_mv(model, w, l):
    """Threshold sigma of one device, with the kit's size factor where its model applies one to the mismatch."""
    sigma = COEFFICIENT[model] / math.sqrt(w * l)
    if model == "nfet_01v8":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


def figures(folder):
    """Figures of the single run.log under a folder."""
    runs = glob.glob(os.path.join(folder, "**", "run.log"), recursive=True)
    if len(runs) != 1:
        raise SensError(f"{folder}: expected one run.log, found {len(runs)}")
    with open(runs[0]) as handle:
        text = handle.read()
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", text, re.M)}


def read_record(record):
    """Runs of a tools/record.sh record: for each corner ('## '), each run's name ('### ') and its figures."""
    found, runs = {}, None
    with open(record) as handle:
        for line in handle:
            if line.startswith("## "):
                runs = found.setdefault(line[3:].strip(), [])
            elif line.startswith("### "):
                if runs is None:
                    raise SensError(f"{record}: a run before any corner")
                runs.append((line[4:].strip(), {}))
            elif runs:
                match = re.match(r"^(\w+) = (\S+)", line)
                if match:
                    try:
                        value = float(match.group(2))
                    except ValueError:
                        value = math.nan
                    if not math.isfinite(value):
                        raise SensError(f"{record}: '{line.strip()}' is not a finite number")
                    runs[-1][1][match.group(1)] = value
    return found


def monte_carlo(record):
    """Sigma of offset_mv, and of the upper trip offset_mv + hysteresis_mv / 2, for each corner of a comparator_block record."""
    result = {}
    for corner, runs in read_record(record).items():
        samples = [figures for _, figures in runs]
        offsets = [s["offset_mv"] for s in samples if "offset_mv" in s]
        uppers = [s["offset_mv"] + s["hysteresis_mv"] / 2 for s in samples if "offset_mv" in s]
        if len(offsets) > 1:
            result[corner] = (len(offsets), statistics.stdev(offsets), statistics.stdev(uppers))
    return result


def span(values):
    """Range of the sizes of a group's changes, one figure where they agree."""
    sizes = [abs(value) for value in values]
    if max(sizes) - min(sizes) < 5e-4:
        return f"{max(sizes):.3f}"
    return f"{min(sizes):.3f} to {max(sizes):.3f}"


def table(corner, found, cell):
    """Lines of one corner's table and its totals in mV."""
    base_up, base_down = found["base_up_mv"], found["base_down_mv"]
    rows, totals = [], {"offset": 0.0, "upper": 0.0, "hysteresis": 0.0}
    seen = set()
    for name, pattern in GROUPS:
        members = [dev for dev in cell if re.fullmatch(pattern, dev)]
        if not members:
            continue
        share = {"offset": 0.0, "upper": 0.0, "hysteresis": 0.0}
        offsets, uppers, sigmas, sizes = [], [], [], set()
        for dev in members:
            seen.add(dev)
            if f"up_{dev}_mv" not in found:
                raise SensError(f"{corner}: no run for {dev}")
            up = (found[f"up_{dev}_mv"] - base_up) / SHIFT_MV
            down = (found[f"down_{dev}_mv"] - base_down) / SHIFT_MV
            model, w, l = cell[dev]
            sigma = sigma_mv(model, w, l)
            share["offset"] += ((up + down) / 2 * sigma) ** 2
            share["upper"] += (up * sigma) ** 2
            share["hysteresis"] += ((up - down) * sigma) ** 2
            offsets.append((up + down) / 2)
            uppers.append(up)
            sigmas.append(sigma)
            sizes.add(f"{model} w={w:g} l={l:g}")
        for key in share:
            totals[key] += share[key]
        rows.append(f"| {name} | {len(members)} | {', '.join(sorted(sizes))} | {max(sigmas):.2f} | "
                    f"{span(offsets)} | {span(uppers)} | {math.sqrt(share['offset']):.2f} | "
                    f"{math.sqrt(share['upper']):.2f} | {math.sqrt(share['hysteresis']):.2f} |")
    missing = sorted(set(cell) - seen)
    lines = [f"## {corner}",
             f"# nominal trips {base_up:+.3f} and {base_down:+.3f} mV, offset {(base_up + base_down) / 2:+.3f} mV, "
             f"hysteresis {base_up - base_down:.3f} mV",
             "| group | devices | size | sigma a device, mV | offset per mV | upper trip per mV | "
             "offset share, mV | upper trip share, mV | hysteresis share, mV |"]
    lines += rows
    lines.append(f"| total, root sum of squares | | | | | | {math.sqrt(totals['offset']):.2f} | "
                 f"{math.sqrt(totals['upper']):.2f} | {math.sqrt(totals['hysteresis']):.2f} |")
    if missing:
        lines.append(f"# not shifted (static or off): {' '.join(missing)}")
    return lines, {key: math.sqrt(value) for key, value in totals.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--cell", default="cells/comparator.spice")
    parser.add_argument("--monte-carlo", help="comparator_block record to compare the totals with")
    args = parser.parse_args(argv)
    try:
        cell = devices(args.cell)
        sampled = monte_carlo(args.monte_carlo) if args.monte_carlo else {}
        out = []
        for folder in args.folders:
            corner = os.path.basename(os.path.normpath(folder))
            lines, totals = table(corner, figures(folder), cell)
            out += lines
            if corner in sampled:
                count, offset, upper = sampled[corner]
                out.append(f"# {args.monte_carlo}, {count} samples at {corner}: offset sigma {offset:.2f} mV, "
                           f"upper trip sigma {upper:.2f} mV")
    except (OSError, SensError) as error:
        print(f"cmpsens: {error}", file=sys.stderr)
        return 1
    header = [
        f"# written by tools/cmpsens.py from 'signoff sim signoff/spreadtrim.toml comparator_sens --corner CORNER "
        f"--schematic -j 1' at {', '.join(os.path.basename(os.path.normpath(f)) for f in args.folders)}, "
        f"sizes from {args.cell}; schematic",
        "# each device in turn gets 1 mV more delvto (benches/comparator_sens.sp, inn at 0.40 V, the slow triangle of "
        "comparator_block); per mV: size of the change of the offset (mean of the two trips) and of the upper trip, "
        "whose sign is opposite on the two sides of a matched pair",
        "# sigma a device: the kit's sw_mm_vth0 (nfet_01v8_lvt 5.456, pfet_01v8_lvt 10.89, nfet_01v8 3.356, "
        "pfet_01v8 5.856 mV um) over sqrt(w l), largest of the group",
        "# share: root sum over the group's devices of change per mV times sigma; total: root sum over all groups",
    ]
    print("\n".join(header + out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
