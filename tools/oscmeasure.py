#!/usr/bin/env python3
"""Clock figures from an ngspice wrdata table of the whole oscillator."""
import argparse
import math
import os
import sys

FINAL_PERIODS = 20
# periods before the final window that a run must also hold
LEAD_PERIODS = 5
STOPPED_PERIODS = 2
TARGET_MHZ = 1.0
FIXED_UNITS = 173
TRIM_CODES = 128
SETTLE_BAND = 0.01


class MeasureError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number}: not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns[names[0]]) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    return columns


def column(table, name):
    for key in table:
        if key.lower() == name.lower():
            return table[key]
    raise MeasureError(f"no column {name} (have {', '.join(table)})")


def crossings(time, values, level, rising):
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def average(time, values, start, stop):
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]

        def at(moment):
            return values[index - 1] + (values[index] - values[index - 1]) * (moment - time[index - 1]) / span

        total += 0.5 * (at(left) + at(right)) * (right - left)
    return total / (stop - start)


def first_settled(values, final, band):
    """Index of the first value from which every later one lies within band of final."""
    first = len(values)
    while first > 0 and abs(values[first - 1] - final) <= band:
        first -= 1
    return first


def shortest_pulse(rises, falls):
    """Shortest high or low time from the second rising edge to the last edge."""
    edges = sorted(rises[1:] + [edge for edge in falls if edge > rises[1]])
    return min(b - a for a, b in zip(edges, edges[1:]))


def clock_figures(table, vdd, clock="v(clk)", enable="v(en)", supply="i(vmeas)", final_periods=FINAL_PERIODS):
    """Figures of the clock, with its final frequency from the mean of the last final_periods periods."""
    if final_periods < 2:
        raise MeasureError(f"a final window of {final_periods} periods is too short")
    time = column(table, "time")
    level = vdd / 2
    enable_edges = crossings(time, column(table, enable), level, True)
    if not enable_edges:
        raise MeasureError("en never rises")
    start = enable_edges[0]
    clk = column(table, clock)
    rises = [edge for edge in crossings(time, clk, level, True) if edge > start]
    falls = [edge for edge in crossings(time, clk, level, False) if edge > start]
    if len(rises) < final_periods + LEAD_PERIODS + 1:
        raise MeasureError(f"only {len(rises)} rising clock edges after en")

    periods = [b - a for a, b in zip(rises, rises[1:])]
    final = sum(periods[-final_periods:]) / final_periods
    if time[-1] - rises[-1] > STOPPED_PERIODS * final:
        raise MeasureError(f"the clock stopped at {rises[-1] * 1e6:.3g} us")
    first_good = first_settled(periods, final, SETTLE_BAND * final)
    if first_good > len(periods) - final_periods:
        raise MeasureError("the clock has not settled within the run")
    settle = rises[first_good] - start

    window = rises[-final_periods - 1:]
    high = 0.0
    for rise, stop in zip(window, window[1:]):
        fall = next((edge for edge in falls if rise < edge < stop), None)
        if fall is None:
            raise MeasureError("a clock period without a falling edge")
        high += fall - rise
    duty = high / (window[-1] - window[0])

    pulse = shortest_pulse(rises, falls)

    current = average(time, column(table, supply), window[0], window[-1])
    frequency = 1e-6 / final
    return {
        "freq_mhz": frequency,
        "untrimmed_error_pct": 100 * abs(frequency - TARGET_MHZ),
        "settle_us": settle * 1e6,
        "duty_pct": 100 * duty,
        "idd_ua": current * 1e6,
        "period_ns": final * 1e9,
        "min_pulse_pct": 100 * pulse / final,
        "rises": rises,
        "start": start,
        "final_periods": final_periods,
    }


def trim_margin(frequency, code):
    """Code that would bring the clock to 1 MHz, taking the period to scale with the units in ROUT."""
    needed = (FIXED_UNITS + code) * frequency / TARGET_MHZ - FIXED_UNITS
    return needed, min(needed, TRIM_CODES - 1 - needed)


def ramp_figures(table, vdd, clock="v(clk)"):
    """Clock after a supply ramp: when it began and its final frequency."""
    time = column(table, "time")
    rises = crossings(time, column(table, clock), vdd / 2, True)
    if len(rises) < FINAL_PERIODS + 1:
        raise MeasureError(f"only {len(rises)} rising clock edges")
    final = (rises[-1] - rises[-FINAL_PERIODS - 1]) / FINAL_PERIODS
    return {"freq_mhz": 1e-6 / final, "first_edge_us": rises[0] * 1e6, "edges": len(rises)}


def settle_time(table, name, figures, band):
    """Final value of a probed node and its settling time, from means over each clock period."""
    time, values = column(table, "time"), column(table, name)
    rises = figures["rises"]
    means = [average(time, values, a, b) for a, b in zip(rises, rises[1:])]
    count = figures["final_periods"]
    final = sum(means[-count:]) / count
    return final, rises[first_settled(means, final, band)] - figures["start"]


def change_pct(reference, value):
    return 100 * (value - reference) / reference


def worst_change(reference, others):
    """Largest change from the reference, in percent, keeping its sign."""
    if not others:
        raise MeasureError("nothing to compare with the reference")
    changes = [change_pct(reference, value) for value in others]
    return max(changes, key=abs)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", nargs="+")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--prefix", default="")
    parser.add_argument("--probe", action="store_true", help="also print vx and vo1 settling")
    parser.add_argument("--ramp", action="store_true", help="supply ramp: first edge and final frequency only")
    parser.add_argument("--code", type=int, help="the run's trim code: also print the code needed for 1 MHz")
    parser.add_argument("--final", type=int, default=FINAL_PERIODS,
                        help="periods at the end of the run whose mean gives the final frequency")
    args = parser.parse_args()
    if args.vdd is None:
        raise MeasureError("supply unknown: give --vdd or SIGNOFF_VDD")
    directory = os.environ.get("SIGNOFF_DIR", ".")
    for path in args.table:
        table = read_table(os.path.join(directory, path))
        prefix = args.prefix
        if len(args.table) > 1:
            prefix += os.path.splitext(os.path.basename(path))[0] + "_"

        if args.ramp:
            figures = ramp_figures(table, float(args.vdd))
            for name in ("freq_mhz", "first_edge_us", "edges"):
                print(f"{prefix}{name} = {figures[name]:.6g}")
            continue
        figures = clock_figures(table, float(args.vdd), final_periods=args.final)
        for name in ("freq_mhz", "untrimmed_error_pct", "settle_us", "duty_pct", "idd_ua", "period_ns",
                     "min_pulse_pct"):
            print(f"{prefix}{name} = {figures[name]:.6g}")
        if args.code is not None:
            needed, margin = trim_margin(figures["freq_mhz"], args.code)
            print(f"{prefix}needed_code = {needed:.4g}")
            print(f"{prefix}trim_margin_codes = {margin:.4g}")
        if args.probe:
            vx, vx_settle = settle_time(table, "v(xdut.vx)", figures, 0.002)
            vth, vth_settle = settle_time(table, "v(xdut.vo1)", figures, 0.001)
            print(f"vx_v = {vx:.6g}")
            print(f"vx_settle_us = {vx_settle * 1e6:.6g}")
            print(f"vth_v = {vth:.6g}")
            print(f"vth_settle_us = {vth_settle * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"oscmeasure: {error}", file=sys.stderr)
        sys.exit(1)
