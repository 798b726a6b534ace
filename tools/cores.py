#!/usr/bin/env python3
"""Cores for the ngspice processes of one command bench run.

signoff counts each bench run as one core, and the run may always use that one. .ci/run can
also set cores aside as a pool that every bench run shares: a folder, named by the
environment variable SPREADTRIM_CORE_POOL, holding one lock file a core. A run that has
independent simulations starts a second or third one only while it holds the lock of a free
pool core, so the simulator processes on the machine never outnumber signoff's -j plus the
pool. Without the variable a run has its own core alone and its simulations go one at a
time. Which core a simulation runs on changes its time, never its result.
"""
import contextlib
import fcntl
import os
import threading
import time
from pathlib import Path

from oscmeasure import MeasureError

POOL_VARIABLE = "SPREADTRIM_CORE_POOL"
# seconds between two looks for a free core
POLL_S = 0.2


def pool_files(folder):
    """The lock files of the pool in folder: it must exist and hold at least one."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{POOL_VARIABLE} names {folder}, which is not a folder")
    files = sorted(path for path in folder.iterdir() if path.is_file() and path.name.startswith("core"))
    if not files:
        raise MeasureError(f"the core pool {folder} holds no core files")
    return files


class Cores:
    """The run's own core, and the pool's cores while they are free."""

    def __init__(self, pool=None, poll_s=POLL_S):
        self._own = threading.Lock()
        self._pool = pool_files(pool) if pool else []
        self._poll_s = poll_s

    @classmethod
    def from_environment(cls):
        return cls(os.environ.get(POOL_VARIABLE) or None)

    @property
    def pool_size(self):
        return len(self._pool)

    def _try_pool(self):
        for path in self._pool:
            handle = open(path, "a")
            try:
                fcntl.flock(handle.fileno(), fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            return handle
        return None

    def _acquire(self):
        while True:
            if self._own.acquire(blocking=False):
                return None
            handle = self._try_pool()
            if handle is not None:
                return handle
            time.sleep(self._poll_s)

    @contextlib.contextmanager
    def take(self):
        """One core, the run's own if it is free, else a free one of the pool, waiting for either."""
        handle = self._acquire()
        try:
            yield "own" if handle is None else handle.name
        finally:
            if handle is None:
                self._own.release()
            else:
                fcntl.flock(handle.fileno(), fcntl.LOCK_UN)
                handle.close()
