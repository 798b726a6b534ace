import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import oscmeasure  # noqa: E402

VDD = 1.8
EDGE = 1e-9


def clock_table(periods, duty, base_current=20e-6, high_current=10e-6, enable_at=2e-6, first_rise=2.5e-6):
    """A trapezoid clock with the given periods, en rising before it."""
    points = [(0.0, 0.0, 0.0), (enable_at - EDGE, 0.0, 0.0), (enable_at + EDGE, 0.0, VDD)]
    rise = first_rise
    for period in periods:
        fall = rise + duty * period
        points += [(rise - EDGE, 0.0, VDD), (rise + EDGE, VDD, VDD),
                   (fall - EDGE, VDD, VDD), (fall + EDGE, 0.0, VDD)]
        rise += period
    points.append((rise - EDGE, 0.0, VDD))
    points.append((rise + EDGE, VDD, VDD))
    table = {"time": [], "v(clk)": [], "v(en)": [], "i(vmeas)": []}
    for moment, clk, enable in points:
        table["time"].append(moment)
        table["v(clk)"].append(clk)
        table["v(en)"].append(enable)
        table["i(vmeas)"].append(base_current + high_current * clk / VDD)
    return table


def pulse_table(pulses, enable_at=2e-6, first_rise=2.5e-6, stop_after=0.0):
    """A clock from a list of (high, low) times, en rising before it."""
    table = {"time": [0.0, enable_at - EDGE, enable_at + EDGE], "v(clk)": [0.0, 0.0, 0.0],
             "v(en)": [0.0, 0.0, VDD], "i(vmeas)": [20e-6] * 3}
    moment = first_rise
    for high, low in pulses:
        for edge, before, after in ((moment, 0.0, VDD), (moment + high, VDD, 0.0)):
            table["time"] += [edge - EDGE, edge + EDGE]
            table["v(clk)"] += [before, after]
        moment += high + low
    table["time"].append(moment + stop_after)
    table["v(clk)"].append(0.0)
    table["v(en)"] = table["v(en)"] + [VDD] * (len(table["time"]) - 3)
    table["i(vmeas)"] = [20e-6] * len(table["time"])
    return table


def write(table, path):
    names = list(table)
    rows = zip(*(table[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(repr(v) for v in row) for row in rows) + "\n")


def test_known_clock():
    figures = oscmeasure.clock_figures(clock_table([1.2e-6] * 3 + [1.0e-6] * 30, 0.4), VDD)
    assert figures["freq_mhz"] == pytest.approx(1.0, rel=1e-6)
    assert figures["untrimmed_error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.01)
    assert figures["settle_us"] == pytest.approx(4.1, abs=1e-3)
    assert figures["idd_ua"] == pytest.approx(24.0, abs=0.01)


def test_slow_clock_error_and_sign():
    figures = oscmeasure.clock_figures(clock_table([1.25e-6] * 30, 0.6), VDD)
    assert figures["freq_mhz"] == pytest.approx(0.8, rel=1e-6)
    assert figures["untrimmed_error_pct"] == pytest.approx(20.0, rel=1e-5)
    assert figures["duty_pct"] == pytest.approx(60.0, abs=0.01)
    assert figures["settle_us"] == pytest.approx(0.5, abs=1e-3)


def test_short_final_window_reads_the_last_periods():
    # 12 periods of 1.25 us, then 10 of 1.0 us: the last 10 read 1 MHz, the last 20 would not
    periods = [1.25e-6] * 12 + [1.0e-6] * 10
    figures = oscmeasure.clock_figures(clock_table(periods, 0.5), VDD, final_periods=10)
    assert figures["freq_mhz"] == pytest.approx(1.0, rel=1e-6)
    assert figures["settle_us"] == pytest.approx(0.5 + 12 * 1.25, abs=1e-3)
    with pytest.raises(oscmeasure.MeasureError):
        oscmeasure.clock_figures(clock_table(periods, 0.5), VDD)


def test_short_final_window_still_needs_lead_periods():
    with pytest.raises(oscmeasure.MeasureError):
        oscmeasure.clock_figures(clock_table([1.0e-6] * 14, 0.5), VDD, final_periods=10)
    assert oscmeasure.clock_figures(clock_table([1.0e-6] * 15, 0.5), VDD, final_periods=10)["freq_mhz"] == \
        pytest.approx(1.0, rel=1e-6)


def test_final_window_of_one_period_fails():
    with pytest.raises(oscmeasure.MeasureError):
        oscmeasure.clock_figures(clock_table([1.0e-6] * 30, 0.5), VDD, final_periods=1)


def test_command_takes_the_final_window(tmp_path):
    write(clock_table([1.25e-6] * 12 + [1.0e-6] * 10, 0.5), tmp_path / "osc.txt")
    command = [sys.executable, str(ROOT / "tools" / "oscmeasure.py"), str(tmp_path / "osc.txt"), "--vdd", "1.8"]
    result = subprocess.run(command + ["--final", "10"], capture_output=True, text=True, check=True)
    assert "freq_mhz = 1\n" in result.stdout
    assert subprocess.run(command, capture_output=True, text=True).returncode != 0


def test_probe_settles_on_period_means():
    table = clock_table([1.0e-6] * 30, 0.5)
    table["v(probe)"] = [0.5 if moment < 10e-6 else 0.4 for moment in table["time"]]
    figures = oscmeasure.clock_figures(table, VDD)
    final, settle = oscmeasure.settle_time(table, "v(probe)", figures, 0.001)
    assert final == pytest.approx(0.4, abs=1e-6)
    assert settle == pytest.approx(8.5e-6, abs=1e-9)


@pytest.mark.parametrize("others, expected", [
    ([1.01, 0.98], -2.0),
    ([0.98, 1.01], -2.0),
    ([1.03, 0.98], 3.0),
    ([0.98, 1.03], 3.0),
])
def test_worst_change_keeps_sign_in_either_order(others, expected):
    assert oscmeasure.worst_change(1.0, others) == pytest.approx(expected)


def test_worst_change_needs_values():
    with pytest.raises(oscmeasure.MeasureError):
        oscmeasure.worst_change(1.0, [])


def test_unsettled_clock_fails():
    with pytest.raises(oscmeasure.MeasureError):
        oscmeasure.clock_figures(clock_table([1.0e-6 + 0.02e-6 * k for k in range(30)], 0.5), VDD)


def test_too_few_edges_fails():
    table = oscmeasure.read_table(CASES / "osc_few_edges.txt")
    with pytest.raises(oscmeasure.MeasureError):
        oscmeasure.clock_figures(table, VDD)


def test_garbled_table_fails():
    with pytest.raises(oscmeasure.MeasureError):
        oscmeasure.read_table(CASES / "osc_garbled.txt")


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "oscmeasure.py"), str(tmp_path / "none.txt"),
                             "--vdd", "1.8"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_command_prints_figures(tmp_path):
    write(clock_table([1.0e-6] * 30, 0.5), tmp_path / "osc.txt")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "oscmeasure.py"), str(tmp_path / "osc.txt"),
                             "--vdd", "1.8"], capture_output=True, text=True, check=True)
    assert "freq_mhz = 1\n" in result.stdout
    assert "duty_pct = 50\n" in result.stdout


def ramp_table(periods, first_rise, ramp_end, duty=0.5):
    """A clock as clock_table gives it, with a supply that rises linearly to VDD at ramp_end."""
    table = clock_table(periods, duty, first_rise=first_rise)
    table["v(vdd)"] = [VDD * min(moment / ramp_end, 1.0) for moment in table["time"]]
    return table


def test_ramp_figures():
    # 5 slow periods while the supply rises, then 95 of 1 us; the supply reaches VDD at 560 us
    table = ramp_table([2.0e-6] * 5 + [1.0e-6] * 95, first_rise=500e-6, ramp_end=560e-6)
    figures = oscmeasure.ramp_figures(table, VDD)
    assert figures["freq_mhz"] == pytest.approx(1.0, rel=1e-6)
    assert figures["first_edge_us"] == pytest.approx(500.0, abs=1e-6)
    assert figures["first_edge_vdd_v"] == pytest.approx(VDD * 500 / 560, rel=1e-3)
    assert figures["ramp_end_us"] == pytest.approx(0.999 * 560, rel=1e-3)
    assert figures["edges"] == 101


def test_ramp_half_frequency():
    table = ramp_table([2.0e-6] * 40, first_rise=500e-6, ramp_end=520e-6)
    assert oscmeasure.ramp_figures(table, VDD)["freq_mhz"] == pytest.approx(0.5, rel=1e-6)


def test_ramp_without_clock_fails():
    table = ramp_table([1.0e-6] * 3, first_rise=2.5e-6, ramp_end=1e-6)
    with pytest.raises(oscmeasure.MeasureError):
        oscmeasure.ramp_figures(table, VDD)


def test_ramp_window_before_supply_settles_fails():
    # 30 periods of 1 us from 500 us, the supply reaching VDD only at 520 us, inside the final 20
    table = ramp_table([1.0e-6] * 30, first_rise=500e-6, ramp_end=520e-6)
    with pytest.raises(oscmeasure.MeasureError, match="before the supply"):
        oscmeasure.ramp_figures(table, VDD)


def test_ramp_supply_short_of_vdd_fails():
    table = ramp_table([1.0e-6] * 30, first_rise=500e-6, ramp_end=500e-6)
    table["v(vdd)"] = [0.98 * value for value in table["v(vdd)"]]
    with pytest.raises(oscmeasure.MeasureError, match="never reaches"):
        oscmeasure.ramp_figures(table, VDD)


def test_ramp_without_supply_column_fails():
    table = ramp_table([1.0e-6] * 30, first_rise=500e-6, ramp_end=400e-6)
    del table["v(vdd)"]
    with pytest.raises(oscmeasure.MeasureError, match="no column"):
        oscmeasure.ramp_figures(table, VDD)


def test_ramp_stopped_clock_fails():
    table = ramp_table([1.0e-6] * 30, first_rise=500e-6, ramp_end=400e-6)
    table["time"].append(table["time"][-1] + 10e-6)
    for name in ("v(clk)", "v(en)", "i(vmeas)", "v(vdd)"):
        table[name].append(table[name][-1])
    with pytest.raises(oscmeasure.MeasureError, match="stopped"):
        oscmeasure.ramp_figures(table, VDD)


def test_ramp_command_line(tmp_path):
    write(ramp_table([1.0e-6] * 30, first_rise=500e-6, ramp_end=400e-6), tmp_path / "rampstart.txt")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "oscmeasure.py"), str(tmp_path / "rampstart.txt"),
                             "--ramp", "--vdd", "1.8"], capture_output=True, text=True, check=True)
    assert "freq_mhz = 1\n" in result.stdout
    assert "first_edge_vdd_v = 1.8\n" in result.stdout


@pytest.mark.parametrize("duty", [0.5, 0.4, 0.6])
def test_clean_clock_shortest_pulse(duty):
    figures = oscmeasure.clock_figures(clock_table([1.0e-6] * 40, duty), VDD)
    assert figures["min_pulse_pct"] == pytest.approx(100 * min(duty, 1 - duty), abs=0.01)


@pytest.mark.parametrize("runt", [(30e-9, 470e-9), (470e-9, 30e-9)])
@pytest.mark.parametrize("place", [5, 15])
def test_runt_is_found_high_or_low(runt, place):
    pulses = [(0.5e-6, 0.5e-6)] * 40
    pulses[place:place + 1] = [runt, (0.5e-6, 0.5e-6)]
    pulses[place + 1] = (0.5e-6 - runt[0] - runt[1] + 0.5e-6, 0.5e-6)
    figures = oscmeasure.clock_figures(pulse_table(pulses), VDD)
    assert figures["min_pulse_pct"] == pytest.approx(3.0, abs=0.01)


def test_first_period_is_left_out_of_the_shortest_pulse():
    pulses = [(0.1e-6, 0.5e-6)] + [(0.5e-6, 0.5e-6)] * 40
    figures = oscmeasure.clock_figures(pulse_table(pulses), VDD)
    assert figures["min_pulse_pct"] == pytest.approx(50.0, abs=0.01)


def test_stopped_clock_fails():
    table = pulse_table([(0.5e-6, 0.5e-6)] * 40, stop_after=20e-6)
    with pytest.raises(oscmeasure.MeasureError, match="stopped"):
        oscmeasure.clock_figures(table, VDD)


def test_several_tables_are_named_by_file(tmp_path):
    write(clock_table([1.0e-6] * 30, 0.5), tmp_path / "trap.txt")
    write(clock_table([0.5e-6] * 60, 0.5), tmp_path / "gear.txt")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "oscmeasure.py"), str(tmp_path / "trap.txt"),
                             str(tmp_path / "gear.txt"), "--vdd", "1.8"], capture_output=True, text=True, check=True)
    assert "trap_freq_mhz = 1\n" in result.stdout
    assert "gear_freq_mhz = 2\n" in result.stdout


@pytest.mark.parametrize("frequency, needed, margin", [
    (1.0, 52.0, 52.0),
    (1.1, 74.5, 52.5),
    (0.8, 7.0, 7.0),
    (1.3, 119.5, 7.5),
])
def test_trim_margin_both_ends(frequency, needed, margin):
    assert oscmeasure.trim_margin(frequency, 52) == pytest.approx((needed, margin))


def test_command_prints_trim_margin(tmp_path):
    write(clock_table([1.0e-6 / 1.1] * 40, 0.5), tmp_path / "osc.txt")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "oscmeasure.py"), str(tmp_path / "osc.txt"),
                             "--vdd", "1.8", "--code", "52"], capture_output=True, text=True, check=True)
    assert "needed_code = 74.5\n" in result.stdout
    assert "trim_margin_codes = 52.5\n" in result.stdout


def edge_table(rise, fall, periods=2, step=10e-12, start=50e-9, high=100e-9, low=100e-9):
    """A clock of linear edges, sampled every step, with the given full-swing rise and fall."""
    corners = [(0.0, 0.0)]
    moment = start
    for _ in range(periods):
        corners += [(moment, 0.0), (moment + rise, VDD), (moment + rise + high, VDD),
                    (moment + rise + high + fall, 0.0)]
        moment += rise + high + fall + low
    corners.append((moment, 0.0))
    table = {"time": [], "v(clk)": []}
    moment = 0.0
    segment = 0
    while moment <= corners[-1][0]:
        while corners[segment + 1][0] < moment:
            segment += 1
        (left, before), (right, after) = corners[segment], corners[segment + 1]
        share = (moment - left) / (right - left) if right > left else 1.0
        table["time"].append(moment)
        table["v(clk)"].append(before + share * (after - before))
        moment += step
    return table


def test_edges_of_a_known_clock():
    # 10 to 90% of a linear full-swing edge is 0.8 of it
    figures = oscmeasure.edge_figures(edge_table(rise=250e-12, fall=125e-12), VDD)
    assert figures["rise_ns"] == pytest.approx(0.2, rel=0.01)
    assert figures["fall_ns"] == pytest.approx(0.1, rel=0.01)
    assert figures["edges"] == 4


@pytest.mark.parametrize("rises", [(250e-12, 500e-12), (500e-12, 250e-12)])
def test_edges_take_the_slowest_in_either_order(rises):
    first, second = edge_table(rise=rises[0], fall=125e-12, periods=1), edge_table(rise=rises[1], fall=125e-12,
                                                                                   periods=1)
    offset = first["time"][-1] + 10e-12
    table = {"time": first["time"] + [moment + offset for moment in second["time"]],
             "v(clk)": first["v(clk)"] + second["v(clk)"]}
    figures = oscmeasure.edge_figures(table, VDD)
    assert figures["rise_ns"] == pytest.approx(0.4, rel=0.01)
    assert figures["fall_ns"] == pytest.approx(0.1, rel=0.01)


def test_edges_read_against_the_supply():
    table = edge_table(rise=250e-12, fall=250e-12)
    table["v(clk)"] = [value * 1.98 / VDD for value in table["v(clk)"]]
    figures = oscmeasure.edge_figures(table, 1.98)
    assert figures["rise_ns"] == pytest.approx(0.2, rel=0.01)


def test_runt_is_no_edge():
    table = edge_table(rise=250e-12, fall=125e-12, periods=1)
    # a pulse to half the supply and back, after the full period
    for index, moment in enumerate(table["time"]):
        if 500e-9 < moment < 500.5e-9:
            table["v(clk)"][index] = VDD / 2
    table["time"].append(table["time"][-1] + 1e-9)
    table["v(clk)"].append(0.0)
    figures = oscmeasure.edge_figures(table, VDD)
    assert figures["edges"] == 2


def test_edge_in_one_step_fails():
    table = edge_table(rise=250e-12, fall=125e-12, step=3e-9)
    with pytest.raises(oscmeasure.MeasureError, match="too few"):
        oscmeasure.edge_figures(table, VDD)


def test_clock_without_a_falling_edge_fails():
    table = edge_table(rise=250e-12, fall=125e-12, periods=1)
    table["v(clk)"] = [VDD if moment > 100e-9 else value for moment, value in zip(table["time"], table["v(clk)"])]
    with pytest.raises(oscmeasure.MeasureError, match="falling"):
        oscmeasure.edge_figures(table, VDD)


def test_edges_need_the_clock_column():
    table = edge_table(rise=250e-12, fall=125e-12)
    table["v(out)"] = table.pop("v(clk)")
    with pytest.raises(oscmeasure.MeasureError, match="no column"):
        oscmeasure.edge_figures(table, VDD)


def test_command_prints_edges(tmp_path):
    write(edge_table(rise=250e-12, fall=125e-12), tmp_path / "clock_edge.txt")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "oscmeasure.py"), str(tmp_path / "clock_edge.txt"),
                             "--vdd", "1.8", "--edges"], capture_output=True, text=True, check=True)
    assert "rise_ns = 0.2\n" in result.stdout
    assert "fall_ns = 0.1\n" in result.stdout


def test_command_fails_on_garbled_edges():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "oscmeasure.py"), str(CASES / "osc_garbled.txt"),
                             "--vdd", "1.8", "--edges"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "oscmeasure:" in result.stderr


def clock_after_shutdown(current):
    """The known clock, with points every 0.5 us and the given supply current until en rises at 2 us."""
    table = clock_table([1.0e-6] * 30, 0.5)
    for name, values in (("time", [0.5e-6, 1.0e-6, 1.5e-6]), ("v(clk)", [0.0] * 3), ("v(en)", [0.0] * 3),
                         ("i(vmeas)", [0.0] * 3)):
        table[name][1:1] = values
    table["i(vmeas)"][:5] = [current] * 5
    return table


def test_shutdown_current_before_en():
    table = clock_after_shutdown(0.1e-6)
    assert oscmeasure.shutdown_current(table, VDD) == pytest.approx(0.1e-6, rel=1e-6)
    assert oscmeasure.clock_figures(table, VDD)["idd_ua"] == pytest.approx(25.0, abs=0.01)


def shutdown_table(currents, enable_at=2e-6):
    times = [enable_at * index / (len(currents) - 1) for index in range(len(currents))]
    return {"time": times + [enable_at + 1e-9, enable_at + 1e-6],
            "v(en)": [0.0] * len(currents) + [VDD, VDD],
            "i(vmeas)": currents + [20e-6, 20e-6]}


def test_shutdown_current_is_the_mean_over_trap_ringing():
    currents = [94e-9 if index % 2 else 101e-9 for index in range(401)]
    assert oscmeasure.shutdown_current(shutdown_table(currents), VDD) == pytest.approx(97.5e-9, rel=1e-3)


def test_shutdown_current_stops_before_en_moves():
    # the current that en's edge couples into the supply is left out
    table = shutdown_table([3e-6] * 101)
    table["time"][-2:] = [2.00001e-6, 2.0001e-6]
    table["v(en)"][-2:] = [0.01, 0.2]
    table["i(vmeas)"][-2:] = [-5e-6, -30e-6]
    assert oscmeasure.shutdown_current(table, VDD) == pytest.approx(3e-6, rel=1e-6)


def test_shutdown_current_still_moving_fails():
    currents = [1e-6 - 0.5e-6 * index / 100 for index in range(101)]
    with pytest.raises(oscmeasure.MeasureError, match="moves"):
        oscmeasure.shutdown_current(shutdown_table(currents), VDD)


def test_shutdown_current_needs_en_low_at_the_start():
    table = shutdown_table([0.1e-6] * 101)
    table["v(en)"] = [VDD] * len(table["v(en)"])
    with pytest.raises(oscmeasure.MeasureError, match="not low"):
        oscmeasure.shutdown_current(table, VDD)


def test_shutdown_current_needs_the_supply_column():
    table = shutdown_table([0.1e-6] * 101)
    del table["i(vmeas)"]
    with pytest.raises(oscmeasure.MeasureError, match="no column"):
        oscmeasure.shutdown_current(table, VDD)


def test_command_prints_shutdown_current(tmp_path):
    write(clock_after_shutdown(0.1e-6), tmp_path / "osc.txt")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "oscmeasure.py"), str(tmp_path / "osc.txt"),
                             "--vdd", "1.8", "--shutdown"], capture_output=True, text=True, check=True)
    assert "freq_mhz = 1\n" in result.stdout
    assert "shutdown_na = 100\n" in result.stdout


def test_command_fails_when_en_rises_at_once(tmp_path):
    write(clock_table([1.0e-6] * 30, 0.5), tmp_path / "osc.txt")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "oscmeasure.py"), str(tmp_path / "osc.txt"),
                             "--vdd", "1.8", "--shutdown"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "shutdown current" in result.stderr
