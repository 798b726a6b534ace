#!/usr/bin/env python3
"""The real-number model's parameters from block benches, and the model against the whole oscillator."""
import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import oscbench
import oscmeasure
from oscbench import NOMINAL_CODE, ROOT, bits, environment, header_lines
from oscmeasure import MeasureError

MODEL = ROOT / "model" / "spreadtrim_model.sv"
# the block benches, whose ramps give the model its C and TD, run at the trim's reltol 1e-4
# (design notes, Model, item 5)
SETTINGS = [f".option {option}" for option in oscbench.TRIM_OPTIONS]
# the whole oscillator that the model is compared with runs at the default tolerance, as the
# osc, drift and supply benches do; it reads 0.18 to 0.33% fast there against reltol 1e-4
# (codes 0, 52 and 127 at the three corners), so the agreement figure holds that much of
# numerical error, against the row's 1%, for less than half the run time (design notes,
# CI time and the core pool)
COMPARISON_SETTINGS = []
TESTBENCH = ROOT / "benches" / "model_tb.sv"
CODES = (0, NOMINAL_CODE, 127)
STEP = "3n"

# the ramp bench starts from the operating point with the latch held off for
# 0.1 us; each capacitor's first ramp starts with the ich node charged and its
# second still reads up to 1.4% short (ff_hot), so both are skipped and every
# later complete ramp is measured, at least RAMPS_MEASURED a capacitor
RAMPS_SKIPPED = 2
RAMPS_MEASURED = 3
LATCH_RELEASE_US = 0.1

# the start-up run stops at the first ramp (stop when), which ss_cold reaches 8 us after en
START_STOP = "15u"
START_STEP = "10n"

# whole oscillator: en at 2 us (oscillator.inc), then the slow part of the
# threshold's settling, then the final window and the periods that the
# measurement wants before it
EN_US = 2.0
SETTLE_US = 8.0
FINAL_PERIODS = 8
STOP_MARGIN = 1.05
# the nominal ramp run is long enough for the slowest clock that the function row allows
MIN_FREQ_MHZ = 0.7

MODEL_PERIODS = 20

TABLE_LINE = re.compile(r"^(ibr|ich|vth)_code(\d+)\s*=\s*(\S+)\s*$")
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def write_rout_file(table, path):
    """ROUT in ohm, one line a code, from the table in kohm."""
    if sorted(table) != list(range(oscbench.CODES)):
        raise MeasureError(f"ROUT table holds {len(table)} of {oscbench.CODES} codes")
    path.write_text("".join(f"{1e3 * table[code]:.9g}\n" for code in range(oscbench.CODES)))
    return path


def trim_alters(code, supply):
    return [f"alter vt{bit} dc = {((code >> bit) & 1) * supply}" for bit in range(7)]


def side_ramps(time, starts, capacitor, vo1, ends):
    """(start, crossing, end) of each ramp of one capacitor: from its phase edge to the capacitor
    reaching vo1, and on to the other capacitor's phase edge."""
    above = oscmeasure.crossings(time, [a - b for a, b in zip(capacitor, vo1)], 0.0, True)
    ramps = []
    for index, start in enumerate(starts):
        following = starts[index + 1] if index + 1 < len(starts) else math.inf
        cross = next((moment for moment in above if start < moment < following), None)
        end = next((moment for moment in ends if cross is not None and cross < moment < following), None)
        if end is None:
            break
        ramps.append((start, cross, end))
    return ramps


def ramp_figures(table, supply, skipped=RAMPS_SKIPPED, measured=RAMPS_MEASURED):
    """Mean ramp of c1 and c2 from the phase edge to the capacitor reaching vo1, mean delay of c1
    from there to the next phase edge (phi falling), and mean ich level on the ramps."""
    time = oscmeasure.column(table, "time")
    level = supply / 2
    phib = oscmeasure.crossings(time, oscmeasure.column(table, "v(phib)"), level, False)
    phi = oscmeasure.crossings(time, oscmeasure.column(table, "v(phi)"), level, False)
    vo1 = oscmeasure.column(table, "v(vo1)")
    ich = oscmeasure.column(table, "v(ich)")

    sides = []
    for name, starts, ends in (("v(vc1)", phib, phi), ("v(vc2)", phi, phib)):
        ramps = side_ramps(time, starts, oscmeasure.column(table, name), vo1, ends)
        if len(ramps) < skipped + measured:
            raise MeasureError(f"{len(ramps)} complete ramps of {name}, {skipped + measured} needed")
        sides.append(ramps[skipped:])

    # The ramps of both capacitors are weighted alike, because a period holds one of
    # each. The delay is c1's alone: c2's ends on the ideal comparator.
    def mean(value, ramps_of):
        return sum(sum(value(*ramp) for ramp in ramps) / len(ramps) for ramps in ramps_of) / len(ramps_of)

    return {
        "ramp_s": mean(lambda start, cross, end: cross - start, sides),
        "td_s": mean(lambda start, cross, end: end - cross, sides[:1]),
        "ich_v": mean(lambda start, cross, end: oscmeasure.average(time, ich, start, cross), sides),
    }


def start_delay(table, supply):
    """Time from en rising to the first phase edge (phib falling), the start of the first ramp."""
    time = oscmeasure.column(table, "time")
    level = supply / 2
    enable = oscmeasure.crossings(time, oscmeasure.column(table, "v(en)"), level, True)
    if not enable:
        raise MeasureError("en never rises in the start-up run")
    starts = [moment for moment in oscmeasure.crossings(time, oscmeasure.column(table, "v(phib)"), level, False)
              if moment > enable[0]]
    if not starts:
        raise MeasureError("no ramp starts in the start-up run")
    return starts[0] - enable[0]


def ramp_head(supply):
    body = (ROOT / "benches" / "model_ramp.sp").read_text().splitlines()[1:]
    return header_lines("model ramp") + SETTINGS + [f".param supply={supply}", f".param {bits(NOMINAL_CODE)}"] + body


def ramp_deck(supply, code, period_us):
    """Ramps from the operating point at one code, with the core's en high throughout."""
    stop = LATCH_RELEASE_US + STOP_MARGIN * (RAMPS_SKIPPED + RAMPS_MEASURED + 1) * period_us
    return ramp_head(supply) + [".control", "set wr_singlescale", "set wr_vecnames",
                                "save en vc1 vc2 vo1 phi phib ich",
                                f"alter @ven[pwl] = [ 0 {supply} 1 {supply} ]"] + trim_alters(code, supply) + [
        f"tran 1n {stop:.4g}u 0 {STEP}",
        f"wrdata model_ramp_{code}.txt v(en) v(vc1) v(vc2) v(vo1) v(phi) v(phib) v(ich)", "destroy all",
        ".endc", ".end"]


def nominal_ramps(directory, supply):
    """Start-up delay from en, and beside it ramps from the operating point at the nominal code."""
    start_lines = ramp_head(supply) + [".control", "set wr_singlescale", "set wr_vecnames", "save en phib",
                                       f"stop when v(phib) < {supply / 2}", f"tran 1n {START_STOP} 0 {START_STEP}",
                                       "wrdata model_start.txt v(en) v(phib)", ".endc", ".end"]
    oscbench.simulate_together({"model_start": start_lines, "model_ramp": ramp_deck(supply, NOMINAL_CODE, 1 / MIN_FREQ_MHZ)},
                      directory)
    start = start_delay(oscmeasure.read_table(directory / "model_start.txt"), supply)
    return start, ramp_figures(oscmeasure.read_table(directory / f"model_ramp_{NOMINAL_CODE}.txt"), supply)


def nominal_period_us(ramp):
    return 2e6 * (ramp["ramp_s"] + ramp["td_s"])


def other_ramps(directory, supply, table, codes, nominal):
    """Ramps at the other codes, side by side, with run lengths scaled from the nominal period."""
    others = [code for code in codes if code != NOMINAL_CODE]
    decks = {f"model_ramp_code{code}": ramp_deck(supply, code, nominal_period_us(nominal) * table[code] / table[NOMINAL_CODE])
             for code in others}
    if decks:
        oscbench.simulate_together(decks, directory)
    ramps = {NOMINAL_CODE: nominal}
    for code in others:
        ramps[code] = ramp_figures(oscmeasure.read_table(directory / f"model_ramp_{code}.txt"), supply)
    return ramps


def core_bench(directory, supply, holds):
    """IBR into ROUT1, ICH into its held level and vo1, from operating points at each code."""
    body = (ROOT / "benches" / "model_core.sp").read_text().splitlines()[1:]
    lines = header_lines("model core") + [f".param supply={supply} ich_hold={holds[NOMINAL_CODE]}",
                                          f".param {bits(NOMINAL_CODE)}"] + body
    lines += [".control"]
    for code, hold in holds.items():
        lines += trim_alters(code, supply) + [f"alter vich dc = {hold}", "op",
                                              f"let ibr_code{code} = i(vibr)", f"let ich_code{code} = i(vich)",
                                              f"let vth_code{code} = v(vo1)",
                                              f"print ibr_code{code} ich_code{code} vth_code{code}"]
    lines += [".endc", ".end"]
    return parse_core(oscbench.simulate("model_core", lines, directory), holds)


def parse_core(text, codes):
    currents = {}
    for line in text.splitlines():
        match = TABLE_LINE.match(line.strip())
        if match:
            try:
                currents.setdefault(int(match.group(2)), {})[match.group(1)] = float(match.group(3))
            except ValueError:
                raise MeasureError(f"unreadable line from the core bench: {line.strip()}")
    for code in codes:
        values = currents.get(code, {})
        if sorted(values) != ["ibr", "ich", "vth"]:
            raise MeasureError(f"the core bench gave no IBR, ICH and vo1 at code {code}")
        if not all(math.isfinite(value) and value > 0 for value in values.values()):
            raise MeasureError(f"the core bench gave a current or threshold that is not positive at code {code}")
    return currents


def interpolated(values, table, code):
    """A value at any code, on a straight line in ROUT between the nominal code and the measured
    code on the same side of it."""
    ends = sorted(values)
    side = [other for other in ends if (other - NOMINAL_CODE) * (code - NOMINAL_CODE) > 0]
    if code in values or not side:
        return values.get(code, values[NOMINAL_CODE])
    other = min(side, key=lambda candidate: abs(candidate - code))
    share = (table[code] - table[NOMINAL_CODE]) / (table[other] - table[NOMINAL_CODE])
    return values[NOMINAL_CODE] + share * (values[other] - values[NOMINAL_CODE])


def write_code_file(found, table, path):
    """IBR, ICH, C and TD for every code, one line a code."""
    lines = []
    for code in range(oscbench.CODES):
        row = [interpolated({measured: found[measured][key] for measured in found}, table, code)
               for key in ("ibr", "ich", "c", "td")]
        lines.append(" ".join(f"{value:.9g}" for value in row) + "\n")
    path.write_text("".join(lines))
    return path


def block_parameters(table, ramps, core):
    """IBR, ICH, C and TD at each code that the block benches ran: C is the effective capacitance
    that the measured ramp gives with ICH and VTH = ROUT IBR."""
    found = {}
    for code in ramps:
        vth = 1e3 * table[code] * core[code]["ibr"]
        found[code] = {"ibr": core[code]["ibr"], "ich": core[code]["ich"],
                       "c": core[code]["ich"] * ramps[code]["ramp_s"] / vth, "td": ramps[code]["td_s"]}
    return found


def finish_parameters(directory, supply, table, codes, start, nominal):
    """The ramps at the other codes and the core bench, then the model's files and parameters."""
    if NOMINAL_CODE not in codes:
        raise MeasureError(f"the block benches must run at the nominal code {NOMINAL_CODE}")
    ramps = other_ramps(directory, supply, table, codes, nominal)
    core = core_bench(directory, supply, {code: ramps[code]["ich_v"] for code in codes})
    found = block_parameters(table, ramps, core)

    values = found[NOMINAL_CODE]
    return {
        "rout_file": write_rout_file(table, directory / "model_rout.txt"),
        "code_file": write_code_file(found, table, directory / "model_codes.txt"),
        "ibr": values["ibr"],
        "ich": values["ich"],
        "c": values["c"],
        "td": values["td"],
        "start": start,
        "codes": found,
    }


def compile_model(directory, parameters, testbench, top, sources=(), options=()):
    """An Icarus build of a testbench around the model, with this corner's parameters."""
    build = directory / f"{top}.vvp"
    overrides = [f"-P{top}.{name}={parameters[key]:.9g}"
                 for name, key in (("IBR", "ibr"), ("ICH", "ich"), ("C", "c"), ("TD", "td"), ("START", "start"))]
    run_logged(["iverilog", "-g2012", "-o", str(build), f'-DROUT_FILE="{parameters["rout_file"]}"',
                f'-DCODE_FILE="{parameters["code_file"]}"', *options, *overrides,
                str(testbench), *(str(source) for source in sources), str(MODEL)],
               directory / f"{top}_compile.log")
    return build


def model_frequencies(directory, parameters, codes):
    """Mean clock frequency of the model after start at each code, from Icarus, in MHz."""
    build = compile_model(directory, parameters, TESTBENCH, "model_tb", options=[f"-Pmodel_tb.PERIODS={MODEL_PERIODS}"])
    frequencies = {}
    for code in codes:
        log = directory / f"model_{code}.log"
        figures = model_figures(run_logged(["vvp", "-n", str(build), f"+code={code}"], log))
        if figures.get("code") != code:
            raise MeasureError(f"the model did not report code {code}, see {log}")
        frequencies[code] = figures["freq_mhz"]
    return frequencies


def model_figures(text):
    """Figures that the model testbench prints, with the frequency checked."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"unreadable line from the model testbench: {line.strip()}")
    frequency = figures.get("freq_mhz")
    if frequency is None or not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError("the model testbench gave no positive frequency")
    if "code" in figures:
        figures["code"] = int(figures["code"])
    return figures


def run_logged(command, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=log.parent, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)\s*:", text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"{command[0]} failed, see {log}")
    return text


def stop_us(start_s, period_s):
    """Run length of a whole-oscillator transient: en, the start, the settling of the threshold
    and the period, then the final window with a margin."""
    settle_us = max(SETTLE_US, oscmeasure.LEAD_PERIODS * 1e6 * period_s)
    return EN_US + 1e6 * start_s + settle_us + STOP_MARGIN * (FINAL_PERIODS + 1) * 1e6 * period_s


def transistor_deck(supply, code, stop):
    """The whole oscillator from en at one code."""
    return header_lines(f"model bench, whole oscillator at code {code}") + COMPARISON_SETTINGS + [
        f".param supply={supply} en_off=1", f".param {bits(code)}",
        f".include {ROOT / 'benches' / 'oscillator.inc'}", ".control", "set wr_singlescale", "set wr_vecnames",
        "save clk en vmeas#branch", f"tran 1n {stop:.4g}u 0 {STEP}",
        f"wrdata model_osc_{code}.txt v(clk) v(en) i(vmeas)", ".endc", ".end"]


def transistor_frequency(directory, supply, code):
    table = oscmeasure.read_table(directory / f"model_osc_{code}.txt")
    return oscmeasure.clock_figures(table, supply, final_periods=FINAL_PERIODS)["freq_mhz"]


def agreement_pct(model, transistor):
    """Worst difference of the model's frequency from the transistors', in percent of the latter."""
    if not model or sorted(model) != sorted(transistor):
        raise MeasureError("model and transistor frequencies are not at the same codes")
    return max(abs(100 * (model[code] - transistor[code]) / transistor[code]) for code in model)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", type=lambda text: tuple(int(code) for code in text.split(",")), default=CODES,
                        help="codes at which the model is compared with the whole oscillator")
    args = parser.parse_args()
    compared = args.codes
    if not compared or not all(0 <= code < oscbench.CODES for code in compared):
        raise MeasureError(f"codes to compare must lie in 0 to {oscbench.CODES - 1}")
    directory = Path(environment("SIGNOFF_DIR"))
    supply = float(environment("SIGNOFF_VDD"))
    table = oscbench.rout_table(directory)
    start, nominal = nominal_ramps(directory, supply)

    # the whole oscillator at each code runs beside the remaining block benches, one
    # ngspice process each as the run's cores allow, with its length from the start and the nominal period
    stops = {code: stop_us(start, 1e-6 * nominal_period_us(nominal) * table[code] / table[NOMINAL_CODE])
             for code in compared}
    with ThreadPoolExecutor(max_workers=len(compared) + 1) as pool:
        runs = [pool.submit(oscbench.simulate, f"model_osc_{code}", transistor_deck(supply, code, stop), directory)
                for code, stop in stops.items()]
        blocks = pool.submit(finish_parameters, directory, supply, table, CODES, start, nominal)
        found = blocks.result()
        for run in runs:
            run.result()
    transistor = {code: transistor_frequency(directory, supply, code) for code in compared}
    model = model_frequencies(directory, found, compared)

    for code in compared:
        print(f"model_freq_mhz_code{code} = {model[code]:.6g}")
        print(f"transistor_freq_mhz_code{code} = {transistor[code]:.6g}")
        print(f"error_pct_code{code} = {100 * (model[code] - transistor[code]) / transistor[code]:.6g}")
    for code in CODES:
        values = found["codes"][code]
        suffix = "" if code == NOMINAL_CODE else f"_code{code}"
        print(f"ibr_ua{suffix} = {1e6 * values['ibr']:.6g}")
        print(f"ich_ua{suffix} = {1e6 * values['ich']:.6g}")
        print(f"c_pf{suffix} = {1e12 * values['c']:.6g}")
        print(f"td_ns{suffix} = {1e9 * values['td']:.6g}")
    print(f"start_us = {1e6 * found['start']:.6g}")
    print(f"agreement_pct = {agreement_pct(model, transistor):.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"modelbench: {error}", file=sys.stderr)
        sys.exit(1)
