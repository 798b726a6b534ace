import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import modelbench  # noqa: E402
import oscmeasure  # noqa: E402
from oscmeasure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def units_table(fixed=173, unit_kohm=2.0):
    return {code: (fixed + code) * unit_kohm for code in range(128)}


# model_ramp.txt: vo1 at 0.5 V, ich at 0.46 V; six c1 ramps take 350, 460, then 470 ns
# to vo1 with 30 ns to the next phase edge, five complete c2 ramps 360, 470, then 480 ns
# with 20 ns
def test_ramp_figures_skip_the_first_ramps_and_average_both_capacitors():
    table = oscmeasure.read_table(CASES / "model_ramp.txt")
    figures = modelbench.ramp_figures(table, 1.8)
    assert figures["ramp_s"] == pytest.approx(475e-9, abs=1e-12)
    assert figures["td_s"] == pytest.approx(30e-9, abs=1e-12)
    assert figures["ich_v"] == pytest.approx(0.46)


def test_ramp_figures_with_nothing_skipped_see_the_short_first_ramps():
    table = oscmeasure.read_table(CASES / "model_ramp.txt")
    figures = modelbench.ramp_figures(table, 1.8, skipped=0)
    c1 = (350 + 460 + 4 * 470) / 6
    c2 = (360 + 470 + 3 * 480) / 5
    assert figures["ramp_s"] == pytest.approx((c1 + c2) / 2 * 1e-9, abs=1e-12)


def test_ramp_figures_fail_with_too_few_ramps():
    table = oscmeasure.read_table(CASES / "model_ramp.txt")
    with pytest.raises(MeasureError, match="complete ramps"):
        modelbench.ramp_figures(table, 1.8, skipped=2, measured=5)


def test_ramp_figures_fail_without_the_second_capacitor():
    table = oscmeasure.read_table(CASES / "model_ramp.txt")
    del table["v(vc2)"]
    with pytest.raises(MeasureError, match="no column"):
        modelbench.ramp_figures(table, 1.8)


def test_start_delay_runs_from_en_to_the_first_ramp():
    table = oscmeasure.read_table(CASES / "model_start.txt")
    assert modelbench.start_delay(table, 1.8) == pytest.approx(2.95e-6 - 1.01e-7, abs=1e-12)


def test_start_delay_fails_when_no_ramp_starts():
    table = oscmeasure.read_table(CASES / "model_start.txt")
    table["v(phib)"] = [1.8] * len(table["time"])
    with pytest.raises(MeasureError, match="no ramp"):
        modelbench.start_delay(table, 1.8)


def test_core_bench_output_is_read_per_code():
    currents = modelbench.parse_core((CASES / "model_core.log").read_text(), (0, 52, 127))
    assert currents[52] == {"ibr": pytest.approx(1.1366658438e-06), "ich": pytest.approx(1.7510965927e-06),
                            "vth": pytest.approx(0.51292470425)}
    assert currents[0]["ibr"] < currents[52]["ibr"] < currents[127]["ibr"]


@pytest.mark.parametrize("name", ["model_core_short.log", "model_core_garbled.log"])
def test_core_bench_output_that_is_short_or_garbled_fails(name):
    with pytest.raises(MeasureError):
        modelbench.parse_core((CASES / name).read_text(), (0, 52, 127))


def test_rout_file_is_in_ohm(tmp_path):
    path = modelbench.write_rout_file(units_table(), tmp_path / "rout.txt")
    lines = path.read_text().split()
    assert len(lines) == 128
    assert float(lines[0]) == pytest.approx(346e3)
    assert float(lines[127]) == pytest.approx(600e3)


def test_rout_file_needs_every_code(tmp_path):
    table = units_table()
    del table[64]
    with pytest.raises(MeasureError, match="127 of 128"):
        modelbench.write_rout_file(table, tmp_path / "rout.txt")


def test_values_lie_on_a_line_in_rout_on_each_side_of_the_nominal_code():
    table = units_table()
    values = {0: 10.0, 52: 20.0, 127: 40.0}
    assert modelbench.interpolated(values, table, 52) == 20.0
    assert modelbench.interpolated(values, table, 0) == 10.0
    assert modelbench.interpolated(values, table, 26) == pytest.approx(15.0)
    assert modelbench.interpolated(values, table, 90) == pytest.approx(20.0 + 20.0 * 38 / 75)
    assert modelbench.interpolated({52: 20.0}, table, 90) == 20.0


def test_effective_capacitance_from_the_ramp_and_the_currents():
    table = units_table()
    ramps = {52: {"ramp_s": 470e-9, "td_s": 30e-9, "ich_v": 0.46}}
    core = {52: {"ibr": 1.2e-6, "ich": 1.8e-6, "vth": 0.54}}
    found = modelbench.block_parameters(table, ramps, core)[52]
    # VTH = 450 kohm x 1.2 uA = 0.54 V, C = 1.8 uA x 470 ns / 0.54 V
    assert found["c"] == pytest.approx(1.8e-6 * 470e-9 / 0.54)
    assert found["td"] == 30e-9


@pytest.mark.parametrize("model, transistor, worst", [
    ({0: 1.003, 52: 0.995}, {0: 1.0, 52: 1.0}, 0.5),
    ({0: 0.995, 52: 1.003}, {0: 1.0, 52: 1.0}, 0.5),
    ({0: 1.005, 52: 0.997}, {0: 1.0, 52: 1.0}, 0.5),
    ({0: 0.997, 52: 1.005}, {0: 1.0, 52: 1.0}, 0.5),
])
def test_agreement_is_the_worst_difference_either_way(model, transistor, worst):
    assert modelbench.agreement_pct(model, transistor) == pytest.approx(worst)


def test_agreement_is_in_percent_of_the_transistor_frequency():
    assert modelbench.agreement_pct({52: 1.0}, {52: 0.8}) == pytest.approx(25.0)


def test_agreement_needs_the_same_codes():
    with pytest.raises(MeasureError):
        modelbench.agreement_pct({0: 1.0, 52: 1.0}, {0: 1.0, 127: 1.0})


def test_stop_holds_the_start_the_settling_and_the_final_window():
    period = 1e-6
    stop = modelbench.stop_us(3e-6, period)
    assert stop == pytest.approx(2 + 3 + 8 + 1.05 * 9)


def test_model_testbench_output_is_read():
    figures = modelbench.model_figures((CASES / "model_tb.log").read_text())
    assert figures["code"] == 52
    assert figures["freq_mhz"] == pytest.approx(0.970873786)


def test_model_testbench_output_without_a_frequency_fails():
    with pytest.raises(MeasureError):
        modelbench.model_figures("code = 52\nstart_us = 5\n")
    with pytest.raises(MeasureError):
        modelbench.model_figures("code = 52\nfreq_mhz = fast\n")


def model_parameters(tmp_path, code_file=None):
    return {"rout_file": modelbench.write_rout_file(units_table(), tmp_path / "rout.txt"),
            "code_file": code_file or "", "ibr": 1.15e-6, "ich": 1.8e-6, "c": 1.68e-12, "td": 32e-9,
            "start": 5e-6}


def equation_mhz(ibr, ich, c, td, rout):
    return 1e-6 / (2 * (c * rout * ibr / ich + td))


def test_model_in_icarus_follows_the_period_equation(tmp_path):
    found = model_parameters(tmp_path)
    frequencies = modelbench.model_frequencies(tmp_path, found, (0, 52, 127))
    for code in (0, 52, 127):
        expected = equation_mhz(1.15e-6, 1.8e-6, 1.68e-12, 32e-9, 2e3 * (173 + code))
        assert frequencies[code] == pytest.approx(expected, rel=1e-7)


def test_model_in_icarus_takes_the_values_per_code(tmp_path):
    rows = [f"{1.0e-6 + 1e-9 * code} 1.8e-06 1.6e-12 {20e-9 + 0.1e-9 * code}\n" for code in range(128)]
    (tmp_path / "codes.txt").write_text("".join(rows))
    found = model_parameters(tmp_path, tmp_path / "codes.txt")
    frequencies = modelbench.model_frequencies(tmp_path, found, (0, 127))
    for code in (0, 127):
        expected = equation_mhz(1.0e-6 + 1e-9 * code, 1.8e-6, 1.6e-12, 20e-9 + 0.1e-9 * code, 2e3 * (173 + code))
        assert frequencies[code] == pytest.approx(expected, rel=1e-7)


def test_model_in_icarus_stops_on_a_garbled_code_file(tmp_path):
    shutil.copy(CASES / "model_codes_garbled.txt", tmp_path / "codes.txt")
    found = model_parameters(tmp_path, tmp_path / "codes.txt")
    with pytest.raises(MeasureError):
        modelbench.model_frequencies(tmp_path, found, (52,))


def test_model_in_icarus_stops_without_a_rout_file(tmp_path):
    found = model_parameters(tmp_path)
    found["rout_file"] = tmp_path / "missing.txt"
    with pytest.raises(MeasureError):
        modelbench.model_frequencies(tmp_path, found, (52,))


def test_bench_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    result = subprocess.run([sys.executable, str(Path(modelbench.__file__))], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_ramps_at_the_trims_tolerance_and_comparison_at_the_default(monkeypatch):
    """The block benches that give C and TD run at reltol 1e-4; the whole oscillator they are
    compared with runs at the default tolerance, as the osc bench does."""
    monkeypatch.setattr(modelbench, "header_lines", lambda title: [title])
    ramp = "\n".join(modelbench.ramp_deck(1.8, 127, 1.3))
    whole = "\n".join(modelbench.transistor_deck(1.8, 127, 30.0))
    assert ".option reltol=1e-4" in ramp
    assert "reltol" not in whole
    assert ".param bit0=1 bit1=1 bit2=1 bit3=1 bit4=1 bit5=1 bit6=1" in whole
    assert "tran 1n 30u 0 3n" in whole
