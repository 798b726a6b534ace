#!/usr/bin/env python3
"""Datasheet plots from the run folders of signoff/spreadtrim.toml (signoff run, or signoff sim of one bench)."""
import argparse
import csv
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import oscbench  # noqa: E402
import oscmeasure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
NOMINAL_CODE = 52
TARGET_MHZ = 1.0
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SIZE = (5.0, 3.2)
DPI = 100


class PlotError(Exception):
    pass


def printed_figures(path):
    """Every 'name = number' line of a bench's log."""
    if not path.exists():
        raise PlotError(f"missing {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}: unreadable figure {line.strip()}")
    return found


def run_folder(runs, bench, name):
    for run in runs:
        folder = run / "spec" / bench / name
        if folder.is_dir():
            return folder
    raise PlotError(f"no run {bench}/{name} in {', '.join(str(run) for run in runs)}")


def trim_folder(runs, corner):
    for run in runs:
        found = sorted((run / "spec" / "trim").glob(f"{corner}_temp_27*"))
        if found:
            return found[0]
    raise PlotError(f"no trim run at {corner}, 1.8 V and 27 C in {', '.join(str(run) for run in runs)}")


def deck_settings(path, key):
    """Values that a command bench's deck sets in turn, e.g. 'option temp=' or 'alterparam supply='."""
    if not path.exists():
        raise PlotError(f"missing {path}")
    return [float(match) for match in re.findall(rf"^{re.escape(key)}(\S+)\s*$", path.read_text(), re.M)]


def judged_values(runs):
    """Rows of values.csv, keyed by row and place."""
    table = {}
    for run in runs:
        path = run / "spec" / "values.csv"
        if path.exists():
            with path.open() as handle:
                for line in csv.DictReader(handle):
                    table[(line["row"], line["where"])] = (float(line["value"]), line["netlist"])
    return table


def verdict(runs):
    for run in runs:
        path = run / "report.json"
        if path.exists():
            return f"{run}: signoff run, verdict {json.loads(path.read_text()).get('verdict')}"
    return f"{', '.join(str(run) for run in runs)}: signoff sim, no verdict"


def pyplot():
    # matplotlib is loaded only to draw, so that the readers run without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def new_axes(xlabel, ylabel):
    figure, axes = pyplot().subplots(figsize=SIZE, dpi=DPI)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    print(f"wrote {path}")


def label(corner, judged, row, unit):
    value = judged.get((row, corner))
    return f"{corner} ({row} {value[0]:.2f}{unit})" if value else corner


# plots

def sweep_record(path):
    """Corner, code and (temperature, frequency) points of a drift_sweep record in doc/records."""
    corner, code, points = None, None, []
    temperature = None
    for line in Path(path).read_text().splitlines():
        heading = re.match(r"^### (\w+?)_code_([\d.]+)_temp_(-?[\d.]+)", line)
        if heading:
            corner, code, temperature = heading.group(1), float(heading.group(2)), float(heading.group(3))
            continue
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) == "freq_mhz" and temperature is not None:
            points.append((temperature, float(match.group(2))))
            temperature = None
    if not points:
        raise PlotError(f"{path} holds no swept frequency")
    return corner, code, sorted(points)


def frequency_temperature(runs, judged, path, sweeps=()):
    figure, axes = new_axes("temperature (C)", "frequency (MHz)")
    swept = {}
    for record in sweeps:
        corner, code, points = sweep_record(record)
        swept[corner] = (code, points)
    for corner in CORNERS:
        folder = run_folder(runs, "drift", corner)
        figures = printed_figures(folder / "command.log")
        temperatures = deck_settings(folder / "drift.sp", "option temp=")
        frequencies = [figures["freq_cold_mhz"], figures["freq_room_mhz"], figures["freq_hot_mhz"]]
        if len(temperatures) != len(frequencies):
            raise PlotError(f"{folder / 'drift.sp'} sets {len(temperatures)} temperatures, expected 3")
        supply = deck_settings(folder / "drift.sp", "alterparam supply=")[0]
        name = f"{label(corner, judged, 'drift', '%')}, code {figures['code']:.0f}, {supply:g} V"

        # a sweep draws the line and the drift bench's three points stay as circles on it
        if corner in swept:
            code, points = swept[corner]
            if code != figures["code"]:
                raise PlotError(f"the sweep at {corner} holds code {code:.0f}, the drift bench {figures['code']:.0f}")
            axes.plot([point[0] for point in points], [point[1] for point in points], ".-", color=COLOURS[corner],
                      linewidth=1.0, label=name)
            axes.plot(temperatures, frequencies, "o", color=COLOURS[corner], markerfacecolor="none")
        else:
            axes.plot(temperatures, frequencies, "o-", color=COLOURS[corner], label=name)
    axes.axhline(TARGET_MHZ, color="grey", linewidth=0.8)
    axes.legend(fontsize=7, loc="best")
    save(figure, path)


def frequency_supply(runs, judged, path):
    figure, axes = new_axes("supply (V)", "frequency (MHz)")
    for corner in CORNERS:
        folder = run_folder(runs, "supply", corner)
        figures = printed_figures(folder / "command.log")
        supplies = deck_settings(folder / "supply.sp", "alterparam supply=")
        frequencies = [figures["freq_1v6_mhz"], figures["freq_1v8_mhz"], figures["freq_1v98_mhz"]]
        if len(supplies) != len(frequencies):
            raise PlotError(f"{folder / 'supply.sp'} sets {len(supplies)} supplies, expected 3")
        temperature = deck_settings(folder / "supply.sp", "option temp=")[0]
        axes.plot(supplies, frequencies, "o-", color=COLOURS[corner],
                  label=f"{label(corner, judged, 'supply', '%')}, code {figures['code']:.0f}, {temperature:g} C")
    axes.axhline(TARGET_MHZ, color="grey", linewidth=0.8)
    axes.legend(fontsize=7)
    save(figure, path)


def rout_table(path):
    if not path.exists():
        raise PlotError(f"missing {path}")
    try:
        return oscbench.parse_table(path.read_text())
    except oscmeasure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


def frequency_code(runs, judged, path):
    # the period is taken to scale with ROUT through the trim search's judged run, which
    # leaves out the comparator delay, so the curve reads slightly off far from that code
    figure, axes = new_axes("trim code", "frequency at 1.8 V, 27 C (MHz)")
    for corner in CORNERS:
        folder = trim_folder(runs, corner)
        table = rout_table(folder / "routpair_table.log")
        figures = printed_figures(folder / "command.log")
        best = int(figures["best_code"])
        codes = sorted(table)
        axes.plot(codes, [figures["best_freq_mhz"] * table[best] / table[code] for code in codes],
                  color=COLOURS[corner], linewidth=1.2, label=corner)
        axes.plot([best], [figures["best_freq_mhz"]], "o", color=COLOURS[corner])
        axes.plot([NOMINAL_CODE], [figures["guide_nominal_freq_mhz"]], "x", color=COLOURS[corner])
    axes.plot([], [], "o", color="black", label="judged run")
    axes.plot([], [], "x", color="black", label="guide run")
    axes.axhline(TARGET_MHZ, color="grey", linewidth=0.8)
    axes.legend(fontsize=7)
    save(figure, path)


def startup(runs, judged, path, corner="tt"):
    folder = run_folder(runs, "osc", corner)
    table = oscmeasure.read_table(folder / "osc.txt")
    time = oscmeasure.column(table, "time")
    enable = oscmeasure.column(table, "v(en)")
    clock = oscmeasure.column(table, "v(clk)")
    threshold = oscmeasure.column(table, "v(xdut.vo1)")
    current = oscmeasure.column(table, "i(vmeas)")
    supply = max(enable)
    start = oscmeasure.crossings(time, enable, supply / 2, True)
    if not start:
        raise PlotError(f"en never rises in {folder / 'osc.txt'}")
    start = start[0]
    rises = oscmeasure.crossings(time, clock, supply / 2, True)

    # trap alternates the supply current from point to point, so it is shown as the mean of each period
    edges = [time[0], start] + [edge for edge in rises if edge > start]
    means = [oscmeasure.average(time, current, left, right) for left, right in zip(edges, edges[1:])]

    figure, (top, middle, bottom) = pyplot().subplots(3, 1, sharex=True, figsize=(SIZE[0], 4.2), dpi=DPI)
    microseconds = [1e6 * (moment - start) for moment in time]
    top.plot(microseconds, clock, color="black", linewidth=0.5)
    top.plot(microseconds, enable, color="tab:orange", linewidth=0.8)
    top.set_ylabel("clk, en (V)")
    middle.plot(microseconds, threshold, color="tab:blue", linewidth=0.8)
    middle.set_ylabel("VTH (V)")
    steps_x, steps_y = [], []
    for left, right, mean in zip(edges, edges[1:], means):
        steps_x += [1e6 * (left - start), 1e6 * (right - start)]
        steps_y += [1e6 * mean, 1e6 * mean]
    bottom.plot(steps_x, steps_y, color="tab:red", linewidth=0.8)
    bottom.set_ylabel("IDD (uA)")
    bottom.set_xlabel("time after en (us)")
    settle = judged.get(("startup", corner))
    if settle:
        for axes in (top, middle, bottom):
            axes.axvline(settle[0], color="grey", linewidth=0.6, linestyle="--")
    for axes in (top, middle, bottom):
        axes.grid(True, linewidth=0.4, alpha=0.6)
    bottom.set_xlim(-1, min(25, microseconds[-1]))
    save(figure, path)


def spread(runs, judged, path):
    figure, axes = new_axes("corner", "error at code 52 before trim (%)")
    for position, corner in enumerate(CORNERS):
        errors = []
        for run in runs:
            for folder in sorted((run / "spec" / "osc").glob(f"{corner}_sample_*")):
                errors.append(100 * (printed_figures(folder / "post.log")["freq_mhz"] - TARGET_MHZ) / TARGET_MHZ)
        if not errors:
            raise PlotError(f"no osc samples at {corner}")
        nominal = printed_figures(run_folder(runs, "osc", corner) / "post.log")["freq_mhz"]
        offsets = [0.4 * (index / max(len(errors) - 1, 1) - 0.5) for index in range(len(errors))]
        axes.plot([position + offset for offset in offsets], errors, ".", color=COLOURS[corner])
        axes.plot([position], [100 * (nominal - TARGET_MHZ) / TARGET_MHZ], "o", markerfacecolor="none",
                  markersize=9, color="black")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_xlim(-0.6, len(CORNERS) - 0.4)
    axes.axhline(0, color="grey", linewidth=0.8)
    for bound in (-20, 20):
        axes.axhline(bound, color="grey", linewidth=0.8, linestyle="--")
    save(figure, path)


PLOTS = {
    "frequency_temperature": frequency_temperature,
    "frequency_supply": frequency_supply,
    "frequency_code": frequency_code,
    "startup": startup,
    "spread": spread,
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", type=Path,
                        help="signoff's folder of a run, e.g. build/signoff/spreadtrim, or of signoff sim runs")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS))
    parser.add_argument("--sweep", nargs="*", default=[], help="drift_sweep records for the temperature plot")
    args = parser.parse_args()
    for run in args.runs:
        if not (run / "spec").is_dir():
            raise PlotError(f"{run} holds no spec folder")
    args.out.mkdir(parents=True, exist_ok=True)
    judged = judged_values(args.runs)
    print(verdict(args.runs))

    failed = []
    for name in args.only or PLOTS:
        try:
            if name == "frequency_temperature":
                frequency_temperature(args.runs, judged, args.out / f"{name}.png", args.sweep)
            else:
                PLOTS[name](args.runs, judged, args.out / f"{name}.png")
        except (PlotError, oscmeasure.MeasureError, KeyError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        raise PlotError(f"not drawn: {', '.join(failed)}")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
