# ==============================================================================
# start.py  Settled starts of the clocked decks
# ==============================================================================

"""Every clocked session starts settled from a run of its own deck.

A start run of START_CYCLES cycles from the operating point (clocked.py)
runs in a process of its own, because d_cosim starts Icarus once a process,
and because two sessions draw the same mismatch only from identical
netlists: the measuring session differs from it by its .ic lines alone,
which draw no random numbers.
"""

from __future__ import annotations

from dataclasses import replace
from pathlib import Path
from typing import Sequence

from driflash.clocked import Corner
from driflash.workers import run_jobs


def start_job(kind: str, corner: Corner, range_b: bool, folder: Path, under_test: Sequence[int]) -> dict:
    """The settled start of one deck: "comparators" (those under test and tail dummies) or "converter"."""
    folder.mkdir(parents=True, exist_ok=True)
    if kind == "comparators":
        from driflash.comparators import Comparators
        with Comparators(corner, range_b, folder, under_test=under_test) as run:
            return run.settled_start("")
    if kind == "converter":
        from driflash.converter import Converter, cosim_messages
        with cosim_messages(folder), Converter(replace(corner, workdir=folder), range_b) as run:
            return run.settled_start("xadc.")
    raise ValueError(f"no start run of kind {kind!r}")


def settled_start(kind: str, corner: Corner, range_b: bool, folder: Path,
                  under_test: Sequence[int] = ()) -> tuple[dict, float]:
    """The settled start of a deck, from its own process, and the CPU seconds it took."""
    [(start, cpu)] = run_jobs(start_job, [(kind, corner, range_b, folder / "start", tuple(under_test))], workers=1)
    return start, cpu
