# ==============================================================================
# start.py  Settled starts of the clocked decks
# ==============================================================================

"""Every clocked session starts settled from a run of its own deck.

A start run of START_CYCLES cycles from the operating point (clocked.py)
runs in a process of its own, because two sessions draw the same mismatch
only from identical netlists: the measuring session differs from it by its
.ic lines alone, which draw no random numbers. The converter's start run
(benches.py) needs a process of its own anyway, because d_cosim starts
Icarus once a process.
"""

from __future__ import annotations

from pathlib import Path
from typing import Sequence

from driflash.clocked import Corner
from driflash.workers import run_jobs


def start_job(corner: Corner, range_b: bool, folder: Path, under_test: Sequence[int]) -> dict:
    """The settled start of a deck of the comparators under test, with a tail dummy for each other one."""
    from driflash.comparators import Comparators
    folder.mkdir(parents=True, exist_ok=True)
    with Comparators(corner, range_b, folder, under_test=under_test) as run:
        return run.settled_start("")


def settled_start(corner: Corner, range_b: bool, folder: Path, under_test: Sequence[int]) -> tuple[dict, float]:
    """The settled start of a comparator deck, from its own process, and the CPU seconds it took."""
    [(start, cpu)] = run_jobs(start_job, [(corner, range_b, folder / "start", tuple(under_test))], workers=1)
    return start, cpu
