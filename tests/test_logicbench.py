import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import logicbench  # noqa: E402
from logicbench import BenchError  # noqa: E402


def test_ideal_table_is_173_to_300_units():
    lines = logicbench.ideal_table().splitlines()
    assert len(lines) == 128
    assert float(lines[0]) == 346000
    assert float(lines[52]) == 450000
    assert float(lines[127]) == 600000


def test_figure_from_the_bench_output():
    text = "cases = 94\nworst_error_pct = 0.294\nfailures = 3\n$finish called at 11000001000000 (1fs)\n"
    assert logicbench.figure(text, "failures") == 3
    assert logicbench.figure(text, "cases") == 94


def test_failing_case_lines_are_no_figure():
    text = "engine_bench: case 12 (RC factor 1.2620, START 4.1 us) fails: code 7, best 5\nfailures = 1\n"
    assert logicbench.figure(text, "failures") == 1


@pytest.mark.parametrize("text", [
    "",
    "cases = 94\n",
    "failures = \n",
    "failures = x\n",
    "failures = 0.5\n",
    "failures = -1\n",
    "failures = 0\nfailures = 0\n",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(BenchError):
        logicbench.figure(text, "failures")
