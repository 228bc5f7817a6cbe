# ==============================================================================
# comparators.py  Comparators 8 and 15 alone with their loads
# ==============================================================================

from __future__ import annotations

import argparse
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np

from driflash.clocked import (COMMON_MODE, INPUT_LEAD, MAX_STEP, PERIOD, PIN_OHMS, ROOT, SOURCE_OHMS, ClockedRun,
                              Corner, clock_and_level_lines, clock_pulse, corner_from_environment, crossing,
                              deck_preamble, edge, initial_lines, range_pin_lines, settle_level)
from driflash.ngspice import Session, SimulationError
from driflash.search import COMPARATORS, MID_COMPARATOR, TRIM_BITS, TRIM_CODES, BracketError, bisect
from driflash.start import settled_start
from driflash.workers import run_jobs

UNDER_TEST        = (8, 15)
LEFT_OUT          = tuple(k for k in range(1, COMPARATORS + 1) if k not in UNDER_TEST)
NOMINAL_MV        = {"a": {8: 0.0, 15: 175.0}, "b": {8: 0.0, 15: 350.0}}
READ_AFTER_EDGE   = 4.0e-9
PREVIOUS_BELOW_MV = {"a": 25.0, "b": 50.0}
INPUT_LINE        = "300f"
THERMOMETER       = "7f"

# KLU factors and solves the matrix of fifteen comparators in a third of
# Sparse's time, a third of a cycle of the comparator bank, with the same time
# points (section 27 of doc/design_notes.rst); the converter uses it too.
SOLVER_OPTIONS    = "klu"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def comparator_lines(k: int, trims: str) -> list[str]:
    """Comparator k with its reference bank, connected as in the converter."""
    if k == COMPARATORS:
        return [f"xcmp{k:02d}   inp{k:02d} inn{k:02d} ck{k:02d} outp{k:02d} outn{k:02d} rng {trims} vtail vpwr vss "
                "comparator_top"]
    bank = abs(k - MID_COMPARATOR)
    sources = f"vrp{k:02d} vrn{k:02d}" if k >= MID_COMPARATOR else f"vrn{k:02d} vrp{k:02d}"
    return [f"xcmp{k:02d}   inp{k:02d} inn{k:02d} ck{k:02d} outp{k:02d} outn{k:02d} vrp{k:02d} vrn{k:02d} {trims} "
            "rng vtail vpwr vss comparator",
            f"xref{k:02d}   {sources} rng vpwr vss reference_bank_{bank}"]


def write_deck(corner: Corner, range_b: bool, folder: Path | None = None, options: str = SOLVER_OPTIONS,
               start: Mapping[str, float] | None = None, under_test: Sequence[int] = UNDER_TEST) -> Path:
    """Comparators under test with the clock tree, SR latches, tail_bias and a tail dummy for each other one.

    start holds the settled start of the same deck (settled_start in
    clocked.py), given as .ic lines.
    """
    under_test = tuple(sorted(under_test))
    left_out = tuple(k for k in range(1, COMPARATORS + 1) if k not in under_test)
    folder = corner.workdir if folder is None else folder
    includes = [ROOT / "circuits" / name for name in
                ("comparator_top.spice", "sr_latch.spice", "clock_tree.spice", "tail_bias.spice")]
    trims = {k: " ".join(f"trim{k:02d}_{b}" for b in range(TRIM_BITS)) for k in under_test}
    title = "comparators 8 and 15" if under_test == UNDER_TEST else f"{len(under_test)} comparators"
    lines = deck_preamble(f"{title} with their loads", corner, includes,
                          [f".option {options}"] if options else [])
    lines += [
        *clock_and_level_lines(left_out, under_test),
        "* range and trim pins",
        *range_pin_lines(range_b),
    ]
    for k in under_test:
        for b in range(TRIM_BITS):
            lines += [f"vt{k:02d}_{b}  trims{k:02d}_{b}  0  0",
                      f"rt{k:02d}_{b}  trims{k:02d}_{b}  trim{k:02d}_{b}  {PIN_OHMS}"]
    lines += ["", "* inputs, 50 ohm a side into the input line"]
    for k in under_test:
        lines += [f"vinp{k:02d}  inp{k:02d}s  0  dc {COMMON_MODE}", f"vinn{k:02d}  inn{k:02d}s  0  dc {COMMON_MODE}",
                  f"rinp{k:02d}  inp{k:02d}s  inp{k:02d}  {SOURCE_OHMS}",
                  f"rinn{k:02d}  inn{k:02d}s  inn{k:02d}  {SOURCE_OHMS}",
                  f"cinp{k:02d}  inp{k:02d}  vss  {INPUT_LINE}", f"cinn{k:02d}  inn{k:02d}  vss  {INPUT_LINE}"]
    lines += [
        "",
        "* comparators and their SR latches",
        *(line for k in under_test for line in comparator_lines(k, trims[k])),
        *(f"xsr{k:02d}    outp{k:02d} outn{k:02d} t{k:02d} tb{k:02d} vpwr vss sr_latch" for k in under_test),
        *(f"ct{k:02d}     t{k:02d}   vss  {THERMOMETER}" for k in under_test),
        "",
        *initial_lines(start),
        ".end",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"comparators_{'b' if range_b else 'a'}.cir"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

class Comparators(ClockedRun):
    """Comparators 8 and 15 in one range, one decision in two cycles.

    A decision remembers the previous one by up to a few millivolts, so every
    decision follows a cycle one LSB below its own level, as in a pass of the
    whole converter, and its history is the same whatever the search tried
    before. That cycle also
    absorbs the kick of a new trim word on the regeneration nodes. Each
    input changes as soon as the previous cycle has been read, 0.9 ns
    before its sampling edge.
    """

    def __init__(self, corner: Corner, range_b: bool, folder: Path | None = None, options: str = SOLVER_OPTIONS,
                 max_step: float = MAX_STEP, start: Mapping[str, float] | None = None,
                 under_test: Sequence[int] = UNDER_TEST):
        folder = corner.workdir if folder is None else folder
        self.under_test = tuple(sorted(under_test))
        deck = write_deck(corner, range_b, folder, options, start, self.under_test)
        session = Session(deck, folder, seed=corner.seed or 1)
        super().__init__(session, corner.vdd, max_step)
        self.range_b = range_b
        self.range_name = "b" if range_b else "a"

        clocks = [f"v(ck{k:02d})" for k in self.under_test] if self.under_test != UNDER_TEST else ["v(ck15)"]
        self.save(["time", *(f"v(t{k:02d})" for k in self.under_test), *clocks, "v(vtail)"])
        self.next_cycle = 0
        self.cycles_run = 0
        self.trims = {k: 0 for k in self.under_test}
        self.levels = {k: 0.0 for k in self.under_test}

    def close(self) -> None:
        self.session.close()

    def __enter__(self) -> "Comparators":
        return self

    def __exit__(self, *exc) -> None:
        self.close()

    def start(self) -> None:
        super().start()
        self.next_cycle = 0

    # --------------------------------------------------------------------------
    # Sources
    # --------------------------------------------------------------------------

    def set_vdd(self, vdd: float) -> None:
        """Moves every source at the supply level; takes effect at the next start."""
        self.vdd = vdd
        self.session.alter("vsupply", "dc", vdd)
        self.session.alter("vclock", "pulse", clock_pulse(vdd))
        self.session.alter("vrange", "dc", vdd if self.range_b else 0.0)
        self._drive_trims()

    def set_trims(self, codes: Mapping[int, int]) -> None:
        for k, code in codes.items():
            if k not in self.under_test or not 0 <= code < TRIM_CODES:
                raise ValueError(f"trim code {code!r} of comparator {k!r} is not a code of comparators "
                                 f"{self.under_test}")
        if any(self.trims[k] != code for k, code in codes.items()):
            self.trims.update({k: int(code) for k, code in codes.items()})
            self._drive_trims()

    def _drive_trims(self) -> None:
        for k in self.under_test:
            for b in range(TRIM_BITS):
                self.session.alter(f"vt{k:02d}_{b}", "dc", self.vdd if self.trims[k] >> b & 1 else 0.0)

    def _drive_inputs(self, levels: Mapping[int, float]) -> None:
        for k, level in levels.items():
            if self.levels.get(k) != level:
                self.session.alter(f"vinp{k:02d}", "dc", COMMON_MODE + level / 2000.0)
                self.session.alter(f"vinn{k:02d}", "dc", COMMON_MODE - level / 2000.0)
                self.levels[k] = level

    # --------------------------------------------------------------------------
    # Cycles
    # --------------------------------------------------------------------------

    def cycle(self, levels: Mapping[int, float]) -> int:
        """A cycle one LSB below each level in mV, then a cycle at the levels; returns the second."""
        below = PREVIOUS_BELOW_MV[self.range_name]
        self._run_cycle({k: level - below for k, level in levels.items()})
        return self._run_cycle(levels)

    def _run_cycle(self, levels: Mapping[int, float]) -> int:
        cycle = self.next_cycle
        change = edge(cycle) - INPUT_LEAD
        if change > self.time:
            self.advance(change)
        self._drive_inputs(levels)
        self.advance(edge(cycle) + READ_AFTER_EDGE + 0.1e-9)
        self.next_cycle += 1
        self.cycles_run += 1
        return cycle

    def decide(self, levels_mv: Sequence[float]) -> list[bool]:
        """One decision of every comparator under test, in ascending order, at their levels in mV."""
        cycle = self.cycle(dict(zip(self.under_test, levels_mv)))
        return [self.level_at(f"t{k:02d}", edge(cycle) + READ_AFTER_EDGE) for k in self.under_test]

    def decide_in_one_cycle(self, levels_mv: Sequence[float]) -> list[bool]:
        """As decide, without the cycle one LSB below: the previous decision is the last one asked for."""
        cycle = self._run_cycle(dict(zip(self.under_test, levels_mv)))
        return [self.level_at(f"t{k:02d}", edge(cycle) + READ_AFTER_EDGE) for k in self.under_test]

    def decide_one(self, comparator: int, level_mv: float) -> bool:
        """One decision of one comparator; the other keeps its level and is not read."""
        cycle = self.cycle({comparator: level_mv})
        return self.level_at(f"t{comparator:02d}", edge(cycle) + READ_AFTER_EDGE)

    def set_range(self, range_b: bool) -> None:
        """Sets rng; takes effect at the next start, from a new operating point."""
        self.session.alter("vrange", "dc", self.vdd if range_b else 0.0)
        self.range_b = range_b
        self.range_name = "b" if range_b else "a"

    def set_temp(self, temp: float) -> None:
        """Sets the temperature; takes effect at the next start, from a new operating point."""
        self.session.command(f"option temp={temp:g}")

    def tail_level(self, cycle: int) -> float:
        """The level line just before the sampling edge of cycle, in V."""
        return self.volts("vtail", edge(cycle) - 0.1e-9)

    def settle(self) -> int:
        """Starts a new transient from its operating point and runs it until the level line settles."""
        self.start()
        return settle_level(lambda: self._run_cycle(self.levels), self.tail_level)


# ------------------------------------------------------------------------------
# Trim curve and decision time
# ------------------------------------------------------------------------------

RESOLUTION       = 0.25
FIRST_WINDOW     = 32.0
CODE_WINDOW      = 0.5
LIMIT_MV         = 900.0
WIDENINGS        = 8
OVERDRIVE_MV     = 0.25
TRIP_WINDOW      = 8.0
TRIP_RESOLUTION  = 0.25


def trim_curve(bench: Comparators) -> dict[int, list[float]]:
    """Trip point in mV of comparators 8 and 15 at every trim code.

    Code 0 starts from the nominal trip point with a wide window. Each later
    code starts from the previous trip point plus the previous step, with a
    narrow window that the bisection widens where it misses.

    Each trial is one cycle. Within a bisection the previous trial lies
    within a millivolt or so of the next, and on comparators 8 and 15 at tt
    (range A, codes 29 to 37) one-cycle trials gave the trip points of
    two-cycle trials to within one resolution step. A previous cycle 160 mV
    away moved the trip point by 3.2 mV, so absolute trip points (the trip
    bench) keep the cycle one LSB below.
    """
    nominal = NOMINAL_MV[bench.range_name]
    curve: dict[int, list[float]] = {k: [] for k in UNDER_TEST}
    for code in range(TRIM_CODES):
        bench.set_trims({k: code for k in UNDER_TEST})
        if code == 0:
            centres, window = [nominal[k] for k in UNDER_TEST], FIRST_WINDOW
        else:
            centres = [curve[k][-1] + (curve[k][-1] - curve[k][-2] if code > 1 else 0.0) for k in UNDER_TEST]
            window = CODE_WINDOW
        names = [f"comparator {k} (range {bench.range_name.upper()}, code {code})" for k in UNDER_TEST]
        found = bisect(bench.decide_in_one_cycle, centres, window, RESOLUTION, limit_mv=LIMIT_MV,
                       max_widenings=WIDENINGS, names=names)
        for k, trip in zip(UNDER_TEST, found.trip_points_mv):
            curve[k].append(trip)
    return curve


def reach_and_step(curves: Mapping[str, Mapping[int, Sequence[float]]]) -> tuple[float, float]:
    """Smallest signed reach about the 31/32 midpoint and largest step, over every range and comparator."""
    reaches, steps = [], []
    for range_name, by_comparator in curves.items():
        for k, trips in by_comparator.items():
            if len(trips) != TRIM_CODES or not all(np.isfinite(trips)):
                raise ValueError(f"range {range_name.upper()} curve of comparator {k} holds {len(trips)} finite codes, "
                                 f"expected {TRIM_CODES}")
            middle = (trips[31] + trips[32]) / 2.0
            reaches += [trips[TRIM_CODES - 1] - middle, middle - trips[0]]
            steps += [abs(trips[code + 1] - trips[code]) for code in range(TRIM_CODES - 1)]
    if not reaches:
        raise ValueError("no trim curve given")
    return min(reaches), max(steps)


def nearest_code(trips: Sequence[float], target_mv: float) -> int:
    return min(range(len(trips)), key=lambda code: abs(trips[code] - target_mv))


def decision_time(bench: Comparators, comparator: int, trip_mv: float) -> float:
    """Time from comparator's ck rising to its t rising, 50 % points, at OVERDRIVE_MV above trip_mv."""
    cycle = bench.cycle({comparator: trip_mv + OVERDRIVE_MV})
    times = bench.session.vector("time")
    half = bench.vdd / 2.0
    clock = crossing(times, bench.session.vector(f"v(ck{comparator:02d})"), half, edge(cycle) - PERIOD / 4, rising=True)
    if clock is None:
        raise SimulationError(f"ck{comparator:02d} did not rise near the sampling edge of cycle {cycle}")
    output = crossing(times, bench.session.vector(f"v(t{comparator:02d})"), half, clock, rising=True)
    if output is None or output > clock + PERIOD / 2:
        raise SimulationError(f"t{comparator:02d} did not rise within the high phase at {OVERDRIVE_MV} mV above "
                              f"its trip point {trip_mv:+.2f} mV; the decision outlasts the high phase")
    return output - clock


# ------------------------------------------------------------------------------
# Trim word of one comparator
# ------------------------------------------------------------------------------

TRIM_DIRECTION = +1


def trip_point(bench: Comparators, comparator: int, centre_mv: float, window_mv: float, resolution_mv: float) -> float:
    """Trip point of one comparator at its present trim word, in mV."""
    found = bisect(lambda levels: [bench.decide_one(comparator, levels[0])], [centre_mv], window_mv, resolution_mv,
                   limit_mv=LIMIT_MV, max_widenings=WIDENINGS, names=[f"comparator {comparator}"])
    return found.trip_points_mv[0]


def trim_word(bench: Comparators, comparator: int, target_mv: float, window_mv: float,
              resolution_mv: float) -> tuple[int, float, bool]:
    """The code that puts comparator's trip point nearest target_mv, that trip point, and whether it is in reach.

    Successive approximation finds the highest code whose trip point lies
    below the target, and the bisected trip points of that code and the next
    decide between them.
    """
    code = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = code | 1 << bit
        bench.set_trims({comparator: trial})
        if bench.decide_one(comparator, target_mv) == (TRIM_DIRECTION > 0):
            code = trial
    trips = {}
    for candidate in (code, code + 1):
        if candidate < TRIM_CODES:
            bench.set_trims({comparator: candidate})
            trips[candidate] = trip_point(bench, comparator, target_mv, window_mv, resolution_mv)
    best = min(trips, key=lambda candidate: abs(trips[candidate] - target_mv))
    bench.set_trims({comparator: best})
    return best, trips[best], in_reach(trips, target_mv, resolution_mv)


def in_reach(trips: Mapping[int, float], target_mv: float, resolution_mv: float) -> bool:
    """Whether the nearest of two neighbouring codes lies within half their step of the target.

    The successive approximation decides once at the target, and the
    bisections are good to half the resolution, so a trip point that lies
    just past the target counts as reached.
    """
    codes = sorted(trips)
    nearest = min(abs(trip - target_mv) for trip in trips.values())
    step = abs(trips[codes[-1]] - trips[codes[0]]) if len(codes) == 2 else 0.0
    return nearest <= step / 2 + resolution_mv


# ------------------------------------------------------------------------------
# Trim bench
# ------------------------------------------------------------------------------

def trim_range_job(corner: Corner, range_name: str, start: Mapping[str, float]) -> dict:
    """Trim curves of one range in a session of its own; range B adds the decision time of comparator 15."""
    folder = corner.workdir / f"range_{range_name}"
    with Comparators(corner, range_name == "b", folder, start=start) as bench:
        result = {"error": None, "decision": None, "start_mv": None}
        try:
            curve = result["curve"] = trim_curve(bench)
            result["start_mv"] = bench.start_distance(start, "")
            if range_name == "b":
                codes = {k: nearest_code(curve[k], NOMINAL_MV["b"][k]) for k in UNDER_TEST}
                bench.set_trims(codes)
                # The curve's one-cycle trials follow a trial a fraction of a
                # millivolt away, while a decision follows a cycle one LSB below,
                # which moved comparator 15's trip point by more than the
                # overdrive at ff_hot. The trip point is bisected again under
                # that history first.
                trip = trip_point(bench, 15, curve[15][codes[15]], TRIP_WINDOW, TRIP_RESOLUTION)
                result["decision"] = decision_time(bench, 15, trip)
        except (SimulationError, BracketError) as error:
            result["error"] = str(error)
        result["cycles"] = bench.cycles_run
    return result


def trim_range(corner: Corner, range_name: str) -> tuple[dict, float]:
    """A settled start and the trim curves of one range, each in a process of its own."""
    start, start_cpu = settled_start(corner, range_name == "b", corner.workdir / f"range_{range_name}",
                                     under_test=UNDER_TEST)
    [(result, cpu)] = run_jobs(trim_range_job, [(corner, range_name, start)], workers=1)
    return result, start_cpu + cpu


def trim_bench(corner: Corner) -> None:
    ranges = ("a", "b")
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda range_name: trim_range(corner, range_name), ranges))
    curves, failures = {}, []
    for range_name, (result, cpu) in zip(ranges, results):
        distance = result["start_mv"]
        print(f"range {range_name.upper()}: {result['cycles']} cycles"
              + (f", level line {distance:.3f} mV from its settled wave at the first decision"
                 if distance is not None else "")
              + f", cpu_s: {cpu:.1f}", flush=True)
        if result["error"]:
            failures.append(f"range {range_name.upper()}: {result['error']}")
            continue
        curves[range_name] = result["curve"]
        for k in UNDER_TEST:
            print(f"curve_{range_name}_{k:02d}_mv: " + " ".join(f"{code}:{trip:.2f}" for code, trip in
                                                             enumerate(result["curve"][k])), flush=True)
    print(f"cpu_s: {sum(cpu for _, cpu in results):.1f}", flush=True)
    if failures:
        raise SystemExit("the trim bench failed\n" + "\n".join(failures))

    reach, step = reach_and_step(curves)
    print(f"range_mv = {reach:.4g}", flush=True)
    print(f"step_mv = {step:.4g}", flush=True)
    print(f"decision_ns = {results[1][0]['decision'] * 1e9:.4g}", flush=True)


def trip_job(corner: Corner, start: Mapping[str, float]) -> list[str]:
    with Comparators(corner, False, corner.workdir / "range_a", start=start) as bench:
        target = NOMINAL_MV["a"][15]
        code, trip, in_reach = trim_word(bench, 15, target, TRIP_WINDOW, TRIP_RESOLUTION)
        return [f"trim_15: {code}{'' if in_reach else ' (target out of trim reach)'}, trip {trip:.3f} mV, "
                f"{bench.cycles_run} cycles",
                f"note: level line {bench.start_distance(start, ''):.3f} mV from its settled wave at the first "
                "decision",
                f"error_mv = {abs(trip - target):.4g}"]


def trip_bench(corner: Corner) -> None:
    """Trip point of comparator 15 after its trim search, range A, against its nominal +175 mV."""
    start, start_cpu = settled_start(corner, False, corner.workdir / "range_a", under_test=UNDER_TEST)
    [(lines, cpu)] = run_jobs(trip_job, [(corner, start)], workers=1)
    print("\n".join(lines), flush=True)
    print(f"cpu_s: {start_cpu + cpu:.1f}", flush=True)


def main() -> None:
    parser = argparse.ArgumentParser(prog="python3 -m driflash.comparators")
    parser.add_argument("bench", choices=["trim", "trip"])
    arguments = parser.parse_args()
    {"trim": trim_bench, "trip": trip_bench}[arguments.bench](corner_from_environment())


if __name__ == "__main__":
    main()
