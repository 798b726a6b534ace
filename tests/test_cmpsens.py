import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import cmpsens  # noqa: E402

CELL = """.subckt comparator vdd vss en vbp inp inn out
xmp1a p1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ side 1
xmp2a p2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ side 2
xmn1 p1 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode
xmn2 p2 p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmn1
xmq1 p1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off
.ends comparator
"""


def write_run(folder, figures):
    run = folder / "spec" / "comparator_sens" / folder.name
    run.mkdir(parents=True)
    (run / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_devices_and_sigma(tmp_path):
    cell = tmp_path / "comparator.spice"
    cell.write_text(CELL)
    found = cmpsens.devices(cell)
    assert found["xmn1"] == ("nfet_01v8_lvt", 2.0, 4.0)
    assert found["xmp1a"] == ("pfet_01v8_lvt", 2.5, 1.5)
    assert cmpsens.sigma_mv("nfet_01v8_lvt", 2.0, 4.0) == pytest.approx(5.456 / math.sqrt(8))
    assert cmpsens.sigma_mv("pfet_01v8_lvt", 2.5, 1.5) == pytest.approx(10.89 / math.sqrt(3.75))


def test_shares_add_as_root_sum(tmp_path):
    cell = tmp_path / "comparator.spice"
    cell.write_text(CELL)
    folder = tmp_path / "tt"
    write_run(folder, {
        "base_up_mv": 6.0, "base_down_mv": -8.0,
        "up_xmp1a_mv": 6.9, "down_xmp1a_mv": -7.1,
        "up_xmp2a_mv": 5.1, "down_xmp2a_mv": -8.9,
        "up_xmn1_mv": 6.6, "down_xmn1_mv": -7.4,
        "up_xmn2_mv": 5.4, "down_xmn2_mv": -8.6,
    })
    lines, totals = cmpsens.table("tt", cmpsens.figures(folder), cmpsens.devices(cell))
    pair = 0.9 * 10.89 / math.sqrt(3.75) * math.sqrt(2)
    loads = 0.6 * 5.456 / math.sqrt(8) * math.sqrt(2)
    assert totals["offset"] == pytest.approx(math.hypot(pair, loads), rel=1e-6)
    assert totals["hysteresis"] == pytest.approx(0.0, abs=1e-9)
    assert any(line.startswith("# not shifted") and "xmq1" in line for line in lines)


def test_missing_run_is_an_error(tmp_path):
    cell = tmp_path / "comparator.spice"
    cell.write_text(CELL)
    folder = tmp_path / "tt"
    write_run(folder, {"base_up_mv": 6.0, "base_down_mv": -8.0, "up_xmp1a_mv": 6.9, "down_xmp1a_mv": -7.1})
    with pytest.raises(cmpsens.SensError):
        cmpsens.table("tt", cmpsens.figures(folder), cmpsens.devices(cell))
