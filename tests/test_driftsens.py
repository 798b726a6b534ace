import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import driftsens  # noqa: E402

CELL = """.subckt comparator vdd vss en vbp inp inn out
xmp1a p1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ side 1
xmp2a p2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ side 2
xmn1 p1 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode
xmn2 p2 p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmn1
.ends comparator
"""

CORE = (["xm1", "xm1c"] + [f"xm2{c}" for c in "abcdefgh"] + [f"xm2c{c}" for c in "abcdefgh"]
        + [f"xmldo{i}" for i in range(1, 9)] + [f"xmch{i}" for i in range(1, 6)]
        + ["xmpd1", "xmpc1", "xmpc2", "xmpc3", "xmpd2", "xmk1", "xmk2"])
OTA = ["xm1a", "xm1b", "xm2a", "xm2b", "xm3", "xm4"]
VTH = {-40.0: 0.44, 27.0: 0.40, 125.0: 0.36}


def sensitivity_log(temperature, sens=None, printed=None, sigma=0.5):
    """A sensitivity run.log with every unit at sens 0 unless given."""
    sens = sens or {}
    lines = ["Doing analysis at TEMP = 27.000000"]
    lines += [f"unit {dev} sens {sens.get(dev, 0.0)} sigma {sigma}" for dev in CORE]
    lines += [f"ota {dev} sens {sens.get(dev, 0.0)} sigma 1.0" for dev in OTA]
    figures = {"vth_v": VTH[temperature], "state_min": 1, "rout1_sens": 0, "rout2_sens": 0, "r1a_sens": 0,
               "r1b_sens": 0, "r0_sens": 0, "rout_sigma_pct": 0.1, "r1_sigma_pct": 0.2, "r0_sigma_pct": 0.3}
    figures.update(printed or {})
    lines += [f"{name} = {value}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def comparator_log(shift=None):
    shift = shift or {}
    figures = {"base_up_mv": 5.0, "base_down_mv": -6.0}
    for dev in ("xmp1a", "xmp2a", "xmn1", "xmn2"):
        figures[f"up_{dev}_mv"] = 5.0 + shift.get(dev, 0.0)
        figures[f"down_{dev}_mv"] = -6.0 + shift.get(dev, 0.0)
    return "".join(f"{name} = {value:.10e}\n" for name, value in figures.items())


def write(folder, bench, corner, texts):
    for temperature, text in texts.items():
        run = folder / "spec" / bench / f"{corner}_temp_{temperature}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)
    return str(folder)


def make_runs(tmp_path, sens_at=None, printed_at=None, shift_at=None, corner="tt"):
    sens_at = sens_at or {}
    printed_at = printed_at or {}
    shift_at = shift_at or {}
    sensitivity = write(tmp_path / f"sens_{corner}", "sensitivity", corner,
                        {t: sensitivity_log(t, sens_at.get(t), printed_at.get(t)) for t in driftsens.TEMPERATURES})
    comparator = write(tmp_path / f"cmp_{corner}", "comparator_sens", corner,
                       {t: comparator_log(shift_at.get(t)) for t in driftsens.TEMPERATURES})
    cell = tmp_path / "comparator.spice"
    cell.write_text(CELL)
    return sensitivity, comparator, str(cell)


def rows_of(output):
    rows = {}
    for line in output.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and len(cells) == 8 and cells[0] != "group":
            rows[cells[0]] = (float(cells[6]) if cells[6] else None, float(cells[7]) if cells[7] else None)
    return rows


def run(capsys, args):
    status = driftsens.main(args)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_tilt_sign_and_ends():
    # VTH/ICH up 0.1% more at -40 C than at 27 C: the frequency falls, so change_cold falls
    cold, hot = driftsens.tilts({-40.0: 0.2, 27.0: 0.1, 125.0: 0.05}, 0.5)
    assert cold == pytest.approx(-0.05)
    assert hot == pytest.approx(0.025)


def test_one_device_known_share(tmp_path, capsys):
    sens_at = {-40.0: {"xmch1": 0.2}, 27.0: {"xmch1": 0.1}, 125.0: {"xmch1": 0.05}}
    sensitivity, comparator, cell = make_runs(tmp_path, sens_at)
    status, out, err = run(capsys, ["--cell", cell, "tt", sensitivity, comparator])
    assert status == 0, err
    rows = rows_of(out)
    assert rows["KL copy (MLDO into MCH)"] == (0.05, 0.025)
    assert rows["KP copy (MPD1 into MPC)"] == (0.0, 0.0)
    assert rows["total, root sum of squares"] == (0.05, 0.025)
    assert "largest: KL copy (MLDO into MCH) (cold)" in out


def test_units_of_a_group_add_as_root_sum(tmp_path, capsys):
    # eight M2 units, each 0.1%/mV more at -40 C, sigma 0.5 mV: 0.05 each, sqrt(8) times 0.05 in all
    sens_at = {-40.0: {f"xm2{c}": 0.1 for c in "abcdefgh"}}
    sensitivity, comparator, cell = make_runs(tmp_path, sens_at)
    status, out, err = run(capsys, ["--cell", cell, "tt", sensitivity, comparator])
    assert status == 0, err
    assert rows_of(out)["M1 against M2 (PTAT pair)"][0] == pytest.approx(0.05 * math.sqrt(8), abs=1e-3)


def test_strings_and_ota(tmp_path, capsys):
    printed_at = {125.0: {"rout1_sens": 1.0, "rout2_sens": -1.0}}
    sens_at = {125.0: {"xm3": 0.2}}
    sensitivity, comparator, cell = make_runs(tmp_path, sens_at, printed_at)
    status, out, err = run(capsys, ["--cell", cell, "tt", sensitivity, comparator])
    assert status == 0, err
    rows = rows_of(out)
    # each string 1%/% more at 125 C, sigma 0.1%: 0.1 each, root sum 0.141
    assert rows["ROUT segments (rout1, rout2 at code 52)"] == (0.0, pytest.approx(0.141, abs=1e-3))
    assert rows["OTA input offset (pair and loads)"] == (0.0, 0.2)


def test_comparator_trip_over_two_vth_both_comparators(tmp_path, capsys):
    # xmp1a's trip shifts 0.224 mV per mV at every temperature; VTH is 0.44, 0.40 and 0.36 V
    shift = {"xmp1a": 0.224}
    sensitivity, comparator, cell = make_runs(tmp_path, shift_at={t: shift for t in driftsens.TEMPERATURES})
    status, out, err = run(capsys, ["--cell", cell, "tt", sensitivity, comparator])
    assert status == 0, err
    sigma = 10.89 / math.sqrt(2.5 * 1.5)
    share = {t: 100 * 0.224e-3 / (2 * VTH[t]) for t in VTH}
    cold = abs(share[-40.0] - share[27.0]) * sigma * math.sqrt(2)
    hot = abs(share[125.0] - share[27.0]) * sigma * math.sqrt(2)
    row = rows_of(out)["comparator input pair"]
    assert row == (pytest.approx(cold, abs=1e-3), pytest.approx(hot, abs=1e-3))
    assert hot > cold
    assert rows_of(out)["comparator diode loads"] == (0.0, 0.0)


@pytest.mark.parametrize("first, second", [("xmch1", "xmpd1"), ("xmpd1", "xmch1")])
def test_largest_line_in_both_orders(tmp_path, capsys, first, second):
    sens_at = {-40.0: {first: 0.3, second: 0.1}, 125.0: {first: 0.1, second: 0.3}}
    sensitivity, comparator, cell = make_runs(tmp_path, sens_at)
    status, out, err = run(capsys, ["--cell", cell, "tt", sensitivity, comparator])
    assert status == 0, err
    names = {"xmch1": "KL copy (MLDO into MCH)", "xmpd1": "KP copy (MPD1 into MPC)"}
    assert f"largest: {names[first]} (cold), {names[second]} (hot)" in out


DRAW = """# drift record
## tt
### tt
change_cold_pct = -1.0
change_hot_pct = -1.0
### tt_sample_310001
change_cold_pct = -1.1
change_hot_pct = -0.6
### tt_sample_310002
change_cold_pct = -1.3
change_hot_pct = -0.8
### tt_sample_310003
change_cold_pct = -1.2
change_hot_pct = -0.7
"""


def test_draw_spread_leaves_out_the_nominal(tmp_path):
    record = tmp_path / "drift.txt"
    record.write_text(DRAW)
    count, cold, hot = driftsens.draw_spread(record)["tt"]
    assert count == 3
    assert cold == pytest.approx(0.1)
    assert hot == pytest.approx(0.1)


def test_draw_compared(tmp_path, capsys):
    record = tmp_path / "drift.txt"
    record.write_text(DRAW)
    sens_at = {-40.0: {"xmch1": 0.2}}
    sensitivity, comparator, cell = make_runs(tmp_path, sens_at)
    status, out, err = run(capsys, ["--cell", cell, "--draw", str(record), "tt", sensitivity, comparator])
    assert status == 0, err
    assert "3 samples at tt: change_cold sigma 0.100 %, change_hot sigma 0.100 %; table over draw 1.00 (cold)" in out


def test_draw_with_a_sample_missing_a_figure_fails(tmp_path, capsys):
    record = tmp_path / "drift.txt"
    record.write_text(DRAW.replace("change_hot_pct = -0.7\n", ""))
    sensitivity, comparator, cell = make_runs(tmp_path)
    status, _, err = run(capsys, ["--cell", cell, "--draw", str(record), "tt", sensitivity, comparator])
    assert status == 1
    assert "no change_cold_pct or change_hot_pct" in err


def test_missing_temperature_fails(tmp_path, capsys):
    sensitivity, comparator, cell = make_runs(tmp_path)
    for path in Path(sensitivity).rglob("tt_temp_125.0/run.log"):
        path.unlink()
    status, _, err = run(capsys, ["--cell", cell, "tt", sensitivity, comparator])
    assert status == 1
    assert "expected -40, 27 and 125" in err


@pytest.mark.parametrize("bad, message", [
    ("unit xmch1 sens 0.1 sigma\n", "garbled"),
    ("unit xmch1 sens nan sigma 0.5\n", "not a finite number"),
    ("unit xmch1 sens 0.1x sigma 0.5\n", "not a number"),
])
def test_garbled_unit_line_fails(tmp_path, capsys, bad, message):
    sensitivity, comparator, cell = make_runs(tmp_path)
    path = next(Path(sensitivity).rglob("tt_temp_27.0/run.log"))
    path.write_text(path.read_text().replace("unit xmch1 sens 0.0 sigma 0.5\n", bad))
    status, _, err = run(capsys, ["--cell", cell, "tt", sensitivity, comparator])
    assert status == 1
    assert message in err


def test_missing_unit_or_figure_fails(tmp_path, capsys):
    sensitivity, comparator, cell = make_runs(tmp_path)
    path = next(Path(sensitivity).rglob("tt_temp_-40.0/run.log"))
    path.write_text(path.read_text().replace("unit xmk2 sens 0.0 sigma 0.5\n", "").replace("vth_v = 0.44\n", ""))
    status, _, err = run(capsys, ["--cell", cell, "tt", sensitivity, comparator])
    assert status == 1
    assert "37 core units" in err


def test_core_not_started_fails(tmp_path, capsys):
    sensitivity, comparator, cell = make_runs(tmp_path, printed_at={27.0: {"state_min": 0}})
    status, _, err = run(capsys, ["--cell", cell, "tt", sensitivity, comparator])
    assert status == 1
    assert "did not start" in err


def test_missing_comparator_device_fails(tmp_path, capsys):
    sensitivity, comparator, cell = make_runs(tmp_path)
    path = next(Path(comparator).rglob("tt_temp_125.0/run.log"))
    path.write_text("".join(line for line in path.read_text().splitlines(True) if "up_xmn2" not in line))
    status, _, err = run(capsys, ["--cell", cell, "tt", sensitivity, comparator])
    assert status == 1
    assert "no run for xmn2" in err


def test_arguments_in_threes(tmp_path, capsys):
    status, _, err = run(capsys, ["tt", str(tmp_path)])
    assert status == 2
    assert "threes" in err


@pytest.mark.parametrize("bad", ["change_cold_pct = -1.2x\n", "change_cold_pct = nan\n"])
def test_draw_with_a_garbled_figure_fails(tmp_path, capsys, bad):
    record = tmp_path / "drift.txt"
    record.write_text(DRAW.replace("change_cold_pct = -1.2\n", bad))
    sensitivity, comparator, cell = make_runs(tmp_path)
    status, _, err = run(capsys, ["--cell", cell, "--draw", str(record), "tt", sensitivity, comparator])
    assert status == 1
    assert "not a finite number" in err
