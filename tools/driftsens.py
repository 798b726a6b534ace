#!/usr/bin/env python3
"""Drift contributors: how each matched group's mismatch tilts the cold and hot drift figures.

    python3 tools/driftsens.py [--cell cells/comparator.spice] [--draw RECORD] CORNER SENSITIVITY COMPARATOR ...

Arguments come in threes: a corner's name, its sensitivity run and its comparator_sens run,
each made with '--schematic --at temp=-40,27,125' so that the folder holds one run.log for each
temperature. The table goes to standard output.

A device's threshold shift (or a string's ratio error) moves VTH/ICH by sens(T) per mV (or per %).
The calibration at 27 C takes out the part that is the same at every temperature, so the drift
figures move by the rest: change_cold (frequency at -40 C over 27 C, less 1) by
-(sens(-40) - sens(27)) times the device's sigma, and change_hot likewise at 125 C. A comparator
device shifts its trip point by delta(T) mV, which lengthens its half period by delta / VTH of it,
so the period by delta / (2 VTH); the two comparators are independent, so each group counts twice.
"""
import argparse
import glob
import math
import os
import re
import statistics
import sys

import cmpsens

TEMPERATURES = (-40.0, 27.0, 125.0)
COLD, ROOM, HOT = TEMPERATURES

# core groups: name, what a unit's sigma is in, and the unit names of the sensitivity bench
CORE_GROUPS = [
    ("M1 against M2 (PTAT pair)", "mV", r"xm1|xm2[a-h]"),
    ("M1C and M2C (pair copies)", "mV", r"xm1c|xm2c[a-h]"),
    ("KL copy (MLDO into MCH)", "mV", r"xmldo\d|xmch\d"),
    ("KP copy (MPD1 into MPC)", "mV", r"xmpd1|xmpc\d"),
    ("bias (MPD2, MK1, MK2)", "mV", r"xmpd2|xmk[12]"),
]
OTA_GROUP = ("OTA input offset (pair and loads)", "mV", r"xm[12][ab]|xm[34]")
# strings: name, the sensitivity figures of its independent strings, and its sigma figure in %
STRINGS = [
    ("ROUT segments (rout1, rout2 at code 52)", ("rout1_sens", "rout2_sens"), "rout_sigma_pct"),
    ("R1 segments (r1a, r1b)", ("r1a_sens", "r1b_sens"), "r1_sigma_pct"),
    ("R0 segments", ("r0_sens",), "r0_sigma_pct"),
]
CORE_UNITS = 38
OTA_UNITS = 6


class DriftError(Exception):
    pass


def runs_by_temperature(folder):
    """The run.log of each temperature under a folder made with --at temp=-40,27,125."""
    found = {}
    for path in glob.glob(os.path.join(folder, "**", "run.log"), recursive=True):
        match = re.search(r"_temp_(-?\d+(?:\.\d+)?)$", os.path.basename(os.path.dirname(path)))
        if not match:
            raise DriftError(f"{path}: no temperature in the folder's name")
        temperature = float(match.group(1))
        if temperature in found:
            raise DriftError(f"{folder}: two runs at {temperature:g} C")
        found[temperature] = path
    if sorted(found) != sorted(TEMPERATURES):
        raise DriftError(f"{folder}: runs at {sorted(found)} C, expected -40, 27 and 125")
    return found


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DriftError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DriftError(f"{where}: '{text}' is not a finite number")
    return value


def read_sensitivity(path):
    """Units (name to sens, sigma), OTA devices likewise, and the printed figures of one sensitivity run."""
    units, ota, printed = {}, {}, {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] in ("unit", "ota"):
                if len(words) != 6 or words[2] != "sens" or words[4] != "sigma":
                    raise DriftError(f"{path}: garbled line '{line.strip()}'")
                target = units if words[0] == "unit" else ota
                if words[1] in target:
                    raise DriftError(f"{path}: {words[1]} twice")
                target[words[1]] = (number(words[3], path), number(words[5], path))
            elif len(words) == 3 and words[1] == "=" and re.fullmatch(r"\w+", words[0]):
                printed[words[0]] = number(words[2], path)
    if len(units) != CORE_UNITS or len(ota) != OTA_UNITS:
        raise DriftError(f"{path}: {len(units)} core units and {len(ota)} OTA devices, "
                         f"expected {CORE_UNITS} and {OTA_UNITS}")
    needed = ["vth_v", "state_min"] + [name for _, names, sigma in STRINGS for name in names + (sigma,)]
    missing = [name for name in needed if name not in printed]
    if missing:
        raise DriftError(f"{path}: no {', '.join(missing)}")
    if printed["state_min"] < 0.5:
        raise DriftError(f"{path}: the core did not start at some point (state_min {printed['state_min']:g})")
    return units, ota, printed


def read_comparator(path):
    """base_up_mv and up_DEVICE_mv of one comparator_sens run."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\w+_mv) = (\S+)\s*$", line)
            if match:
                found[match.group(1)] = number(match.group(2), path)
    if "base_up_mv" not in found:
        raise DriftError(f"{path}: no base_up_mv")
    return found


def tilts(sens_at, sigma):
    """Change of change_cold and change_hot, in %, for one sigma of a device or string."""
    return (-(sens_at[COLD] - sens_at[ROOM]) * sigma, -(sens_at[HOT] - sens_at[ROOM]) * sigma)


def root_sum(values):
    return math.sqrt(sum(value * value for value in values))


def span(values):
    """Range of a group's values, one figure where they agree."""
    if max(values) - min(values) < 5e-4:
        return f"{values[0]:+.3f}"
    return f"{min(values):+.3f} to {max(values):+.3f}"


def core_rows(runs):
    """Rows (name, unit, sigma, per-unit sens at the three temperatures, cold and hot shares) of the core, OTA and strings."""
    read = {temperature: read_sensitivity(path) for temperature, path in runs.items()}
    rows = []
    for name, unit, pattern, table in [group + (0,) for group in CORE_GROUPS] + [OTA_GROUP + (1,)]:
        members = sorted(dev for dev in read[ROOM][table] if re.fullmatch(pattern, dev))
        if not members:
            raise DriftError(f"{runs[ROOM]}: no unit of {name}")
        cold, hot, sigmas, sens = [], [], [], {t: [] for t in TEMPERATURES}
        for dev in members:
            sens_at = {}
            for temperature in TEMPERATURES:
                if dev not in read[temperature][table]:
                    raise DriftError(f"{runs[temperature]}: no {dev}")
                sens_at[temperature] = read[temperature][table][dev][0]
                sens[temperature].append(sens_at[temperature])
            sigma = read[ROOM][table][dev][1]
            tilt_cold, tilt_hot = tilts(sens_at, sigma)
            cold.append(tilt_cold)
            hot.append(tilt_hot)
            sigmas.append(sigma)
        rows.append((name, len(members), f"{max(sigmas):.3f} {unit}",
                     [span(sens[t]) for t in TEMPERATURES], root_sum(cold), root_sum(hot)))
    for name, figures, sigma_name in STRINGS:
        sigma = read[ROOM][2][sigma_name]
        cold, hot = [], []
        for figure in figures:
            tilt_cold, tilt_hot = tilts({t: read[t][2][figure] for t in TEMPERATURES}, sigma)
            cold.append(tilt_cold)
            hot.append(tilt_hot)
        rows.append((name, len(figures), f"{sigma:.3f} %",
                     [span([read[t][2][figure] for figure in figures]) for t in TEMPERATURES],
                     root_sum(cold), root_sum(hot)))
    vth = {temperature: read[temperature][2]["vth_v"] for temperature in TEMPERATURES}
    return rows, vth


def comparator_rows(runs, cell, vth):
    """Rows of the comparator's groups: each device's upper trip shift over 2 VTH, both comparators."""
    read = {temperature: read_comparator(path) for temperature, path in runs.items()}
    rows = []
    for name, pattern in cmpsens.GROUPS:
        members = [dev for dev in cell if re.fullmatch(pattern, dev)]
        if not members:
            continue
        cold, hot, sigmas, per_mv = [], [], [], {t: [] for t in TEMPERATURES}
        for dev in members:
            model, w, l = cell[dev]
            sigma = cmpsens.sigma_mv(model, w, l)
            share_at = {}
            for temperature in TEMPERATURES:
                figures = read[temperature]
                if f"up_{dev}_mv" not in figures:
                    raise DriftError(f"{runs[temperature]}: no run for {dev}")
                shift = (figures[f"up_{dev}_mv"] - figures["base_up_mv"]) / cmpsens.SHIFT_MV
                per_mv[temperature].append(shift)
                # % of VTH/ICH per mV of this device, as the core's sens
                share_at[temperature] = 100 * shift * 1e-3 / (2 * vth[temperature])
            tilt_cold, tilt_hot = tilts(share_at, sigma)
            # the same device in the other comparator, independent
            cold += [tilt_cold, tilt_cold]
            hot += [tilt_hot, tilt_hot]
            sigmas.append(sigma)
        rows.append((f"comparator {name}", 2 * len(members), f"{max(sigmas):.2f} mV",
                     [span(per_mv[t]) + " mV/mV" for t in TEMPERATURES], root_sum(cold), root_sum(hot)))
    return rows


def draw_spread(record):
    """Samples, sigma of change_cold_pct and of change_hot_pct, for each corner of a drift record (nominal runs left out)."""
    result = {}
    for corner, runs in cmpsens.read_record(record).items():
        samples = [figures for name, figures in runs if "_sample_" in name]
        if any("change_cold_pct" not in s or "change_hot_pct" not in s for s in samples):
            raise DriftError(f"{record}: a sample at {corner} has no change_cold_pct or change_hot_pct")
        if len(samples) > 1:
            result[corner] = (len(samples), statistics.stdev(s["change_cold_pct"] for s in samples),
                              statistics.stdev(s["change_hot_pct"] for s in samples))
    return result


def largest(rows, index):
    """Name of the row with the largest share in column index (4 cold, 5 hot)."""
    return max(rows, key=lambda row: row[index])[0]


def corner_table(corner, sensitivity, comparator, cell, spread):
    rows, vth = core_rows(runs_by_temperature(sensitivity))
    rows += comparator_rows(runs_by_temperature(comparator), cell, vth)
    total_cold = root_sum(row[4] for row in rows)
    total_hot = root_sum(row[5] for row in rows)
    lines = [f"## {corner}",
             f"# VTH at code 52: {vth[COLD]:.4f} V at -40 C, {vth[ROOM]:.4f} V at 27 C, {vth[HOT]:.4f} V at 125 C",
             "| group | devices | sigma of one | VTH/ICH per mV or % of one, -40 C | 27 C | 125 C | "
             "change_cold sigma, % | change_hot sigma, % |"]
    for name, count, sigma, sens, cold, hot in sorted(rows, key=lambda row: -max(row[4], row[5])):
        lines.append(f"| {name} | {count} | {sigma} | {sens[0]} | {sens[1]} | {sens[2]} | {cold:.3f} | {hot:.3f} |")
    lines.append(f"| total, root sum of squares | | | | | | {total_cold:.3f} | {total_hot:.3f} |")
    lines.append(f"# largest: {largest(rows, 4)} (cold), {largest(rows, 5)} (hot)")
    if corner in spread:
        count, cold, hot = spread[corner]
        error = 100 / math.sqrt(2 * (count - 1))
        lines.append(f"# recorded draw, {count} samples at {corner}: change_cold sigma {cold:.3f} %, change_hot sigma "
                     f"{hot:.3f} %; table over draw {total_cold / cold:.2f} (cold), {total_hot / hot:.2f} (hot); "
                     f"the draw's sigma carries a relative standard error of about {error:.0f}% at {count} samples")
    else:
        lines.append(f"# recorded draw: none at {corner}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", help="CORNER SENSITIVITY COMPARATOR, repeated")
    parser.add_argument("--cell", default="cells/comparator.spice")
    parser.add_argument("--draw", help="drift record (make mismatch) to compare the totals with")
    args = parser.parse_args(argv)
    if len(args.runs) % 3:
        print("driftsens: arguments come in threes: CORNER SENSITIVITY COMPARATOR", file=sys.stderr)
        return 2
    try:
        cell = cmpsens.devices(args.cell)
        if not cell:
            raise DriftError(f"{args.cell}: no devices")
        spread = draw_spread(args.draw) if args.draw else {}
        out = []
        for index in range(0, len(args.runs), 3):
            out += corner_table(*args.runs[index:index + 3], cell, spread)
    except (OSError, DriftError, cmpsens.SensError) as error:
        print(f"driftsens: {error}", file=sys.stderr)
        return 1
    corners = ", ".join(args.runs[0::3])
    header = [
        f"# written by tools/driftsens.py from 'signoff sim signoff/spreadtrim.toml sensitivity --corner CORNER "
        f"--schematic --at temp=-40,27,125' and the same for comparator_sens, at {corners}; schematic",
        "# change_cold and change_hot are the drift bench's figures (frequency at -40 C and at 125 C over 27 C, less 1); "
        "a device's share is -(sens(T) - sens(27)) times its sigma, because the calibration at 27 C takes out the rest",
        "# sens: change of VTH/ICH for +1 mV of threshold on one unit (% per mV), or for +1% of every unit of one string "
        "(% per %); for the comparator, the upper trip's shift per mV of one device, which moves the period by "
        "shift / (2 VTH), and each comparator group counts both comparators",
        "# sigma of one: the kit's threshold mismatch coefficient over sqrt(w l) (benches/sensitivity.sp, tools/cmpsens.py); "
        "a string's sigma is that of its whole resistance",
        "# left out: the timing capacitors (a ratio error that is the same at every temperature), the mismatch of the "
        "comparator delay, and xmpc4, the KP fit's 0.075-unit step (not shifted by the bench; by its current and area "
        "about a fifth of one KP unit's share); TD is left out of the half period, which overstates every share by TD's "
        "part of it (27 to 43 ns of 500 ns in the model_check record); the core and strings are at code 52, not at each "
        "corner's calibrated code",
    ]
    print("\n".join(header + out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
