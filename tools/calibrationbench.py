#!/usr/bin/env python3
"""Command bench: the calibration engine trims the real-number model, whose parameters come
from the block benches at this corner, for 8 ms."""
import sys
from pathlib import Path

import modelbench
from modelbench import ROOT, compile_model, model_figures, parameters, run_logged
from oscbench import environment
from oscmeasure import MeasureError

TESTBENCH = ROOT / "benches" / "calibration_tb.sv"
ENGINE = ROOT / "rtl" / "cal_engine.sv"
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


def main():
    directory = Path(environment("SIGNOFF_DIR"))
    supply = float(environment("SIGNOFF_VDD"))
    found = parameters(directory, supply, modelbench.CODES)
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
