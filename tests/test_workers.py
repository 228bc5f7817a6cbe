# ==============================================================================
# test_workers.py  Jobs in parallel worker processes
# ==============================================================================

import pytest

from driflash.scale import scale_errors
from driflash.workers import WorkerDied, run_jobs


def test_results_come_back_in_job_order():
    jobs = [({(27.0, 1.8): 100.0, (85.0, 1.8): 100.0 + step},) for step in (5.0, -3.0, 1.0)]

    results = run_jobs(scale_errors, jobs, workers=2)

    assert [result[85.0, 1.8] for result, _ in results] == pytest.approx([5.0, -3.0, 1.0])
    assert all(cpu >= 0.0 for _, cpu in results)


def test_a_failing_job_fails_the_run():
    with pytest.raises(ValueError, match="27 C and 1.8 V is missing"):
        run_jobs(scale_errors, [({(85.0, 1.8): 1.0},)], workers=1)


def test_no_jobs():
    assert run_jobs(scale_errors, []) == []


def _spin_in_a_child() -> int:
    import subprocess
    import sys
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    return 1


def test_cpu_of_a_job_counts_the_processes_that_it_runs():
    [(result, cpu)] = run_jobs(_spin_in_a_child, [()], workers=1)

    assert result == 1
    assert cpu > 0.02


def _die() -> int:
    import os
    os._exit(3)


def test_a_job_whose_process_dies_fails_the_run():
    with pytest.raises(WorkerDied, match="_die"):
        run_jobs(_die, [(), ()], workers=2)
