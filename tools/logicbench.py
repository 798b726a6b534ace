#!/usr/bin/env python3
"""Command benches of the calibration engine in Icarus: engine_bench and engine_reset."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ENGINE = ROOT / "rtl/cal_engine.sv"
MODEL = ROOT / "model/spreadtrim_model.sv"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
FIGURES = {"bench": "failures", "reset": "unknown_outputs"}


class BenchError(Exception):
    pass


def ideal_table():
    """ROUT of 173 + code units of 2 kohm, one line a code."""
    return "".join(f"{2000 * (173 + code)}\n" for code in range(128))


def figure(text, name):
    """The value printed as 'name = number', which must appear exactly once."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{name} printed {len(values)} times")
    try:
        value = int(values[0])
    except ValueError:
        raise BenchError(f"{name} is not a count: {values[0]!r}") from None
    if value < 0:
        raise BenchError(f"{name} is negative: {value}")
    return value


def run(command, directory, log_name):
    result = subprocess.run(command, cwd=directory, capture_output=True, text=True)
    (directory / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {directory / log_name}")
    return result.stdout


def synthesise(directory):
    """Gate netlist for sky130_fd_sc_hd, renamed so that it can sit beside the RTL."""
    liberty = Path(os.environ["PDK_ROOT"]) / CELLS / "lib" / LIBERTY
    script = "; ".join([
        f"read_slang {ENGINE}",
        "synth -top cal_engine -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "rename cal_engine cal_engine_netlist",
        "write_verilog -noattr netlist.v",
    ])
    run(["yosys", "-q", "-p", script], directory, "synth.log")
    return directory / "netlist.v"


def main(argv):
    if len(argv) != 1 or argv[0] not in FIGURES:
        raise BenchError("usage: logicbench.py bench|reset")
    name = argv[0]
    directory = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / f"engine_{name}")).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "rout_ideal.txt").write_text(ideal_table())

    command = ["iverilog", "-g2012", "-o", "sim.vvp", '-DROUT_TABLE="rout_ideal.txt"']
    if name == "reset":
        cells = Path(os.environ["PDK_ROOT"]) / CELLS / "verilog"
        command += ["-DNETLIST", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
                    str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v"),
                    str(synthesise(directory))]
    command += [str(ENGINE), str(MODEL), str(ROOT / f"benches/engine_{name}.sv")]
    run(command, directory, "compile.log")

    output = run(["vvp", "-n", "sim.vvp"], directory, "sim.log")
    figure(output, FIGURES[name])
    sys.stdout.write(output)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, KeyError, OSError) as problem:
        print(f"logicbench: {problem}", file=sys.stderr)
        sys.exit(1)
