import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import calibrationbench  # noqa: E402
import modelbench  # noqa: E402
from oscmeasure import MeasureError  # noqa: E402

PRINTED = """code = 51
engine_error = 0
done_ms = 7.288097
untrimmed_freq_mhz = 0.996340
untrimmed_error_pct = -0.3660
freq_mhz = 1.000604
signed_error_pct = 0.0604
error_pct = 0.0604
"""


def test_printed_figures_are_read():
    figures = calibrationbench.calibration_figures(PRINTED)
    assert figures["code"] == 51
    assert figures["done_ms"] == pytest.approx(7.288097)
    assert figures["error_pct"] == pytest.approx(0.0604)
    assert figures["untrimmed_error_pct"] == pytest.approx(-0.366)


def test_a_missing_figure_fails():
    with pytest.raises(MeasureError):
        calibrationbench.calibration_figures(PRINTED.replace("done_ms = 7.288097\n", ""))


def test_a_garbled_figure_fails():
    with pytest.raises(MeasureError):
        calibrationbench.calibration_figures(PRINTED.replace("freq_mhz = 1.000604", "freq_mhz = 1.0o06"))


def test_an_engine_error_fails():
    with pytest.raises(MeasureError):
        calibrationbench.calibration_figures(PRINTED.replace("engine_error = 0", "engine_error = 1"))


def test_an_error_figure_is_not_taken_for_a_simulator_error(tmp_path):
    log = tmp_path / "run.log"
    text = modelbench.run_logged([sys.executable, "-c", "print('error_pct = 0.06')"], log)
    assert "error_pct" in text
    with pytest.raises(MeasureError):
        modelbench.run_logged([sys.executable, "-c", "print('ERROR: no such module')"], log)


def period_s(rout_ohm, ibr=1.19e-6, ich=1.8e-6, c=1.3e-12, td=10e-9):
    return 2 * (c * rout_ohm * ibr / ich + td)


# ideal table of 2 kohm units; with C at 1.3 pF the clock is fast and the code lands high
def test_engine_and_model_land_on_the_nearest_code(tmp_path):
    found = {"rout_file": modelbench.write_rout_file({code: 2.0 * (173 + code) for code in range(128)},
                                                     tmp_path / "rout.txt"),
             "code_file": "", "ibr": 1.19e-6, "ich": 1.8e-6, "c": 1.3e-12, "td": 10e-9, "start": 5e-6}
    build = modelbench.compile_model(tmp_path, found, calibrationbench.TESTBENCH, "calibration_tb",
                                     sources=[calibrationbench.ENGINE])
    text = modelbench.run_logged(["vvp", "-n", str(build)], tmp_path / "calibration_tb.log")
    figures = calibrationbench.calibration_figures(text)

    errors = {code: abs(1e-6 / period_s(2e3 * (173 + code)) - 1) for code in range(128)}
    best = min(errors, key=errors.get)
    assert figures["code"] == best
    assert figures["error_pct"] == pytest.approx(100 * errors[best], abs=1e-3)
    assert figures["untrimmed_freq_mhz"] == pytest.approx(1e-6 / period_s(2e3 * 225), rel=1e-6)
    assert figures["done_ms"] == pytest.approx((2048 + 7 * (256 + 32768)) * 31.25e-6, abs=1e-3)


def nominal_ramp(freq_mhz, td_s=30e-9):
    return {"ramp_s": 0.5e-6 / freq_mhz - td_s, "td_s": td_s}


UNITS = {code: 2.0 * (173 + code) for code in range(128)}


def test_block_benches_ramp_the_end_on_the_side_of_the_predicted_code():
    assert calibrationbench.ramp_codes(UNITS, nominal_ramp(0.995)) == (52,)
    assert calibrationbench.ramp_codes(UNITS, nominal_ramp(0.7875)) == (0, 52)
    assert calibrationbench.ramp_codes(UNITS, nominal_ramp(1.2896)) == (52, 127)


def test_the_end_ramp_starts_just_past_the_nominal_codes():
    # 1 MHz needs 225 f units: 0.975 MHz predicts code 46, 0.97 code 45, 1.025 code 58 and 1.03 code 59
    assert calibrationbench.ramp_codes(UNITS, nominal_ramp(0.975)) == (52,)
    assert calibrationbench.ramp_codes(UNITS, nominal_ramp(0.97)) == (0, 52)
    assert calibrationbench.ramp_codes(UNITS, nominal_ramp(1.025)) == (52,)
    assert calibrationbench.ramp_codes(UNITS, nominal_ramp(1.03)) == (52, 127)
