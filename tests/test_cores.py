import fcntl
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import cores  # noqa: E402
import oscbench  # noqa: E402
from oscmeasure import MeasureError  # noqa: E402


def pool(folder, size):
    folder.mkdir()
    for index in range(size):
        (folder / f"core{index}").touch()
    return folder


def most_at_once(monkeypatch, bench_cores, decks=5, hold_s=0.1):
    """The largest number of simulations that simulate_together runs at once on these cores."""
    active, peak, lock = [0], [0], threading.Lock()

    def fake(name, lines, directory):
        with lock:
            active[0] += 1
            peak[0] = max(peak[0], active[0])
        time.sleep(hold_s)
        with lock:
            active[0] -= 1
        return name

    monkeypatch.setattr(oscbench, "run_ngspice", fake)
    monkeypatch.setattr(oscbench, "_CORES", [bench_cores])
    names = oscbench.simulate_together({f"deck{index}": [] for index in range(decks)}, Path("."))
    assert names == [f"deck{index}" for index in range(decks)]
    return peak[0]


def test_without_a_pool_one_at_a_time(monkeypatch):
    assert most_at_once(monkeypatch, cores.Cores(poll_s=0.01)) == 1


@pytest.mark.parametrize("size", [1, 2, 3])
def test_a_pool_adds_its_cores(monkeypatch, tmp_path, size):
    bench_cores = cores.Cores(pool(tmp_path / "pool", size), poll_s=0.01)
    assert bench_cores.pool_size == size
    assert most_at_once(monkeypatch, bench_cores) == 1 + size


def test_a_core_held_elsewhere_is_not_taken(monkeypatch, tmp_path):
    folder = pool(tmp_path / "pool", 2)
    # another process holds core0, as another bench run or .ci/run would
    holder = subprocess.Popen([sys.executable, "-c",
                               "import fcntl, sys, time\n"
                               f"handle = open({str(folder / 'core0')!r}, 'a')\n"
                               "fcntl.flock(handle.fileno(), fcntl.LOCK_EX)\n"
                               "print('held', flush=True)\n"
                               "time.sleep(30)\n"], stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "held"
        assert most_at_once(monkeypatch, cores.Cores(folder, poll_s=0.01)) == 2
    finally:
        holder.kill()
        holder.wait()


def test_own_core_first_and_pool_released(tmp_path):
    folder = pool(tmp_path / "pool", 1)
    bench_cores = cores.Cores(folder, poll_s=0.01)
    with bench_cores.take() as first:
        assert first == "own"
        with bench_cores.take() as second:
            assert second.endswith("core0")
            handle = open(folder / "core0", "a")
            with pytest.raises(BlockingIOError):
                fcntl.flock(handle.fileno(), fcntl.LOCK_EX | fcntl.LOCK_NB)
            handle.close()
    # both are free again
    handle = open(folder / "core0", "a")
    fcntl.flock(handle.fileno(), fcntl.LOCK_EX | fcntl.LOCK_NB)
    handle.close()
    with bench_cores.take() as again:
        assert again == "own"


def test_missing_pool_fails(tmp_path):
    with pytest.raises(MeasureError):
        cores.Cores(tmp_path / "nothing")


def test_empty_pool_fails(tmp_path):
    (tmp_path / "pool").mkdir()
    with pytest.raises(MeasureError):
        cores.Cores(tmp_path / "pool")


def test_pool_from_environment(monkeypatch, tmp_path):
    monkeypatch.setenv(cores.POOL_VARIABLE, str(pool(tmp_path / "pool", 2)))
    assert cores.Cores.from_environment().pool_size == 2
    monkeypatch.delenv(cores.POOL_VARIABLE)
    assert cores.Cores.from_environment().pool_size == 0
    monkeypatch.setenv(cores.POOL_VARIABLE, str(tmp_path / "garbled"))
    with pytest.raises(MeasureError):
        cores.Cores.from_environment()
