#!/usr/bin/env python3
"""Command bench: the calibration engine trims the real-number model, whose parameters come
from the block benches at this corner, for 8 ms."""
import sys
from pathlib import Path

import modelbench
from modelbench import ROOT, compile_model, finish_parameters, model_figures, nominal_ramps, run_logged
from oscbench import NOMINAL_CODE, environment, rout_table
from oscmeasure import MeasureError

TESTBENCH = ROOT / "benches" / "calibration_tb.sv"
ENGINE = ROOT / "rtl" / "cal_engine.sv"
# the engine's code is predicted from the nominal ramp and the routpair table; within
# this many codes of the nominal one the model's nominal values are good to about
# 0.07% (they drift by 0.9% over the 75 codes to 127 at tt), so no end ramp is run
NEAR_NOMINAL_CODES = 6
FIGURES = ("code", "engine_error", "done_ms", "untrimmed_freq_mhz", "untrimmed_error_pct",
           "freq_mhz", "signed_error_pct", "error_pct")


def calibration_figures(text):
    """What the calibration testbench prints, every figure present and the engine without error."""
    figures = model_figures(text)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasureError(f"the calibration testbench printed no {', '.join(missing)}")
    if figures["engine_error"] != 0:
        raise MeasureError(f"the engine raised error at code {figures['code']}")
    if not 0 <= figures["code"] <= 127:
        raise MeasureError(f"the engine latched code {figures['code']}, outside 0 to 127")
    return figures


def ramp_codes(table, nominal, target_mhz=1.0):
    """Codes for the block benches: the nominal one, and the end of the range on the side
    of the code that the search will end on. That code is predicted with the whole period
    scaled by ROUT, which is good to a few codes."""
    frequency = 1 / modelbench.nominal_period_us(nominal)
    predicted = min(table, key=lambda code: abs(frequency * table[NOMINAL_CODE] / table[code] - target_mhz))
    if predicted < NOMINAL_CODE - NEAR_NOMINAL_CODES:
        return (0, NOMINAL_CODE)
    if predicted > NOMINAL_CODE + NEAR_NOMINAL_CODES:
        return (NOMINAL_CODE, max(table))
    return (NOMINAL_CODE,)


def main():
    # the block benches run side by side as the run's cores allow (cores.py)
    directory = Path(environment("SIGNOFF_DIR"))
    supply = float(environment("SIGNOFF_VDD"))
    table = rout_table(directory)
    start, nominal = nominal_ramps(directory, supply)
    found = finish_parameters(directory, supply, table, ramp_codes(table, nominal), start, nominal)
    build = compile_model(directory, found, TESTBENCH, "calibration_tb", sources=[ENGINE])
    figures = calibration_figures(run_logged(["vvp", "-n", str(build)], directory / "calibration_tb.log"))
    for name in FIGURES:
        if name != "engine_error":
            print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"calibrationbench: {error}", file=sys.stderr)
        sys.exit(1)
