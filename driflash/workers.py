# ==============================================================================
# workers.py  Simulation jobs in parallel worker processes
# ==============================================================================

from __future__ import annotations

import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
import resource
import time
from typing import Any, Callable, Sequence

MAX_WORKERS = 4


def cpu_seconds() -> float:
    """CPU time of this process and of every child process that it has waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def _timed(function: Callable[..., Any], arguments: tuple) -> tuple[Any, float]:
    """function(*arguments) and its CPU seconds, with those of the processes that it ran (ngspice, a bench)."""
    start = cpu_seconds()
    result = function(*arguments)
    return result, cpu_seconds() - start


def run_jobs(function: Callable[..., Any], jobs: Sequence[tuple],
             workers: int = MAX_WORKERS) -> list[tuple[Any, float]]:
    """Runs function(*job) for every job, each in a fresh process; returns (result, CPU seconds) in job order.

    Every job gets a process of its own, because libngspice holds one
    simulator a process and d_cosim cannot start Icarus twice in one. A job
    whose process dies (a crash of the simulator, a kill) fails the run:
    multiprocessing.Pool would wait for its result for ever.
    """
    if not jobs:
        return []
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(min(workers, MAX_WORKERS, len(jobs)), mp_context=context,
                             max_tasks_per_child=1) as pool:
        pending = [pool.submit(_timed, function, tuple(job)) for job in jobs]
        try:
            return [future.result() for future in pending]
        except BrokenProcessPool as error:
            raise WorkerDied(f"a worker process of {function.__name__} died before it returned: {error}") from None


class WorkerDied(RuntimeError):
    """A job's process ended without a result."""
