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


def test_ramp_figures():
    table = clock_table([2.0e-6] * 5 + [1.0e-6] * 22, 0.5, first_rise=500e-6)
    figures = oscmeasure.ramp_figures(table, VDD)
    assert figures["freq_mhz"] == pytest.approx(1.0, rel=1e-6)
    assert figures["first_edge_us"] == pytest.approx(500.0, abs=1e-6)
    assert figures["edges"] == 28


def test_ramp_without_clock_fails():
    table = clock_table([1.0e-6] * 3, 0.5)
    with pytest.raises(oscmeasure.MeasureError):
        oscmeasure.ramp_figures(table, VDD)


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
