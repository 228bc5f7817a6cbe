# ==============================================================================
# bank.py  Trim searches and bisections on the fifteen comparators
# ==============================================================================

"""The fifteen comparators with their banks, SR latches, clock tree and
tail_bias with all 30 tails, each comparator on its own 50 ohm source pair at
0.9 V, so that one cycle advances all fifteen searches. The agreement bench
holds these trim words and trip points against the whole converter.
"""

from __future__ import annotations

from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np

from driflash.clocked import PERIOD, Corner, crossing, edge, trim_condition
from driflash.comparators import READ_AFTER_EDGE, Comparators
from driflash.ngspice import SimulationError
from driflash.search import (COMPARATORS, DEFAULT_TRIM, LSB_MV, MID_COMPARATOR, bisect, bisect_trip_points,
                             nominal_trip_points, per_comparator_mv, trim_search, trim_words)
from driflash.start import settled_start
from driflash.workers import run_jobs

EVERY           = tuple(range(1, COMPARATORS + 1))

# The nearest-code test of the trim search decides between the highest code
# below the target and the next at HALF_STEP below the target. Half of a
# middle step (4.2 to 6 mV) keeps the chosen code within about half a step.
HALF_STEP_MV    = 2.5

# After the trim search a trip point lies between HALF_STEP below its target
# and one trim step less HALF_STEP above it, so the bisection at the trim
# condition takes [target - 3, target + 5] mV. Away from it the scale moves
# every trip point by up to 3.5 % (A) and 4.5 % (B) of 7 LSB.
TRIMMED_SHIFT   = 1.0
TRIMMED_WINDOW  = 4.0
CORNER_WINDOW   = {"a": 10.0, "b": 16.0}
RESOLUTION      = 0.25
WIDENINGS       = 6
OFFSET_WINDOW   = 16.0
OVERDRIVES_MV   = (0.25, 1.0, 4.0, 16.0, 64.0)
SETTLE_MV       = 50.0
NO_DECISION_NS  = 5.0


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

class ComparatorBank(Comparators):
    """All fifteen comparators in one range, each on its own input.

    A pass is one decision of every comparator at its own level, after a cycle
    one LSB below it, so the trim search and the bisection of the converter
    run here unchanged.
    """

    def __init__(self, corner: Corner, range_b: bool, folder: Path, start: Mapping[str, float] | None = None):
        super().__init__(corner, range_b, folder, start=start, under_test=EVERY)

    def run(self, levels_mv: Sequence[float], trims: Sequence[int]) -> list[bool]:
        self.set_trims(dict(zip(EVERY, trim_words(trims))))
        return self.decide(per_comparator_mv(levels_mv, "pass level"))

    def crossing_time(self, node: str, after: float, rising: bool) -> float | None:
        times = self.session.vector("time")
        return crossing(times, self.session.vector(f"v({node})"), self.vdd / 2.0, after, rising)


def decision_delays(bank: ComparatorBank, trips: Sequence[float], overdrive_mv: float) -> list[float]:
    """Delay from each ck to its t, in ns, for a rising and a falling decision at overdrive_mv, averaged.

    A decision that does not reach half the supply within the high phase is
    given NO_DECISION_NS, which the model takes as a latch left unchanged.
    """
    delays = np.zeros(COMPARATORS)
    for sign in (+1, -1):
        bank._run_cycle({k: trips[k - 1] - sign * SETTLE_MV for k in EVERY})
        cycle = bank._run_cycle({k: trips[k - 1] + sign * overdrive_mv for k in EVERY})
        for k in EVERY:
            clock = bank.crossing_time(f"ck{k:02d}", edge(cycle) - PERIOD / 4, rising=True)
            if clock is None:
                raise SimulationError(f"ck{k:02d} did not rise near the sampling edge of cycle {cycle}")
            output = bank.crossing_time(f"t{k:02d}", clock, rising=sign > 0)
            late = output is None or output > clock + PERIOD / 2
            delays[k - 1] += (NO_DECISION_NS if late else (output - clock) * 1e9) / 2.0
    return delays.tolist()


def sampling_offsets(bank: ComparatorBank) -> list[float]:
    """Each comparator's ck edge against the mean of the fifteen, in ps, from the last cycle run."""
    cycle = bank.next_cycle - 1
    times = []
    for k in EVERY:
        clock = bank.crossing_time(f"ck{k:02d}", edge(cycle) - PERIOD / 4, rising=True)
        if clock is None:
            raise SimulationError(f"ck{k:02d} did not rise near the sampling edge of cycle {cycle}")
        times.append(clock)
    mean = float(np.mean(times))
    return [(time - mean) * 1e12 for time in times]


def offset_before_trim(bank: ComparatorBank) -> float:
    """Trip point of comparator 8 at the middle trim code, in mV."""
    bank.set_trims({MID_COMPARATOR: DEFAULT_TRIM})
    found = bisect(lambda levels: [bank.decide_one(MID_COMPARATOR, levels[0])], [0.0], OFFSET_WINDOW, RESOLUTION,
                   limit_mv=10 * OFFSET_WINDOW, max_widenings=4,
                   names=[f"comparator {MID_COMPARATOR} at code {DEFAULT_TRIM}"])
    return found.trip_points_mv[0]


# ------------------------------------------------------------------------------
# Job, one session a process
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Measure:
    """What a bank session measures after its trim words are known."""
    trips:   bool = True
    offset:  bool = False
    delays:  bool = False


def trip_centres(corner: Corner, range_name: str) -> tuple[list[float], float]:
    """Centres and half-width of the bisection windows after the trim search, at the corner."""
    nominal = nominal_trip_points(LSB_MV[range_name])
    if corner.at_trim_condition:
        return [trip + TRIMMED_SHIFT for trip in nominal], TRIMMED_WINDOW
    return nominal, CORNER_WINDOW[range_name]


def bank_job(corner: Corner, range_name: str, start: Mapping[str, float], codes: Sequence[int] | None,
             measure: Measure) -> dict:
    """One session of the bank: the trim search if no codes are given, then what measure asks for."""
    folder = corner.workdir / f"bank_{range_name}"
    lsb = LSB_MV[range_name]
    result: dict = {}
    with ComparatorBank(corner, range_name == "b", folder, start) as bank:
        if codes is None:
            found = trim_search(bank, lsb, direction=+1, half_step_mv=HALF_STEP_MV)
            codes = found.codes
            result["messages"] = found.messages
            result["search_cycles"] = bank.cycles_run
        result["codes"] = list(codes)
        if measure.trips:
            centres, window = trip_centres(corner, range_name)
            bisection = bisect_trip_points(bank, centres, window, RESOLUTION, limit_mv=10 * lsb, trims=codes,
                                           max_widenings=WIDENINGS)
            result["trips_mv"] = list(bisection.trip_points_mv)
            result["widened"] = list(bisection.widened)
        if measure.delays:
            result["delays_ns"] = [[overdrive, decision_delays(bank, result["trips_mv"], overdrive)]
                                   for overdrive in OVERDRIVES_MV]
            result["offsets_ps"] = sampling_offsets(bank)
        if measure.offset:
            result["offset_mv"] = offset_before_trim(bank)
        result["cycles"] = bank.cycles_run
        result["start_mv"] = bank.start_distance(start, "")
    return result


# ------------------------------------------------------------------------------
# Runs of one range
# ------------------------------------------------------------------------------

@dataclass
class BankRun:
    """Trim words found at the trim condition and what was measured at the corner, with the lines to print."""
    result: dict
    lines:  list[str] = field(default_factory=list)
    cpu_s:  float = 0.0


def session(corner: Corner, range_name: str, codes: Sequence[int] | None, measure: Measure,
            folder: Path) -> tuple[dict, float, str]:
    """A settled start and one bank session from it, each in a process of its own."""
    corner = replace(corner, workdir=folder)
    start, start_cpu = settled_start(corner, range_name == "b", folder / f"bank_{range_name}",
                                     under_test=EVERY)
    [(result, cpu)] = run_jobs(bank_job, [(corner, range_name, start, codes, measure)], workers=1)
    line = (f"note: range {range_name.upper()} bank at {corner.temp:g} C, {corner.vdd:g} V: level line "
            f"{result['start_mv']:.3f} mV from its settled wave at the first decision, {result['cycles']} cycles")
    return result, start_cpu + cpu, line


def bank_run(corner: Corner, range_name: str, measure: Measure = Measure(trips=False)) -> BankRun:
    """Trim words of the range found on the bank at 27 C and 1.8 V, then measure at the corner.

    At the trim condition one session does both. Elsewhere the trim words
    come from a session at the trim condition and are held.
    """
    name = range_name.upper()
    folder = corner.workdir / f"range_{range_name}"
    if corner.at_trim_condition:
        result, cpu, line = session(corner, range_name, None, measure, folder)
        run = BankRun(result, [line], cpu)
        held = ""
    else:
        trim = trim_condition(corner)
        search, search_cpu, search_line = session(trim, range_name, None, Measure(trips=False),
                                                  trim.workdir / f"range_{range_name}")
        run = BankRun(search, [search_line], search_cpu)
        held = " (found at 27 C and 1.8 V and held)"
        if measure != Measure(trips=False):
            result, cpu, line = session(corner, range_name, search["codes"], measure, folder)
            run.result = {**result, "messages": search["messages"], "search_cycles": search["search_cycles"]}
            run.lines.append(line)
            run.cpu_s += cpu
    run.lines += [f"note: range {name}: {message}" for message in run.result["messages"]]
    run.lines.append(f"trim_{range_name}: {' '.join(str(code) for code in run.result['codes'])} "
                     f"(bank, {run.result['search_cycles']} cycles of trim search){held}")
    return run
