#!/usr/bin/env python3
"""Command benches that run the whole oscillator at chosen trim codes: trim, code, drift and supply."""
import argparse
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import oscmeasure
from cores import Cores
from oscmeasure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
NOMINAL_CODE = 52
TARGET_MHZ = 1.0
CODES = 128
# a drift or supply run: settling after enable, then the mean of FINAL_PERIODS periods;
# at ss_cold and -40 C (0.96 MHz, first edge 5 us after enable) 40 us hold 30 rising
# edges against the 26 that the measurement needs
STOP = "40u"
FINAL_PERIODS = 20
# a guide run only chooses a code: the mean of GUIDE_PERIODS periods; at ss, 1.8 V and
# 27 C the nominal code runs at 0.77 MHz with its first edge 4 us after enable, so 28 us
# hold 18 rising edges against the 14 that the measurement needs (a mismatch sample
# gave 13 in 22 us)
GUIDE_STOP = "28u"
GUIDE_PERIODS = 8
# the trim row's 0.3% wants the period to a few hundredths of a percent, which the
# default tolerance misses by about 0.1% at a 3 ns step (convergence record); its
# runs end at the target, where 30 us and a mean of 12 periods read within 0.005%
# of 36 us and 20 periods at all three corners (design notes, Run lengths)
TRIM_OPTIONS = ("reltol=1e-4",)
TRIM_STOP = "30u"
TRIM_PERIODS = 12
# judged runs of the trim search at most
TRIM_RUNS = 3
# guides read fast against the judged runs, by 0.20 to 0.39% over the three corners
# in the CI run of 2026-12-25 (tolerance and a threshold still settling), so the
# search divides them by this before it chooses a code; a judged run decides
GUIDE_READS_FAST = 1.003
# a guide closer than this to the nominal one gives a line too short to trust
LINE_CODES = 3
TABLE_LINE = re.compile(r"^rout1_code(\d+)_kohm\s*=\s*(\S+)\s*$")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this through signoff")
    return value


def bits(code):
    return " ".join(f"bit{bit}={(code >> bit) & 1}" for bit in range(7))


_CORES = []
_CORES_LOCK = threading.Lock()


def cores():
    """This run's cores (cores.py), read from the environment once."""
    with _CORES_LOCK:
        if not _CORES:
            _CORES.append(Cores.from_environment())
        return _CORES[0]


def simulate(name, lines, directory):
    """One ngspice run, once this bench run holds a core for it."""
    with cores().take():
        return run_ngspice(name, lines, directory)


def simulate_together(decks, directory):
    """Several decks side by side, each in an ngspice process of its own (one thread each),
    as many at once as this run's cores allow."""
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = [pool.submit(simulate, name, lines, directory) for name, lines in decks.items()]
        return [run.result() for run in runs]


def run_ngspice(name, lines, directory):
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"ngspice failed on {deck}, see {log}")
    return text


def header_lines(title):
    return [title,
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}",
            f".include {ROOT / 'cells' / 'spreadtrim.spice'}"]


def rout_table(directory):
    """ROUT1 in kohm for every code, from a dc run of routpair."""
    body = (ROOT / "benches" / "routpair_table.sp").read_text().splitlines()[1:]
    return parse_table(simulate("routpair_table", header_lines("routpair table") + body, directory))


def parse_table(text):
    table = {}
    for line in text.splitlines():
        match = TABLE_LINE.match(line.strip())
        if match:
            try:
                table[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"unreadable line in the routpair table: {line.strip()}")
    if sorted(table) != list(range(CODES)):
        raise MeasureError(f"routpair table holds {len(table)} of {CODES} codes")
    if not all(math.isfinite(value) and value > 0 for value in table.values()):
        raise MeasureError("routpair table holds a resistance that is not a positive number")
    return table


def oscillator(name, points, code, directory, options=(), stop=STOP, final_periods=FINAL_PERIODS):
    """Frequency at each (supply, temperature) point at one code: each point an ngspice run of
    its own, side by side as the cores allow."""
    decks = {}
    for index, (supply, temperature) in enumerate(points):
        lines = header_lines(f"{name} at code {code}, {supply} V, {temperature} C")
        lines += [f".option {option}" for option in options]
        lines += [f".param supply={supply} en_off=1", f".param {bits(code)}",
                  f".include {ROOT / 'benches' / 'oscillator.inc'}", ".control",
                  "set wr_singlescale", "set wr_vecnames", "save clk en vmeas#branch",
                  f"alterparam supply={supply}", "reset", f"option temp={temperature}",
                  f"tran 1n {stop} 0 3n", f"wrdata {name}_{index}.txt v(clk) v(en) i(vmeas)", ".endc", ".end"]
        decks[f"{name}_{index}"] = lines
    simulate_together(decks, directory)
    frequencies = []
    for index, (supply, temperature) in enumerate(points):
        table = oscmeasure.read_table(directory / f"{name}_{index}.txt")
        frequencies.append(oscmeasure.clock_figures(table, supply, final_periods=final_periods)["freq_mhz"])
    return frequencies


def predicted(frequency, table, reference, code):
    """Frequency at another code, taking the period to scale with ROUT."""
    return frequency * table[reference] / table[code]


def nearest_code(frequency, table, reference=NOMINAL_CODE):
    return min(range(CODES), key=lambda code: abs(predicted(frequency, table, reference, code) - TARGET_MHZ))


def error_pct(frequency):
    return 100 * (frequency - TARGET_MHZ) / TARGET_MHZ


def half_step_pct(table, code):
    """Half the change in frequency from this code to its neighbour on the far side, in percent."""
    neighbour = code + 1 if code < CODES - 1 else code - 1
    return 50 * abs(table[neighbour] / table[code] - 1)


def next_code(measured, code):
    """The neighbour on the side of the target: more units when the clock is fast."""
    step = 1 if measured[code] > TARGET_MHZ else -1
    return min(max(code + step, 0), CODES - 1)


def secant_code(measured, table, code, other):
    """Code at the target on the line through two measured periods against ROUT."""
    rout_a, rout_b = table[code], table[other]
    period_a, period_b = 1 / measured[code], 1 / measured[other]
    if rout_a == rout_b or period_a == period_b:
        return next_code(measured, code)
    slope = (period_a - period_b) / (rout_a - rout_b)
    rout = rout_a + (1 / TARGET_MHZ - period_a) / slope
    return min(range(CODES), key=lambda candidate: abs(table[candidate] - rout))


def guide(name, point, code, directory):
    """A short run at the default tolerance, only to choose the next code."""
    return oscillator(name, [point], code, directory, stop=GUIDE_STOP, final_periods=GUIDE_PERIODS)[0]


def judged(name, point, code, directory):
    """A full run at the trim's tolerance, whose frequency the row judges."""
    return oscillator(name, [point], code, directory, TRIM_OPTIONS, TRIM_STOP, TRIM_PERIODS)[0]


def guided_code(table, point, directory):
    """Code chosen by the guide runs, with the nominal guide as read and every guide as corrected."""
    nominal = guide("guide_nominal", point, NOMINAL_CODE, directory)
    guides = {NOMINAL_CODE: nominal / GUIDE_READS_FAST}
    code = nearest_code(guides[NOMINAL_CODE], table)
    # the comparator delay is a part of the period that does not scale with ROUT, so a
    # prediction far from the nominal code is corrected on a line through two guides
    if abs(code - NOMINAL_CODE) >= LINE_CODES:
        guides[code] = guide(f"guide_code{code}", point, code, directory) / GUIDE_READS_FAST
        code = secant_code(guides, table, code, NOMINAL_CODE)
    return code, nominal, guides


def trim(directory, supply, temperature):
    table = rout_table(directory)
    point = (supply, temperature)
    code, nominal, guides = guided_code(table, point, directory)
    guided = code

    # a code within half a step of the target is the best one, so the search stops there
    measured = {}
    while len(measured) < TRIM_RUNS:
        measured[code] = judged(f"code{code}", point, code, directory)
        if abs(error_pct(measured[code])) <= half_step_pct(table, code):
            break
        if len(measured) > 1 and abs(error_pct(measured[code])) >= min(
                abs(error_pct(measured[other])) for other in measured if other != code):
            break
        # the line runs from this judged run to the guide farthest from it
        farthest = max(guides, key=lambda other: abs(other - code))
        neighbour = secant_code({**guides, **measured}, table, code, farthest) if farthest != code else code
        if neighbour == code or neighbour in measured:
            neighbour = next_code(measured, code)
        if neighbour in measured:
            break
        code = neighbour

    best = min(measured, key=lambda candidate: abs(error_pct(measured[candidate])))
    print(f"guide_nominal_freq_mhz = {nominal:.6g}")
    # the code that the drift and supply benches hold, which is the search's first judged code
    print(f"guided_code = {guided}")
    print(f"best_code = {best}")
    print(f"best_freq_mhz = {measured[best]:.6g}")
    print(f"best_error_pct = {abs(error_pct(measured[best])):.6g}")
    print(f"half_step_pct = {half_step_pct(table, best):.6g}")
    print(f"guide_runs = {len(guides)}")
    print(f"judged_runs = {len(measured)}")


def calibrated_code(directory, temperature_at_trim=27, supply_at_trim=1.8):
    """The code that the trim search's guides choose at 1.8 V and 27 C, without its judged runs."""
    table = rout_table(directory)
    code, nominal, guides = guided_code(table, (supply_at_trim, temperature_at_trim), directory)
    print(f"calibration_freq_mhz = {nominal:.6g}")
    print(f"code = {code}")
    print(f"guide_runs = {len(guides)}")
    return code


def drift(directory, supply):
    code = calibrated_code(directory)
    cold, room, hot = oscillator("drift", [(supply, -40), (supply, 27), (supply, 125)], code, directory)
    print(f"freq_cold_mhz = {cold:.6g}")
    print(f"freq_room_mhz = {room:.6g}")
    print(f"freq_hot_mhz = {hot:.6g}")
    print(f"change_cold_pct = {oscmeasure.change_pct(room, cold):.6g}")
    print(f"change_hot_pct = {oscmeasure.change_pct(room, hot):.6g}")
    print(f"drift_pct = {abs(oscmeasure.worst_change(room, [cold, hot])):.6g}")


def supply_bench(directory, temperature):
    code = calibrated_code(directory)
    low, mid, high = oscillator("supply", [(1.6, temperature), (1.8, temperature), (1.98, temperature)],
                                code, directory)
    print(f"freq_1v6_mhz = {low:.6g}")
    print(f"freq_1v8_mhz = {mid:.6g}")
    print(f"freq_1v98_mhz = {high:.6g}")
    print(f"change_low_pct = {oscmeasure.change_pct(mid, low):.6g}")
    print(f"change_high_pct = {oscmeasure.change_pct(mid, high):.6g}")
    print(f"change_pct = {abs(oscmeasure.worst_change(mid, [low, high])):.6g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["trim", "code", "drift", "supply"])
    args = parser.parse_args()
    directory = Path(environment("SIGNOFF_DIR"))
    supply = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))
    if args.bench == "trim":
        trim(directory, supply, temperature)
    elif args.bench == "code":
        calibrated_code(directory)
    elif args.bench == "drift":
        drift(directory, supply)
    else:
        supply_bench(directory, temperature)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"oscbench: {error}", file=sys.stderr)
        sys.exit(1)
