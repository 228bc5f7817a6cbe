# ==============================================================================
# characterize.py  Model parameters from the fifteen comparators alone
# ==============================================================================

from __future__ import annotations

import json
import re
from dataclasses import replace
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np

from driflash.clocked import PERIOD, ROOT, Corner, crossing, edge, trim_condition
from driflash.comparators import READ_AFTER_EDGE, Comparators
from driflash.level import settled_level
from driflash.ngspice import Session, SimulationError
from driflash.search import (COMPARATORS, LSB_MV, bisect_trip_points, nominal_trip_points, per_comparator_mv,
                             trim_search, trim_words)
from driflash.store import key_of, program_text, shared, without_comments
from driflash.workers import run_jobs

EVERY           = tuple(range(1, COMPARATORS + 1))
HALF_STEP_MV    = 2.5
TRIP_WINDOW     = {True: 4.0, False: 10.0}
RESOLUTION      = 0.25
LIMIT_MV        = 900.0
WIDENINGS       = 6
OVERDRIVES_MV   = (0.25, 1.0, 4.0, 16.0, 64.0)
SETTLE_MV       = 50.0
NO_DECISION_NS  = 5.0
NOISE_DECK      = ROOT / "benches" / "noise.cir"
NOISE_FIGURE    = re.compile(r"^\s*vn_rms_mv\s*=\s*([-+0-9.eE]+)\s*$")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

class ComparatorBank(Comparators):
    """All fifteen comparators with their banks, latches, clock tree and tail_bias, each on its own input.

    A pass is one decision of every comparator at its own level, after a cycle
    one LSB below it, so the trim search and the bisection of the converter
    run here unchanged.
    """

    def __init__(self, corner: Corner, range_b: bool, folder: Path, level: Mapping):
        super().__init__(corner, range_b, folder, start=level["settled"], under_test=EVERY, tails=level["tails"])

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


# ------------------------------------------------------------------------------
# Jobs, one session a process
# ------------------------------------------------------------------------------

def search_trims(bank: ComparatorBank, range_name: str) -> dict:
    found = trim_search(bank, LSB_MV[range_name], direction=+1, half_step_mv=HALF_STEP_MV)
    return {"codes": found.codes, "messages": found.messages}


def trims_job(corner: Corner, range_name: str) -> dict:
    """Trim words of the fifteen comparators at the corner's trim condition."""
    trim = trim_condition(corner)
    folder = trim.workdir / f"bank_trims_{range_name}"
    level = settled_level(trim, range_name == "b")
    with ComparatorBank(trim, range_name == "b", folder, level) as bank:
        settling = bank.settle()
        return {**search_trims(bank, range_name), "settling": settling, "cycles": bank.cycles_run}


def corner_job(corner: Corner, range_name: str, codes: Sequence[int] | None) -> dict:
    """Trip points, decision delays and sampling offsets at the corner with the trim words held.

    Without codes the corner is the trim condition itself, and the trim
    search runs first in the same session.
    """
    folder = corner.workdir / f"bank_{range_name}"
    level = settled_level(corner, range_name == "b")
    with ComparatorBank(corner, range_name == "b", folder, level) as bank:
        settling = bank.settle()
        trims = search_trims(bank, range_name) if codes is None else {"codes": list(codes), "messages": []}
        lsb = LSB_MV[range_name]
        window = TRIP_WINDOW[corner.at_trim_condition]
        found = bisect_trip_points(bank, nominal_trip_points(lsb), window, RESOLUTION, limit_mv=LIMIT_MV,
                                   trims=trims["codes"], max_widenings=WIDENINGS)
        trips = list(found.trip_points_mv)
        delays = {overdrive: decision_delays(bank, trips, overdrive) for overdrive in OVERDRIVES_MV}
        return {"trims": trims["codes"], "trim_messages": trims["messages"], "trips_mv": trips,
                "delays_ns": [[overdrive, values] for overdrive, values in delays.items()],
                "offsets_ps": sampling_offsets(bank), "settling": settling, "cycles": bank.cycles_run}


def noise_job(corner: Corner) -> dict:
    """The noise bench's estimate at the corner, from benches/noise.cir with the corner's models."""
    folder = corner.workdir / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    body = [line for line in NOISE_DECK.read_text().splitlines() if not line.lower().startswith(".include")]
    includes = [f".include {corner.header}", f".include {corner.netlist}",
                *(f".include {ROOT / 'circuits' / name}" for name in
                  ("comparator_top.spice", "tail_bias.spice", "sr_latch.spice"))]
    deck = folder / "noise.cir"
    deck.write_text("\n".join([body[0], *includes, *body[1:]]) + "\n")
    with Session(deck, folder, seed=corner.seed or 1) as session:
        lines = session.source_lines
    values = [float(match.group(1)) for line in lines if (match := NOISE_FIGURE.match(line))]
    if len(values) != 1:
        raise SimulationError(f"the noise deck printed {len(values)} vn_rms_mv lines, expected one "
                              f"(see {folder / 'ngspice.log'})")
    return {"noise_mv": values[0]}


def characterize(corner: Corner, range_name: str = "a") -> dict:
    """Every model parameter of one range at the corner, with the CPU seconds of each job.

    Away from the trim condition the trim words come from a session of
    their own at 27 C and 1.8 V, alongside the noise deck.
    """
    if corner.at_trim_condition:
        (measured, corner_cpu), (noise, noise_cpu) = run_jobs(
            _job, [("corner", corner, range_name, None), ("noise", corner, range_name, None)], workers=2)
        cpu = {"corner": corner_cpu, "noise": noise_cpu}
    else:
        (trims, trims_cpu), (noise, noise_cpu) = run_jobs(
            _job, [("trims", corner, range_name, None), ("noise", corner, range_name, None)], workers=2)
        [(measured, corner_cpu)] = run_jobs(_job, [("corner", corner, range_name, trims["codes"])], workers=1)
        measured["trim_messages"] = trims["messages"]
        cpu = {"trims": trims_cpu, "corner": corner_cpu, "noise": noise_cpu}
    return {"range": range_name, "lsb_mv": LSB_MV[range_name], "noise_mv": noise["noise_mv"], **measured,
            "cpu_s": cpu}


def _job(kind: str, corner: Corner, range_name: str, codes: Sequence[int] | None) -> dict:
    if kind == "trims":
        return trims_job(corner, range_name)
    if kind == "corner":
        return corner_job(corner, range_name, codes)
    return noise_job(corner)


def characterization_key(corner: Corner, range_name: str) -> str:
    """Every input of one range's comparator runs at the corner."""
    circuits = sorted((ROOT / "circuits").glob("*.spice"))
    return key_of([without_comments(corner.header.read_text()), without_comments(Path(corner.netlist).read_text()),
                   f"range {range_name}", f"seed {corner.seed}", NOISE_DECK.read_text(),
                   *(path.read_text() for path in circuits), program_text()])


def shared_characterization(corner: Corner, range_name: str) -> tuple[dict, bool]:
    """characterize(corner, range_name), made once for every bench of the corner; and whether it was read.

    The model bench and the agreement bench both need range A's runs, and
    signoff runs them at the same time, so the second waits for the first's.
    """
    return shared(f"bank_{range_name}", characterization_key(corner, range_name),
                  lambda: characterize(corner, range_name))


def write_parameters(found: Mapping, path: Path) -> Path:
    path.write_text(json.dumps(found, indent=1) + "\n")
    return path
