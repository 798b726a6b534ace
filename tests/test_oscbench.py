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
    # 10% fast at code 52 needs ROUT 10% up: 247.5 units, between codes 74 and 75
    assert oscbench.bracket(1.10, table) == (74, 75)
    assert oscbench.nearest_code(1.10, table) == 75


def test_slow_clock_asks_for_fewer_units():
    table = units_table()
    # 10% slow needs 202.5 units; code 30 gives 0.99754 MHz, nearer than code 29's 1.00248
    assert oscbench.bracket(0.90, table) == (29, 30)
    assert oscbench.nearest_code(0.90, table) == 30


def test_bracket_at_the_ends():
    table = units_table()
    assert oscbench.bracket(0.5, table) == (0, 1)
    assert oscbench.bracket(2.0, table) == (126, 127)


@pytest.mark.parametrize("low_mhz, high_mhz, expected", [
    (1.004, 0.998, 59),
    (1.001, 0.995, 58),
])
def test_best_code_in_either_order(low_mhz, high_mhz, expected):
    measured = {58: low_mhz, 59: high_mhz}
    assert oscbench.best_code(measured, 58, 59) == expected
    assert oscbench.best_code(measured, 59, 58) == expected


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
