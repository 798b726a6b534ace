import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import oscbench  # noqa: E402
from oscmeasure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def units_table(fixed=173, unit_kohm=2.0):
    """ROUT of an ideal string: code units on top of the fixed part."""
    return {code: (fixed + code) * unit_kohm for code in range(128)}


def test_prediction_scales_with_rout():
    table = units_table()
    assert oscbench.predicted(1.0, table, 52, 52) == pytest.approx(1.0)
    assert oscbench.predicted(1.0, table, 52, 127) == pytest.approx(225 / 300)
    assert oscbench.predicted(1.0, table, 52, 0) == pytest.approx(225 / 173)


def test_fast_clock_asks_for_more_units():
    table = units_table()
    # 10% fast at code 52 needs ROUT 10% up: 247.5 units, nearest code 75
    assert oscbench.nearest_code(1.10, table) == 75


def test_slow_clock_asks_for_fewer_units():
    table = units_table()
    # 10% slow needs 202.5 units; code 30 gives 0.99754 MHz, nearer than code 29's 1.00248
    assert oscbench.nearest_code(0.90, table) == 30


def test_half_step_at_the_nominal_code_and_the_top():
    table = units_table()
    assert oscbench.half_step_pct(table, 52) == pytest.approx(50 / 225)
    assert oscbench.half_step_pct(table, 127) == pytest.approx(50 / 300)


@pytest.mark.parametrize("frequency, expected", [(1.002, 61), (0.998, 59)])
def test_next_code_goes_towards_the_target(frequency, expected):
    assert oscbench.next_code({60: frequency}, 60) == expected


def test_next_code_stays_in_range():
    assert oscbench.next_code({127: 1.01}, 127) == 127
    assert oscbench.next_code({0: 0.99}, 0) == 0


RUN_KINDS = {
    oscbench.GUIDE_STOP: ("guide", (), oscbench.GUIDE_PERIODS),
    oscbench.TRIM_STOP: ("judged", oscbench.TRIM_OPTIONS, oscbench.TRIM_PERIODS),
    oscbench.STOP: ("held", (), oscbench.FINAL_PERIODS),
}


def fake_clock(monkeypatch, frequency_of_code, guide_bias=oscbench.GUIDE_READS_FAST):
    """A clock given as a function of the code, on the ideal string; guides read guide_bias times it,
    by default as fast as the search expects. Returns the (code, kind) of every run."""
    runs = []

    def oscillator(name, points, code, directory, options=(), stop=oscbench.STOP,
                   final_periods=oscbench.FINAL_PERIODS):
        kind, expected_options, expected_periods = RUN_KINDS[stop]
        assert (options, final_periods) == (expected_options, expected_periods)
        runs.append((code, kind))
        return [frequency_of_code(code) * (guide_bias if kind == "guide" else 1) for point in points]

    monkeypatch.setattr(oscbench, "rout_table", lambda directory: units_table())
    monkeypatch.setattr(oscbench, "oscillator", oscillator)
    return runs


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def fake_trim(monkeypatch, capsys, frequency_of_code, guide_bias=oscbench.GUIDE_READS_FAST):
    runs = fake_clock(monkeypatch, frequency_of_code, guide_bias)
    oscbench.trim(Path("."), 1.8, 27)
    figures = printed(capsys)
    assert int(figures["judged_runs"]) == sum(kind == "judged" for _, kind in runs)
    assert int(figures["guide_runs"]) == sum(kind == "guide" for _, kind in runs)
    return figures, runs


def judged_codes(runs):
    return [code for code, kind in runs if kind == "judged"]


def test_trim_stops_at_a_code_within_half_a_step(monkeypatch, capsys):
    # an ideal string: code 75 is predicted and within half a step
    figures, runs = fake_trim(monkeypatch, capsys, lambda code: 248.1 / (173 + code))
    assert figures["best_code"] == "75"
    assert runs == [(52, "guide"), (75, "guide"), (75, "judged")]


def test_trim_near_the_nominal_code_takes_one_guide(monkeypatch, capsys):
    figures, runs = fake_trim(monkeypatch, capsys, lambda code: 224.1 / (173 + code))
    assert figures["best_code"] == "51"
    assert runs == [(52, "guide"), (51, "judged")]


@pytest.mark.parametrize("shift", [1.004, 0.996])
def test_trim_steps_past_a_missed_prediction(monkeypatch, capsys, shift):
    # away from code 52 the clock is shifted by 0.4%, so the predicted code is one off
    def frequency(code):
        return 1.10 * 225 / (173 + code) * (1 if code == 52 else shift)

    figures, runs = fake_trim(monkeypatch, capsys, frequency)
    best = int(figures["best_code"])
    errors = {code: abs(frequency(code) - 1) for code in range(128)}
    assert best == min(errors, key=errors.get)
    assert float(figures["best_error_pct"]) == pytest.approx(100 * errors[best], rel=1e-4)
    assert len(judged_codes(runs)) <= oscbench.TRIM_RUNS


def delayed_clock(units_at_1mhz, delay_share):
    """Period that is partly fixed: the share of 1 us at the target that does not scale with ROUT."""
    def frequency(code):
        return 1 / (delay_share + (1 - delay_share) * (173 + code) / units_at_1mhz)
    return frequency


@pytest.mark.parametrize("units_at_1mhz, expected", [(293.4, 120), (180.6, 8)])
def test_secant_lands_on_the_code_of_a_line(units_at_1mhz, expected):
    table = units_table()
    frequency = delayed_clock(units_at_1mhz, 0.04)
    measured = {52: frequency(52), 110: frequency(110)}
    assert oscbench.secant_code(measured, table, 110, 52) == expected
    assert oscbench.secant_code(measured, table, 52, 110) == expected


@pytest.mark.parametrize("units_at_1mhz", [293.4, 180.6])
def test_trim_with_a_fixed_delay_needs_one_judged_run(monkeypatch, capsys, units_at_1mhz):
    # a 4% fixed share puts the one-run prediction about three codes off at either end,
    # and the line through two guides corrects it
    frequency = delayed_clock(units_at_1mhz, 0.04)
    figures, runs = fake_trim(monkeypatch, capsys, frequency)
    errors = {code: abs(frequency(code) - 1) for code in range(128)}
    assert int(figures["best_code"]) == min(errors, key=errors.get)
    assert len(judged_codes(runs)) == 1


@pytest.mark.parametrize("units_at_1mhz", [293.4, 292.6, 180.6, 181.4])
def test_guides_that_read_fast_as_found_take_one_judged_run(monkeypatch, capsys, units_at_1mhz):
    frequency = delayed_clock(units_at_1mhz, 0.04)
    figures, runs = fake_trim(monkeypatch, capsys, frequency, oscbench.GUIDE_READS_FAST)
    errors = {code: abs(frequency(code) - 1) for code in range(128)}
    assert int(figures["best_code"]) == min(errors, key=errors.get)
    assert len(judged_codes(runs)) == 1
    assert float(figures["guide_nominal_freq_mhz"]) == pytest.approx(frequency(52) * oscbench.GUIDE_READS_FAST,
                                                                      rel=1e-5)


@pytest.mark.parametrize("units_at_1mhz", [293.4, 292.6, 180.6, 181.4])
@pytest.mark.parametrize("guide_bias", [1.006, 1.0, 0.997])
def test_biased_guides_still_find_the_best_code(monkeypatch, capsys, units_at_1mhz, guide_bias):
    # guides that read 0.3% off, either way, may land a code off; judged runs find the best
    frequency = delayed_clock(units_at_1mhz, 0.04)
    figures, runs = fake_trim(monkeypatch, capsys, frequency, guide_bias)
    errors = {code: abs(frequency(code) - 1) for code in range(128)}
    best = min(errors, key=errors.get)
    assert int(figures["best_code"]) == best
    assert float(figures["best_error_pct"]) == pytest.approx(100 * errors[best], rel=1e-4)
    assert len(judged_codes(runs)) <= 2
    # the guided code is the first judged one, which a biased guide may put a code off the best
    assert int(figures["guided_code"]) == judged_codes(runs)[0]


def test_guided_code_printed_where_the_search_moves_off_it(monkeypatch, capsys):
    frequency = delayed_clock(293.4, 0.04)
    figures, runs = fake_trim(monkeypatch, capsys, frequency, 1.006)
    assert judged_codes(runs)[0] != judged_codes(runs)[-1]
    assert int(figures["guided_code"]) == judged_codes(runs)[0]
    assert int(figures["best_code"]) == judged_codes(runs)[-1]


def fake_calibration(monkeypatch, capsys, frequency_of_code, guide_bias=oscbench.GUIDE_READS_FAST):
    runs = fake_clock(monkeypatch, frequency_of_code, guide_bias)
    code = oscbench.calibrated_code(Path("."))
    figures = printed(capsys)
    assert int(figures["code"]) == code
    assert int(figures["guide_runs"]) == len(runs)
    assert all(kind == "guide" for _, kind in runs)
    return code, runs


@pytest.mark.parametrize("units_at_1mhz", [293.4, 292.6, 180.6, 181.4])
def test_calibrated_code_is_the_best_code_of_a_line(monkeypatch, capsys, units_at_1mhz):
    frequency = delayed_clock(units_at_1mhz, 0.04)
    code, runs = fake_calibration(monkeypatch, capsys, frequency)
    errors = {candidate: abs(frequency(candidate) - 1) for candidate in range(128)}
    assert code == min(errors, key=errors.get)
    assert len(runs) == 2


@pytest.mark.parametrize("units_at_1mhz", [293.4, 224.3, 180.6])
def test_calibrated_code_is_the_first_judged_code_of_the_trim_search(monkeypatch, capsys, units_at_1mhz):
    frequency = delayed_clock(units_at_1mhz, 0.04)
    code, guide_runs = fake_calibration(monkeypatch, capsys, frequency, guide_bias=1.002)
    figures, runs = fake_trim(monkeypatch, capsys, frequency, guide_bias=1.002)
    assert runs[:len(guide_runs)] == guide_runs
    assert judged_codes(runs)[0] == code
    assert int(figures["guided_code"]) == code


def test_guide_correction_lowers_the_code(monkeypatch, capsys):
    # 1 MHz at 224.3 units is nearest code 51, which a guide read 0.3% fast gives only when it is
    # divided by the correction: as read it gives code 52, and multiplied, code 53
    frequency = delayed_clock(224.3, 0)
    assert oscbench.nearest_code(frequency(52) * oscbench.GUIDE_READS_FAST, units_table()) == 52
    assert oscbench.nearest_code(frequency(52) * oscbench.GUIDE_READS_FAST ** 2, units_table()) == 53
    code, runs = fake_calibration(monkeypatch, capsys, frequency)
    assert code == 51
    assert runs == [(52, "guide")]


@pytest.mark.parametrize("offset", [-oscbench.LINE_CODES - 1, -oscbench.LINE_CODES, -oscbench.LINE_CODES + 1,
                                    oscbench.LINE_CODES - 1, oscbench.LINE_CODES, oscbench.LINE_CODES + 1])
def test_second_guide_only_at_line_codes_or_more(monkeypatch, capsys, offset):
    # an ideal string and guides that read exactly as fast as corrected predict the code exactly
    expected = oscbench.NOMINAL_CODE + offset
    code, runs = fake_calibration(monkeypatch, capsys, delayed_clock(173 + expected, 0))
    assert code == expected
    if abs(offset) >= oscbench.LINE_CODES:
        assert runs == [(oscbench.NOMINAL_CODE, "guide"), (expected, "guide")]
    else:
        assert runs == [(oscbench.NOMINAL_CODE, "guide")]


@pytest.mark.parametrize("bench", ["drift", "supply"])
def test_drift_and_supply_hold_the_calibrated_code(monkeypatch, capsys, bench):
    frequency = delayed_clock(180.6, 0.04)
    code, _ = fake_calibration(monkeypatch, capsys, frequency)
    runs = fake_clock(monkeypatch, frequency)
    if bench == "drift":
        oscbench.drift(Path("."), 1.6)
    else:
        oscbench.supply_bench(Path("."), -40)
    figures = printed(capsys)
    assert int(figures["code"]) == code
    assert int(figures["guide_runs"]) == 2
    assert runs[-1] == (code, "held")
    assert [kind for _, kind in runs] == ["guide", "guide", "held"]


def failing_ngspice(log_text, returncode):
    def run(command, cwd, stdout, stderr):
        stdout.write(log_text)
        return subprocess.CompletedProcess(command, returncode)
    return run


@pytest.mark.parametrize("log_text, returncode", [("doAnalyses: TRAN:  Timestep too small\n", 1),
                                                  ("Error: no such vector v(clk)\n", 0)])
def test_failed_guide_raises(monkeypatch, tmp_path, log_text, returncode):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / f"{name.lower()}.spice"))
    monkeypatch.setattr(oscbench, "rout_table", lambda directory: units_table())
    monkeypatch.setattr(oscbench.subprocess, "run", failing_ngspice(log_text, returncode))
    with pytest.raises(MeasureError, match="ngspice failed"):
        oscbench.calibrated_code(tmp_path)
    assert (tmp_path / "guide_nominal_0.sp").exists()


def test_guide_without_a_clock_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(oscbench, "rout_table", lambda directory: units_table())
    monkeypatch.setattr(oscbench, "simulate", lambda name, lines, directory: "")
    monkeypatch.setattr(oscbench, "header_lines", lambda title: [title])
    with pytest.raises(MeasureError, match="cannot read"):
        oscbench.calibrated_code(tmp_path)


def test_code_bench_fails_outside_signoff():
    result = subprocess.run([sys.executable, oscbench.__file__, "code"], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr


def test_bits_of_nominal_code():
    assert oscbench.bits(52) == "bit0=0 bit1=0 bit2=1 bit3=0 bit4=1 bit5=1 bit6=0"


def test_table_parses_every_code():
    text = "\n".join(f"rout1_code{code}_kohm = {346 + 2 * code}" for code in range(128))
    table = oscbench.parse_table("ngspice noise\n" + text)
    assert table[0] == 346 and table[127] == 600


def test_short_table_fails():
    text = (CASES / "routpair_short.txt").read_text()
    with pytest.raises(MeasureError):
        oscbench.parse_table(text)


def test_garbled_table_fails():
    text = "\n".join(f"rout1_code{code}_kohm = {346 + 2 * code}" for code in range(127))
    with pytest.raises(MeasureError):
        oscbench.parse_table(text + "\nrout1_code127_kohm = nan(x)")


def test_nan_in_table_fails():
    text = "\n".join(f"rout1_code{code}_kohm = {346 + 2 * code}" for code in range(127))
    with pytest.raises(MeasureError):
        oscbench.parse_table(text + "\nrout1_code127_kohm = nan")


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError):
        oscbench.environment("SIGNOFF_HEADER")


def clock_table(path, frequency_mhz, stop_us=40.0, en_us=2.0, vdd=1.8):
    """A table as wrdata writes it: en rising at en_us, then a square clock at frequency_mhz."""
    period = 1.0 / frequency_mhz
    rows, time_us = [], 0.0
    while time_us <= stop_us:
        clock = vdd if time_us > en_us and ((time_us - en_us) % period) < period / 2 else 0.0
        rows.append(f"{time_us * 1e-6:.9e} {clock:.4f} {vdd if time_us >= en_us else 0.0:.4f} 1e-05")
        time_us += period / 40
    path.write_text("time v(clk) v(en) i(vmeas)\n" + "\n".join(rows) + "\n")


def test_each_point_runs_in_a_deck_of_its_own(monkeypatch, tmp_path):
    """drift's three temperatures: one deck each, at its own point, read back in the same order."""
    monkeypatch.setattr(oscbench, "header_lines", lambda title: [title])
    frequency_of = {"drift_0": 0.98, "drift_1": 1.0, "drift_2": 0.99}
    decks = {}

    def together(given, directory):
        decks.update(given)
        for name in given:
            clock_table(directory / f"{name}.txt", frequency_of[name])

    monkeypatch.setattr(oscbench, "simulate_together", together)
    frequencies = oscbench.oscillator("drift", [(1.6, -40), (1.6, 27), (1.6, 125)], 51, tmp_path)
    assert frequencies == pytest.approx([0.98, 1.0, 0.99], rel=1e-3)
    assert sorted(decks) == ["drift_0", "drift_1", "drift_2"]
    for name, temperature in (("drift_0", -40), ("drift_1", 27), ("drift_2", 125)):
        text = "\n".join(decks[name])
        assert f"option temp={temperature}\n" in text
        assert "alterparam supply=1.6\n" in text
        assert f"wrdata {name}.txt" in text
        assert text.count("tran ") == 1
    assert ".param bit0=1 bit1=1 bit2=0 bit3=0 bit4=1 bit5=1 bit6=0" in decks["drift_0"]
