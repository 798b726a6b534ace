import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import benchtimes  # noqa: E402


def run_folder(root, bench, run, start, stop):
    folder = root / bench / run
    folder.mkdir(parents=True)
    for name, moment in (("run.sp", start), ("run.log", stop)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (moment, moment))


def test_longest_run_and_total(tmp_path):
    run_folder(tmp_path, "osc", "tt", 1000, 1100)
    run_folder(tmp_path, "osc", "ss_cold", 1000, 1250)
    run_folder(tmp_path, "loop", "tt", 2000, 2003)
    table = benchtimes.bench_times(tmp_path)
    assert table["osc"] == (250, 2, 350)
    assert table["loop"] == (3, 1, 3)


def test_longest_in_either_order(tmp_path):
    run_folder(tmp_path, "osc", "a", 0, 300)
    run_folder(tmp_path, "osc", "b", 0, 100)
    assert benchtimes.bench_times(tmp_path)["osc"][0] == 300
    other = tmp_path / "other"
    run_folder(other, "osc", "a", 0, 100)
    run_folder(other, "osc", "b", 0, 300)
    assert benchtimes.bench_times(other)["osc"][0] == 300


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        benchtimes.bench_times(tmp_path / "none")


def test_run_with_one_file_fails(tmp_path):
    folder = tmp_path / "osc" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("x")
    with pytest.raises(ValueError):
        benchtimes.bench_times(tmp_path)
