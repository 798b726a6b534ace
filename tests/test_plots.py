import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import plots  # noqa: E402
from plots import PlotError  # noqa: E402


def test_printed_figures_are_read(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code = 118\nfreq_cold_mhz = 0.998307\nnot a figure\nfreq_hot_mhz = 0.993963\n")
    assert plots.printed_figures(log) == {"code": 118.0, "freq_cold_mhz": 0.998307, "freq_hot_mhz": 0.993963}


def test_a_garbled_or_missing_log_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("freq_cold_mhz = 0.99o\n")
    with pytest.raises(PlotError):
        plots.printed_figures(log)
    with pytest.raises(PlotError):
        plots.printed_figures(tmp_path / "missing.log")


SWEEP = """## tt
### tt_code_51.0_temp_125.0
freq_mhz = 0.986797
### tt_code_51.0_temp_-40.0
freq_mhz = 0.982424
### tt_code_51.0_temp_27.0
freq_mhz = 1.00
"""


def test_a_sweep_record_gives_its_points_in_temperature_order(tmp_path):
    record = tmp_path / "drift_sweep_tt.txt"
    record.write_text(SWEEP)
    corner, code, points = plots.sweep_record(record)
    assert (corner, code) == ("tt", 51.0)
    assert points == [(-40.0, 0.982424), (27.0, 1.0), (125.0, 0.986797)]


def test_a_sweep_record_without_frequencies_fails(tmp_path):
    record = tmp_path / "drift_sweep_tt.txt"
    record.write_text("## tt\n### tt_code_51.0_temp_27.0\n# signoff sim exited with 1 at tt\n")
    with pytest.raises(PlotError):
        plots.sweep_record(record)


def test_a_short_routpair_table_fails(tmp_path):
    log = tmp_path / "routpair_table.log"
    log.write_text("".join(f"rout1_code{code}_kohm = {2 * (173 + code)}\n" for code in range(127)))
    with pytest.raises(PlotError):
        plots.rout_table(log)
    log.write_text(log.read_text() + "rout1_code127_kohm = 600\n")
    assert plots.rout_table(log)[127] == 600.0
