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
EDGE_LOW = 0.1
EDGE_HIGH = 0.9
# points that an edge must hold between its 10% and 90% crossings to be timed
EDGE_POINTS = 4
# en counts as low until it has moved by this share of the supply
ENABLE_STILL = 0.001
# a supply ramp has ended once the supply is within this share of vdd
RAMP_REACHED = 0.999
# the two halves of the time with en low must agree within this share, or within 0.1 nA
SHUTDOWN_DRIFT = 0.05
SHUTDOWN_FLOOR = 1e-10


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


def value_at(time, values, moment):
    """A column's value at a moment inside the run, on the straight line between its points."""
    for index in range(1, len(time)):
        if time[index - 1] <= moment <= time[index]:
            span = time[index] - time[index - 1]
            share = (moment - time[index - 1]) / span if span > 0 else 0.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"{moment * 1e6:.4g} us lies outside the run")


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


def ramp_figures(table, vdd, clock="v(clk)", supply="v(vdd)"):
    """Clock after a supply ramp: the supply when it began, and its final frequency over the
    last FINAL_PERIODS periods, all of which must lie after the supply has reached vdd."""
    time = column(table, "time")
    rail = column(table, supply)
    reached = next((moment for moment, value in zip(time, rail) if value >= RAMP_REACHED * vdd), None)
    if reached is None:
        raise MeasureError(f"the supply never reaches {RAMP_REACHED:.3g} of {vdd} V")
    rises = crossings(time, column(table, clock), vdd / 2, True)
    if len(rises) < FINAL_PERIODS + 1:
        raise MeasureError(f"only {len(rises)} rising clock edges")
    window = rises[-FINAL_PERIODS - 1:]
    if window[0] <= reached:
        raise MeasureError(f"the final window starts at {window[0] * 1e6:.4g} us, before the supply "
                           f"reaches {vdd} V at {reached * 1e6:.4g} us")
    final = (window[-1] - window[0]) / FINAL_PERIODS
    if time[-1] - rises[-1] > STOPPED_PERIODS * final:
        raise MeasureError(f"the clock stopped at {rises[-1] * 1e6:.4g} us")
    return {"freq_mhz": 1e-6 / final, "first_edge_us": rises[0] * 1e6,
            "first_edge_vdd_v": value_at(time, rail, rises[0]), "ramp_end_us": reached * 1e6, "edges": len(rises)}


def edge_times(time, values, vdd):
    """10-90% times of every full rising and falling edge, each with the points between its crossings."""
    low, high = EDGE_LOW * vdd, EDGE_HIGH * vdd
    rises, falls = [], []
    rise_start = fall_start = None
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]

        def at(level):
            return time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])

        if before < low <= after:
            rise_start = (at(low), index)
        if before > high >= after:
            fall_start = (at(high), index)
        if before < high <= after and rise_start is not None:
            rises.append((at(high) - rise_start[0], index - rise_start[1]))
            rise_start = None
        if before > low >= after and fall_start is not None:
            falls.append((at(low) - fall_start[0], index - fall_start[1]))
            fall_start = None

        # a pulse that turns back before the far level is no edge
        if before > low >= after:
            rise_start = None
        if before < high <= after:
            fall_start = None
    return rises, falls


def edge_figures(table, vdd, clock="v(clk)"):
    """Slowest 10-90% rise and fall of the clock."""
    rises, falls = edge_times(column(table, "time"), column(table, clock), vdd)
    if not rises or not falls:
        raise MeasureError(f"{len(rises)} full rising and {len(falls)} full falling clock edges, need one of each")
    points = min(count for _, count in rises + falls)
    if points < EDGE_POINTS:
        raise MeasureError(f"an edge holds {points} points between 10% and 90%, too few to time it")
    return {
        "rise_ns": 1e9 * max(span for span, _ in rises),
        "fall_ns": 1e9 * max(span for span, _ in falls),
        "edges": len(rises) + len(falls),
    }


def shutdown_current(table, vdd, enable="v(en)", supply="i(vmeas)"):
    """Mean supply current from the start of the run until en first moves."""
    time, values, current = column(table, "time"), column(table, enable), column(table, supply)
    if values[0] > EDGE_LOW * vdd:
        raise MeasureError("en is not low at the start of the run")
    still = values[0] + ENABLE_STILL * vdd
    moved = next((index for index, value in enumerate(values) if value > still), None)
    if moved is None:
        raise MeasureError("en never rises")
    if moved < 3:
        raise MeasureError("en rises before the run holds a shutdown current")

    stop = time[moved - 1]
    middle = (time[0] + stop) / 2
    first, second = average(time, current, time[0], middle), average(time, current, middle, stop)
    mean = average(time, current, time[0], stop)
    if abs(second - first) > max(SHUTDOWN_DRIFT * abs(mean), SHUTDOWN_FLOOR):
        raise MeasureError(f"the supply current moves from {first * 1e9:.4g} to {second * 1e9:.4g} nA with en low")
    return mean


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
    parser.add_argument("--ramp", action="store_true",
                        help="supply ramp: first edge, the supply there, and final frequency after the ramp")
    parser.add_argument("--edges", action="store_true", help="clock edges only: slowest 10-90%% rise and fall")
    parser.add_argument("--shutdown", action="store_true", help="also print the supply current before en rises")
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
            for name in ("freq_mhz", "first_edge_us", "first_edge_vdd_v", "ramp_end_us", "edges"):
                print(f"{prefix}{name} = {figures[name]:.6g}")
            continue
        if args.edges:
            figures = edge_figures(table, float(args.vdd))
            for name in ("rise_ns", "fall_ns", "edges"):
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
        if args.shutdown:
            print(f"{prefix}shutdown_na = {shutdown_current(table, float(args.vdd)) * 1e9:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"oscmeasure: {error}", file=sys.stderr)
        sys.exit(1)
